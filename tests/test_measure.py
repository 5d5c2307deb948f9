"""Known-answer checks of benches/measure.py."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

UA = 1e-6
US = 1e-6
NA = 1e-9
OUTPUTS = measure.OUTPUTS


# Waveform writers

def grid(end, step=0.1 * US):
    return [index * step for index in range(round(end / step) + 1)]


def write_table(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_pairs(path, **values):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))


def transient(path, times, signals, **extra):
    columns = {"time": times}
    columns.update({name: [signal(t) for t in times] for name, signal in zip(OUTPUTS, signals)})
    columns.update({name: [signal(t) for t in times] for name, signal in extra.items()})
    write_table(path, columns)


def approach(event, tau, final=UA):
    return lambda t: final * (1 - math.exp(-(t - event) / tau)) if t > event else 0.0


def constant(value):
    return lambda t: value


def step(at, before, after, rise=1 * US):
    def signal(t):
        if t <= at:
            return before
        if t >= at + rise:
            return after
        return before + (after - before) * (t - at) / rise
    return signal


def values(lines, name):
    return [value for key, value in lines if key == name]


def run_cli(*args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/measure.py", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def startup_case(folder, signals, event=0.0, end=None, case="case", **extra):
    end = event + 250 * US if end is None else end
    transient(folder / f"{case}.txt", grid(end), signals, **extra)
    write_pairs(folder / f"{case}.event", t_event=event)


# Start-up settling

def test_settling_of_exponential_is_tau_ln100(tmp_path):
    tau = 10 * US
    startup_case(tmp_path, [approach(0.0, tau)] * 4)
    [settle] = values(measure.measure_startup(tmp_path, "case"), "t_settle_us")
    assert settle == pytest.approx(tau * math.log(100) / US, rel=0.01)


def test_settling_counts_from_event(tmp_path):
    tau, event = 10 * US, 30 * US
    startup_case(tmp_path, [approach(event, tau)] * 4, event=event)
    [settle] = values(measure.measure_startup(tmp_path, "case"), "t_settle_us")
    assert settle == pytest.approx(tau * math.log(100) / US, rel=0.01)


def test_settling_takes_last_exit_from_band(tmp_path):
    settled = approach(0.0, 5 * US)

    def glitch(t):
        return settled(t) + 0.05 * UA * max(0.0, 1 - abs(t - 81 * US) / US)

    startup_case(tmp_path, [settled, settled, glitch, settled])
    [settle] = values(measure.measure_startup(tmp_path, "case"), "t_settle_us")
    assert settle == pytest.approx(81.8, rel=0.001)


def test_settled_before_event_gives_zero(tmp_path):
    startup_case(tmp_path, [approach(0.0, 2 * US)] * 3 + [constant(UA)], event=50 * US)
    [settle] = values(measure.measure_startup(tmp_path, "case"), "t_settle_us")
    assert settle == 0.0


@pytest.mark.parametrize("order", [(4, 8, 12, 16), (16, 12, 8, 4), (8, 16, 4, 12)])
def test_startup_reports_slowest_output(tmp_path, order):
    startup_case(tmp_path, [approach(0.0, tau * US) for tau in order])
    lines = measure.measure_startup(tmp_path, "case")
    assert values(lines, "t_settle_us") == [pytest.approx(16 * math.log(100), rel=0.01)]
    assert [key for key, _ in lines] == ["t_settle_us", "reverse_ua"] + ["iout_ua"] * 4


def test_run_shorter_than_margin_after_event_fails(tmp_path):
    startup_case(tmp_path, [approach(20 * US, 5 * US)] * 4, event=20 * US, end=160 * US)
    with pytest.raises(measure.MeasureError, match="150 us after t_event"):
        measure.measure_startup(tmp_path, "case")


def test_run_shorter_than_margin_after_ramp_fails(tmp_path):
    startup_case(tmp_path, [approach(10 * US, 5 * US)] * 4, event=10 * US, end=200 * US)
    write_pairs(tmp_path / "case.event", t_event=10 * US, t_ramp_end=100 * US)
    with pytest.raises(measure.MeasureError, match="t_ramp_end"):
        measure.measure_startup(tmp_path, "case")

    startup_case(tmp_path, [approach(10 * US, 5 * US)] * 4, event=10 * US, end=260 * US)
    write_pairs(tmp_path / "case.event", t_event=10 * US, t_ramp_end=100 * US)
    [settle] = values(measure.measure_startup(tmp_path, "case"), "t_settle_us")
    assert settle == pytest.approx(5 * math.log(100), rel=0.01)


def test_filter_settling_and_loop_delay(tmp_path):
    event, tau_filter, tau_loop = 20 * US, 20 * US, 3 * US

    def pbias_f(t):
        return 1.8 if t <= event else 1.2 + 0.6 * math.exp(-(t - event) / tau_filter)

    startup_case(tmp_path, [approach(event, 5 * US)] * 4, event=event, end=320 * US,
                 pbias_f=pbias_f, nbias=approach(event, tau_loop, final=0.6))
    lines = measure.measure_startup(tmp_path, "case")
    assert values(lines, "filter_settle_us") == [pytest.approx(20 * math.log(600), rel=0.01)]
    assert values(lines, "loop_delay_us") == [pytest.approx(3 * math.log(10), rel=0.01)]


def dip(at, depth, width=0.2 * US):
    return lambda t: -depth * max(0.0, 1 - abs(t - at) / width)


@pytest.mark.parametrize("source, sink, expected", [(0.7, 0.3, 0.7), (0.3, 0.7, 0.7)])
def test_reverse_peak_after_event_only(tmp_path, source, sink, expected):
    event = 20 * US
    settled = approach(event + 5 * US, 5 * US)

    def with_dip(depth):
        before = dip(10 * US, 3 * UA)
        after = dip(event + 1 * US, depth * UA)
        return lambda t: settled(t) + before(t) + after(t)

    startup_case(tmp_path, [with_dip(source), settled, settled, with_dip(sink)], event=event)
    [reverse] = values(measure.measure_startup(tmp_path, "case"), "reverse_ua")
    assert reverse == pytest.approx(expected, rel=1e-3)


def test_no_reverse_current_gives_zero(tmp_path):
    startup_case(tmp_path, [approach(0.0, 5 * US)] * 4)
    assert values(measure.measure_startup(tmp_path, "case"), "reverse_ua") == [0.0]


@pytest.mark.parametrize("early, late, expected", [(0.9, 1.5, 0.9), (1.5, 0.9, 1.5)])
def test_ctrl_peak_before_outputs_rise(tmp_path, early, late, expected):
    def ctrl(t):
        return early * max(0.0, 1 - abs(t - 10 * US) / (2 * US)) + late * max(0.0, 1 - abs(t - 60 * US) / (2 * US))

    outputs = [approach(40 * US, 2 * US)] * 3 + [approach(30 * US, 2 * US)]
    startup_case(tmp_path, outputs, event=5 * US, ctrl=ctrl)
    [peak] = values(measure.measure_startup(tmp_path, "case"), "ctrl_peak_v")
    assert peak == pytest.approx(early if early == expected else expected, rel=1e-3)


def test_ctrl_peak_ends_at_first_output_rise(tmp_path):
    def ctrl(t):
        return 2.0 if 32 * US <= t <= 34 * US else 0.1

    outputs = [approach(40 * US, 2 * US)] * 3 + [approach(30 * US, 2 * US)]
    startup_case(tmp_path, outputs, event=5 * US, ctrl=ctrl)
    [peak] = values(measure.measure_startup(tmp_path, "case"), "ctrl_peak_v")
    assert peak == pytest.approx(0.1)


# Guard and signs

@pytest.mark.parametrize("current", [0.3 * UA, 2.5 * UA, -1.0 * UA])
def test_dead_output_prints_nan_and_currents(tmp_path, current):
    startup_case(tmp_path, [approach(0.0, 5 * US)] * 3 + [approach(0.0, 5 * US, final=current)])
    result = run_cli("startup", "case", folder=tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "t_settle_us = nan"
    assert lines[1].startswith("reverse_ua = ")
    assert [float(line.split(" = ")[1]) for line in lines[2:]] == pytest.approx(
        [1.0, 1.0, 1.0, current / UA], rel=1e-4)
    assert "isnk1" in result.stderr


@pytest.mark.parametrize("first, second, expected", [(1.02, 0.98, 4.0), (0.98, 1.02, -4.0)])
def test_match_difference_is_signed(tmp_path, first, second, expected):
    transient(tmp_path / "case.txt", grid(50 * US),
              [constant(first * UA), constant(second * UA), constant(second * UA), constant(first * UA)])
    lines = measure.measure_match(tmp_path, "case")
    assert values(lines, "src_diff_pct") == [pytest.approx(expected, rel=1e-6)]
    assert values(lines, "snk_diff_pct") == [pytest.approx(-expected, rel=1e-6)]
    assert values(lines, "iout_ua") == pytest.approx([first, second, second, first])


def test_match_guard_catches_negative_sink(tmp_path):
    transient(tmp_path / "case.txt", grid(50 * US),
              [constant(UA), constant(UA), constant(-UA), constant(-UA)])
    lines = measure.measure_match(tmp_path, "case")
    assert math.isnan(values(lines, "src_diff_pct")[0])
    assert math.isnan(values(lines, "snk_diff_pct")[0])
    assert values(lines, "iout_ua") == pytest.approx([1.0, 1.0, -1.0, -1.0])


@pytest.mark.parametrize("vdd, vss, expected", [(3, -7, 7), (-7, 3, 7), (8, -2, 8), (-2, 8, 8)])
def test_startup_current_takes_larger_supply(tmp_path, vdd, vss, expected):
    transient(tmp_path / "case.txt", grid(100 * US), [constant(UA)] * 4,
              i_vdd_start=step(50 * US, 1 * UA, vdd * NA), i_vss_start=step(50 * US, -1 * UA, vss * NA))
    lines = measure.measure_startup_current(tmp_path, "case")
    assert values(lines, "i_start_na") == [pytest.approx(expected, rel=1e-6)]


def test_startup_current_guarded(tmp_path):
    transient(tmp_path / "case.txt", grid(100 * US), [constant(UA)] * 3 + [constant(0.3 * UA)],
              i_vdd_start=constant(3 * NA), i_vss_start=constant(-3 * NA))
    lines = measure.measure_startup_current(tmp_path, "case")
    assert math.isnan(values(lines, "i_start_na")[0])
    assert values(lines, "iout_ua") == pytest.approx([1.0, 1.0, 1.0, 0.3])


@pytest.mark.parametrize("first, second", [(3, 8), (8, 3)])
def test_startup_current_prints_each_case_in_order(tmp_path, first, second):
    for case, current in (("release", first), ("powerup", second)):
        transient(tmp_path / f"{case}.txt", grid(100 * US), [constant(UA)] * 4,
                  i_vdd_start=constant(current * NA), i_vss_start=constant(-current * NA))
    result = run_cli("startup_current", "release", "powerup", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("i_start_na")]
    assert [float(line.split("=")[1]) for line in lines] == [pytest.approx(first), pytest.approx(second)]


def test_startup_current_missing_second_case_fails(tmp_path):
    transient(tmp_path / "release.txt", grid(100 * US), [constant(UA)] * 4,
              i_vdd_start=constant(3 * NA), i_vss_start=constant(-3 * NA))
    result = run_cli("startup_current", "release", "powerup", folder=tmp_path)
    assert result.returncode == 2
    assert "i_start_na" not in result.stdout


# Stuck, supply, line, noise

def test_stuck_reports_largest_current_in_window(tmp_path):
    def pulse(at, height):
        return lambda t: height * max(0.0, 1 - abs(t - at) / US)

    transient(tmp_path / "case.txt", grid(200 * US),
              [pulse(120 * US, -8 * NA), pulse(170 * US, 50 * NA), pulse(20 * US, 5 * NA), constant(0.0)])
    write_pairs(tmp_path / "case.event", t_event=50 * US)
    lines = measure.measure_stuck(tmp_path, "case")
    assert lines[0] == ("iout_pct", pytest.approx(0.8, rel=1e-6))
    assert values(lines, "iout_ua") == pytest.approx([0.0] * 4, abs=1e-9)


def test_stuck_run_must_cover_window(tmp_path):
    transient(tmp_path / "case.txt", grid(140 * US), [constant(0.0)] * 4)
    write_pairs(tmp_path / "case.event", t_event=50 * US)
    with pytest.raises(measure.MeasureError, match="before the window ends"):
        measure.measure_stuck(tmp_path, "case")


def supply_case(folder, output, t_off_end=140 * US):
    transient(folder / "case.txt", grid(150 * US), [step(60 * US, output, 0.0)] * 4,
              i_vdd=step(60 * US, -10 * UA, -5 * NA))
    write_pairs(folder / "case.event", t_on_end=50 * US, t_off_end=t_off_end)


def test_supply_on_and_off_currents(tmp_path):
    supply_case(tmp_path, 1.0 * UA)
    lines = measure.measure_supply(tmp_path, "case")
    assert lines[:2] == [("idd_ua", pytest.approx(10.0, rel=1e-6)), ("ipd_na", pytest.approx(5.0, rel=1e-6))]
    assert values(lines, "iout_ua") == pytest.approx([1.0] * 4)


def test_supply_guard_leaves_power_down_current(tmp_path):
    supply_case(tmp_path, 0.3 * UA)
    lines = measure.measure_supply(tmp_path, "case")
    assert math.isnan(values(lines, "idd_ua")[0])
    assert values(lines, "ipd_na") == [pytest.approx(5.0, rel=1e-6)]


def test_supply_window_outside_run_fails(tmp_path):
    supply_case(tmp_path, 1.0 * UA, t_off_end=200 * US)
    with pytest.raises(measure.MeasureError, match="off window"):
        measure.measure_supply(tmp_path, "case")


@pytest.mark.parametrize("low, high", [(1.00, 1.01), (1.01, 1.00)])
def test_line_regulation(tmp_path, low, high):
    transient(tmp_path / "case.txt", grid(100 * US), [step(55 * US, low * UA, high * UA)] * 4)
    write_pairs(tmp_path / "case.event", t_low_end=50 * US, t_high_end=100 * US, v_low=1.62, v_high=1.98)
    lines = measure.measure_line(tmp_path, "case")
    assert values(lines, "reg_pct_per_v") == [pytest.approx(2.7639, abs=1e-3)] * 4
    assert values(lines, "iout_ua") == pytest.approx([low] * 4 + [high] * 4)


def test_line_supply_must_rise(tmp_path):
    transient(tmp_path / "case.txt", grid(100 * US), [constant(UA)] * 4)
    write_pairs(tmp_path / "case.event", t_low_end=50 * US, t_high_end=100 * US, v_low=1.98, v_high=1.62)
    with pytest.raises(measure.MeasureError, match="must exceed"):
        measure.measure_line(tmp_path, "case")


def flicker_and_white(white, corner=10e3):
    return lambda f: white * math.sqrt(1 + corner / f)


def noise_case(folder, whites, stop=10e6):
    frequencies = [10 ** (1.03 + index / 10) for index in range(80) if 10 ** (1.03 + index / 10) <= stop]
    for name, white in zip(OUTPUTS, whites):
        density = flicker_and_white(white)
        write_table(folder / f"case_{name}.txt",
                    {"frequency": frequencies, "onoise_spectrum": [density(f) for f in frequencies]})
    write_pairs(folder / "case.op", isrc0=1.0 * UA, isrc1=1.1 * UA, isnk0=0.9 * UA, isnk1=1.2 * UA)


def test_noise_at_100khz(tmp_path):
    whites = [1e-12, 1.5e-12, 0.5e-12, 2e-12]
    noise_case(tmp_path, whites)
    lines = measure.measure_noise(tmp_path, "case")
    expected = [white * math.sqrt(1.1) / 1e-12 for white in whites]
    assert values(lines, "in_pa") == pytest.approx(expected, rel=0.005)
    assert values(lines, "iout_ua") == pytest.approx([1.0, 1.1, 0.9, 1.2])


def test_noise_spectrum_must_reach_100khz(tmp_path):
    noise_case(tmp_path, [1e-12] * 4, stop=50e3)
    result = run_cli("noise", "case", "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case_isrc0.txt" in result.stderr


def rejection_case(folder, scales, currents=(1.0 * UA, 1.1 * UA, 0.9 * UA, 1.2 * UA)):
    # square-root rise: scale nA/V at 1 kHz, ten times that at 100 kHz
    frequencies = [10 * 10 ** (index / 7 + 0.01) for index in range(43)]
    columns = {"frequency": frequencies}
    columns.update({name: [scale * NA * math.sqrt(f / 1e3) for f in frequencies]
                    for name, scale in zip(OUTPUTS, scales)})
    write_table(folder / "case.txt", columns)
    write_pairs(folder / "case.op", **dict(zip(OUTPUTS, currents)))


def test_supply_change_at_1khz_and_100khz(tmp_path):
    rejection_case(tmp_path, [8.0, 9.0, 12.0, 16.0])
    lines = measure.measure_supply_rejection(tmp_path, "case")
    assert values(lines, "supply_1khz_na_per_v") == pytest.approx([8.0, 9.0, 12.0, 16.0], rel=1e-6)
    assert values(lines, "supply_100khz_na_per_v") == pytest.approx([80.0, 90.0, 120.0, 160.0], rel=1e-6)
    assert values(lines, "iout_ua") == pytest.approx([1.0, 1.1, 0.9, 1.2])


@pytest.mark.parametrize("current", [0.3 * UA, 2.5 * UA])
def test_supply_change_with_dead_operating_point_prints_nan(tmp_path, current):
    rejection_case(tmp_path, [8.0] * 4, currents=(1.0 * UA, 1.0 * UA, current, 1.0 * UA))
    lines = measure.measure_supply_rejection(tmp_path, "case")
    assert all(math.isnan(value) for name, value in lines if name.startswith("supply_"))
    assert len([name for name, _ in lines if name.startswith("supply_")]) == 8
    assert values(lines, "iout_ua")[2] == pytest.approx(current / UA)


def test_supply_sweep_must_reach_100khz(tmp_path):
    rejection_case(tmp_path, [8.0] * 4)
    text = (tmp_path / "case.txt").read_text().splitlines()
    (tmp_path / "case.txt").write_text("\n".join(text[:26]) + "\n")
    result = run_cli("supply_rejection", "case", "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "outside the spectrum" in result.stderr


@pytest.mark.parametrize("name", ["case.op", "case.txt"])
def test_supply_change_missing_file_fails(tmp_path, name):
    rejection_case(tmp_path, [8.0] * 4)
    (tmp_path / name).unlink()
    result = run_cli("supply_rejection", "case", "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr


# Command line and garbled inputs

def test_cli_prints_name_value_lines(tmp_path):
    startup_case(tmp_path, [approach(0.0, 10 * US)] * 4, case="first")
    startup_case(tmp_path, [approach(0.0, 5 * US)] * 4, case="second")
    result = run_cli("startup", "first", "second", folder=tmp_path)
    assert result.returncode == 0
    assert result.stderr == ""
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == (["t_settle_us", "reverse_ua"] + ["iout_ua"] * 4) * 2
    assert float(lines[0][1]) == pytest.approx(10 * math.log(100), rel=0.01)
    assert float(lines[6][1]) == pytest.approx(5 * math.log(100), rel=0.01)


def test_cli_failing_case_prints_no_figure(tmp_path):
    startup_case(tmp_path, [approach(0.0, 10 * US)] * 4, case="first")
    startup_case(tmp_path, [approach(0.0, 10 * US)] * 4, case="second", end=100 * US)
    result = run_cli("startup", "first", "second", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "second.txt" in result.stderr


def test_comment_lines_are_skipped(tmp_path):
    transient(tmp_path / "case.txt", grid(50 * US), [constant(UA)] * 4)
    text = (tmp_path / "case.txt").read_text()
    (tmp_path / "case.txt").write_text("# written by wrdata\n" + text)
    assert values(measure.measure_match(tmp_path, "case"), "src_diff_pct") == [0.0]


@pytest.mark.parametrize("name", ["non_numeric.txt", "short_row.txt", "long_row.txt", "missing_column.txt",
                                  "one_row.txt", "time_backwards.txt", "not_finite.txt"])
def test_garbled_waveform_fails(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "case.txt")
    result = run_cli("match", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "case.txt" in result.stderr


@pytest.mark.parametrize("name", ["not_pairs.event", "no_t_event.event"])
def test_garbled_event_fails(tmp_path, name):
    transient(tmp_path / "case.txt", grid(200 * US), [constant(0.0)] * 4)
    shutil.copy(CASES / name, tmp_path / "case.event")
    result = run_cli("stuck", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case.event" in result.stderr


def test_missing_file_fails(tmp_path):
    transient(tmp_path / "case.txt", grid(200 * US), [constant(0.0)] * 4)
    result = run_cli("stuck", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case.event" in result.stderr


def test_missing_run_folder_fails():
    result = run_cli("match", "case")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_dir_option_overrides_environment(tmp_path):
    transient(tmp_path / "case.txt", grid(50 * US), [constant(UA)] * 4)
    result = run_cli("match", "case", "--dir", str(tmp_path), folder=tmp_path / "elsewhere")
    assert result.returncode == 0
    assert result.stdout.splitlines()[:2] == ["src_diff_pct = 0", "snk_diff_pct = 0"]
