"""Known-answer checks of benches/measure.py."""

import math
import os
import re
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


# Start-up current with the bandgap's kick

@pytest.mark.parametrize("vdd, vss, kick, expected", [(3, -7, 2, 9), (-7, 3, -2, 9), (8, -2, 0.5, 8.5)])
def test_startup_current_sum_adds_kick_to_larger_supply(tmp_path, vdd, vss, kick, expected):
    transient(tmp_path / "case.txt", grid(100 * US), [constant(UA)] * 4,
              i_vdd_start=step(50 * US, 1 * UA, vdd * NA), i_vss_start=step(50 * US, -1 * UA, vss * NA),
              i_vss_kick=step(50 * US, 1 * UA, kick * NA))
    lines = measure.measure_startup_current(tmp_path, "case")
    assert values(lines, "i_start_na") == [pytest.approx(max(abs(vdd), abs(vss)), rel=1e-6)]
    assert values(lines, "i_start_sum_na") == [pytest.approx(expected, rel=1e-6)]


def test_startup_current_sum_guarded(tmp_path):
    transient(tmp_path / "case.txt", grid(100 * US), [constant(UA)] * 3 + [constant(0.3 * UA)],
              i_vdd_start=constant(3 * NA), i_vss_start=constant(-3 * NA), i_vss_kick=constant(NA))
    lines = measure.measure_startup_current(tmp_path, "case")
    assert math.isnan(values(lines, "i_start_sum_na")[0])


def test_startup_current_without_kick_column_has_no_sum(tmp_path):
    transient(tmp_path / "case.txt", grid(100 * US), [constant(UA)] * 4,
              i_vdd_start=constant(3 * NA), i_vss_start=constant(-3 * NA))
    lines = measure.measure_startup_current(tmp_path, "case")
    assert [name for name, _ in lines] == ["i_start_na"] + ["iout_ua"] * 4


# Bandgap output

VBG = 1.22


def vbg_table(path, times, vbg, **extra):
    columns = {"time": times, "vbg": [vbg(t) for t in times]}
    columns.update({name: [signal(t) for t in times] for name, signal in extra.items()})
    write_table(path, columns)


def vbg_case(folder, case, vbg, event, end=None, **events):
    end = event + 200 * US if end is None else end
    vbg_table(folder / f"{case}.txt", grid(end), vbg)
    write_pairs(folder / f"{case}.event", t_event=event, **events)


@pytest.mark.parametrize("first, second", [(1.22, 1.25), (1.25, 1.22)])
def test_vbg_level_from_first_case_and_settling_of_each(tmp_path, first, second):
    vbg_case(tmp_path, "release", approach(20 * US, 10 * US, final=first), 20 * US)
    vbg_case(tmp_path, "ramp", approach(11 * US, 5 * US, final=second), 11 * US, t_ramp_end=12 * US)
    lines = measure.measure_vbg_startup(tmp_path, ["release", "ramp"])
    assert [name for name, _ in lines] == ["vbg_v", "vbg_mv"] + ["vbg_settle_us", "vbg_peak_pct"] * 2
    assert values(lines, "vbg_v") == [pytest.approx(first, rel=1e-6)]
    assert values(lines, "vbg_mv") == [pytest.approx(first * 1e3, rel=1e-6)]
    assert values(lines, "vbg_settle_us") == [pytest.approx(10 * math.log(100), rel=0.01),
                                              pytest.approx(5 * math.log(100), rel=0.01)]
    # a rising approach ends above its final window's mean by only a few ppm
    assert values(lines, "vbg_peak_pct") == [pytest.approx(0.0, abs=1e-4)] * 2


def test_vbg_settling_takes_last_exit_from_band(tmp_path):
    settled = approach(0.0, 5 * US, final=VBG)

    def overshoot(t):
        return settled(t) + 0.03 * max(0.0, 1 - abs(t - 71 * US) / US)

    vbg_case(tmp_path, "case", overshoot, 0.0)
    [settle] = values(measure.measure_vbg_startup(tmp_path, ["case"]), "vbg_settle_us")
    # 30 mV peak, 12.2 mV band: the band is left last on the way down, at 71 + (1 - 12.2 / 30) us
    assert settle == pytest.approx(71 + 1 - 12.2 / 30, rel=1e-3)


def test_vbg_startup_keeps_output_currents(tmp_path):
    times = grid(220 * US)
    vbg_table(tmp_path / "case.txt", times, approach(0.0, 5 * US, final=VBG),
              **dict(zip(OUTPUTS, [constant(1.0 * UA), constant(1.1 * UA), constant(0.9 * UA), constant(1.2 * UA)])))
    write_pairs(tmp_path / "case.event", t_event=0.0)
    lines = measure.measure_vbg_startup(tmp_path, ["case"])
    assert values(lines, "iout_ua") == pytest.approx([1.0, 1.1, 0.9, 1.2])


@pytest.mark.parametrize("level", [0.0, 0.5, 1.7, -1.2])
def test_vbg_off_working_range_prints_nan(tmp_path, level):
    vbg_case(tmp_path, "case", approach(0.0, 5 * US, final=level), 0.0)
    result = run_cli("vbg_startup", "case", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["vbg_v = nan", "vbg_mv = nan", "vbg_settle_us = nan", "vbg_peak_pct = nan"]
    assert "outside 0.9 to 1.5 V" in result.stderr


def test_vbg_run_shorter_than_margin_fails(tmp_path):
    vbg_case(tmp_path, "case", approach(20 * US, 5 * US, final=VBG), 20 * US, end=160 * US)
    with pytest.raises(measure.MeasureError, match="150 us after t_event"):
        measure.measure_vbg_startup(tmp_path, ["case"])

    vbg_case(tmp_path, "case", approach(20 * US, 5 * US, final=VBG), 20 * US, end=200 * US, t_ramp_end=100 * US)
    with pytest.raises(measure.MeasureError, match="t_ramp_end"):
        measure.measure_vbg_startup(tmp_path, ["case"])


def test_vbg_startup_later_case_failing_prints_nothing(tmp_path):
    vbg_case(tmp_path, "release", approach(20 * US, 5 * US, final=VBG), 20 * US)
    vbg_table(tmp_path / "ramp.txt", grid(200 * US), constant(VBG))
    result = run_cli("vbg_startup", "release", "ramp", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "ramp.event" in result.stderr


def test_vbg_startup_needs_vbg_column(tmp_path):
    startup_case(tmp_path, [approach(0.0, 5 * US)] * 4)
    result = run_cli("vbg_startup", "case", folder=tmp_path)
    assert result.returncode == 2
    assert "missing column vbg" in result.stderr


# PWD pulses on the running macro

PULSE_CASES = ["release", "pulse_100n", "pulse_300n", "pulse_1u", "pulse_10u"]
PULSE_EVENTS = [20 * US, 200 * US, 360 * US, 520 * US, 680 * US]
PULSE_STARTS = [199.8 * US, 359.6 * US, 518.9 * US, 670 * US]


def triangle(t, apex, half_width=2 * US):
    return max(0.0, 1 - abs(t - apex) / half_width)


def pulse_sequence(finals, overshoots):
    """VBG at 0 before each event, then a 3 us rise to its final value and a bump 5 us after the event."""
    def signal(t):
        for event, final, overshoot, start in zip(PULSE_EVENTS, finals, overshoots, PULSE_STARTS + [math.inf]):
            if event <= t <= start:
                rise = min(1.0, (t - event) / (3 * US))
                return final * (rise + overshoot * triangle(t, event + 5 * US))
        return 0.0
    return signal


def pulse_run(folder, finals, overshoots, end=840 * US):
    vbg_table(folder / "release.txt", grid(end), pulse_sequence(finals, overshoots))
    for case in PULSE_CASES[1:]:
        shutil.copy(folder / "release.txt", folder / f"{case}.txt")
    for case, event, start in zip(PULSE_CASES, PULSE_EVENTS, PULSE_STARTS):
        write_pairs(folder / f"{case}.event", t_event=event, t_window_end=start)
    write_pairs(folder / "pulse_10u.event", t_event=PULSE_EVENTS[-1])


def bump_settling_us(overshoot):
    """Last exit from the 1% band, on the falling side of the bump."""
    return 5 + 2 * (1 - 0.01 / overshoot) if overshoot > 0.01 else 3 * 0.99


@pytest.mark.parametrize("finals, overshoots", [
    ([1.20, 1.25, 1.22, 1.18, 1.24], [0.05, 0.25, 0.0, 0.11, 0.015]),
    ([1.24, 1.18, 1.22, 1.25, 1.20], [0.015, 0.11, 0.0, 0.25, 0.05]),
])
def test_pulse_peaks_and_settling_per_case(tmp_path, finals, overshoots):
    pulse_run(tmp_path, finals, overshoots)
    lines = measure.measure_vbg_startup(tmp_path, PULSE_CASES)
    assert [name for name, _ in lines] == ["vbg_v", "vbg_mv"] + ["vbg_settle_us", "vbg_peak_pct"] * 5
    assert values(lines, "vbg_v") == [pytest.approx(finals[0], rel=1e-9)]
    assert values(lines, "vbg_peak_pct") == [pytest.approx(overshoot * 100, rel=1e-6, abs=1e-9)
                                             for overshoot in overshoots]
    assert values(lines, "vbg_settle_us") == [pytest.approx(bump_settling_us(overshoot), rel=1e-3)
                                              for overshoot in overshoots]


def test_pulse_without_overshoot_gives_zero(tmp_path):
    # the previous case's 25% bump lies before this event and must not count
    pulse_run(tmp_path, [1.22] * 5, [0.05, 0.25, 0.0, 0.0, 0.0])
    [peak] = values(measure.measure_vbg_startup(tmp_path, ["pulse_300n"]), "vbg_peak_pct")
    assert peak == 0.0


def test_pulse_undershoot_gives_zero(tmp_path):
    pulse_run(tmp_path, [1.22] * 5, [0.05, -0.3, 0.0, 0.0, 0.0])
    lines = measure.measure_vbg_startup(tmp_path, ["pulse_100n"])
    assert values(lines, "vbg_peak_pct") == [0.0]
    assert values(lines, "vbg_settle_us") == [pytest.approx(7.0 - 2 * 0.01 / 0.3, rel=1e-3)]


@pytest.mark.parametrize("window_end, message", [
    (349 * US, "window ends at 349 us, less than 150 us after t_event at 200 us"),
    (190 * US, "t_event at 200 us lies outside the run"),
    (900 * US, "t_window_end at 900 us lies outside the run"),
])
def test_pulse_window_must_cover_margin(tmp_path, window_end, message):
    pulse_run(tmp_path, [1.22] * 5, [0.05] * 5)
    write_pairs(tmp_path / "pulse_100n.event", t_event=200 * US, t_window_end=window_end)
    result = run_cli("vbg_startup", *PULSE_CASES, folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_pulse_window_of_350_us_passes(tmp_path):
    pulse_run(tmp_path, [1.22] * 5, [0.05] * 5)
    write_pairs(tmp_path / "pulse_100n.event", t_event=200 * US, t_window_end=350 * US)
    assert values(measure.measure_vbg_startup(tmp_path, ["pulse_100n"]), "vbg_peak_pct") == [pytest.approx(5.0)]


@pytest.mark.parametrize("name", ["pulse_1u.txt", "pulse_1u.event"])
def test_pulse_missing_file_fails(tmp_path, name):
    pulse_run(tmp_path, [1.22] * 5, [0.05] * 5)
    (tmp_path / name).unlink()
    result = run_cli("vbg_startup", *PULSE_CASES, folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr


def test_pulse_event_without_t_event_fails(tmp_path):
    pulse_run(tmp_path, [1.22] * 5, [0.05] * 5)
    write_pairs(tmp_path / "pulse_300n.event", t_window_end=518.9 * US)
    result = run_cli("vbg_startup", *PULSE_CASES, folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "pulse_300n.event: missing t_event" in result.stderr


# Temperature coefficient

TEMPERATURES = [-40 + 15 * index for index in range(12)]


def temperature_point(folder, temperature, level, times=None, slope=0.0):
    times = grid(260 * US, 0.5 * US) if times is None else times
    vbg_table(folder / f"case_{temperature}.txt", times, lambda t: level + slope * (t - 255 * US))


def temperature_case(folder, vbg, slope=lambda temperature: 0.0):
    for temperature in TEMPERATURES:
        temperature_point(folder, temperature, vbg(temperature), slope=slope(temperature))


@pytest.mark.parametrize("sense", [1, -1])
def test_box_coefficient_of_straight_line(tmp_path, sense):
    # 20 ppm/C about the mean temperature of 42.5 C, rising or falling
    temperature_case(tmp_path, lambda temperature: VBG * (1 + sense * 20e-6 * (temperature - 42.5)))
    lines = measure.measure_vbg_temperature(tmp_path, "case")
    assert values(lines, "tc_ppm") == [pytest.approx(20.0, rel=1e-6)]
    assert values(lines, "vbg_spread_mv") == [pytest.approx(VBG * 20e-6 * 165 * 1e3, rel=1e-6)]


def test_box_coefficient_of_parabola(tmp_path):
    # 1 uV/C^2 about 42.5 C: highest at 35 and 50 C (7.5 C off), lowest at both ends (82.5 C off)
    temperature_case(tmp_path, lambda temperature: VBG - 1e-6 * (temperature - 42.5) ** 2)
    spread = 1e-6 * (82.5 ** 2 - 7.5 ** 2)
    mean = VBG - 1e-6 * sum((temperature - 42.5) ** 2 for temperature in TEMPERATURES) / 12
    [coefficient] = values(measure.measure_vbg_temperature(tmp_path, "case"), "tc_ppm")
    assert coefficient == pytest.approx(spread / mean / 165 * 1e6, rel=1e-6)
    assert coefficient == pytest.approx(33.6, abs=0.1)


def test_temperature_mean_of_250_to_260_us(tmp_path):
    # the 20 C point sits at 1 V until 249.5 us and 5 mV above the others from 250 us on
    temperature_case(tmp_path, constant(VBG))
    vbg_table(tmp_path / "case_20.txt", grid(260 * US, 0.5 * US),
              lambda t: 1.0 if t < 249.9 * US else VBG + 5e-3)
    lines = measure.measure_vbg_temperature(tmp_path, "case")
    assert values(lines, "vbg_spread_mv") == [pytest.approx(5.0, rel=1e-6)]


def test_temperature_missing_point_fails(tmp_path):
    temperature_case(tmp_path, constant(VBG))
    (tmp_path / "case_65.txt").unlink()
    result = run_cli("vbg_temperature", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case_65.txt: cannot read" in result.stderr


@pytest.mark.parametrize("times", [grid(255 * US, 0.5 * US), grid(259.5 * US, 0.5 * US)])
def test_temperature_point_ending_early_fails(tmp_path, times):
    temperature_case(tmp_path, constant(VBG))
    temperature_point(tmp_path, -25, VBG, times=times)
    result = run_cli("vbg_temperature", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case_-25.txt: -25 C window 250 to 260 us lies outside the run" in result.stderr


def test_temperature_point_starting_late_fails(tmp_path):
    temperature_case(tmp_path, constant(VBG))
    temperature_point(tmp_path, 125, VBG, times=[252 * US + index * 0.5 * US for index in range(40)])
    with pytest.raises(measure.MeasureError, match="case_125.txt: 125 C window 250 to 260 us lies outside"):
        measure.measure_vbg_temperature(tmp_path, "case")


def test_temperature_window_ends_at_260_us_in_a_longer_run(tmp_path):
    # a run that goes on past 260 us is read over 250 to 260 us, not over its own last 10 us
    temperature_case(tmp_path, constant(VBG))
    vbg_table(tmp_path / "case_80.txt", grid(300 * US, 0.5 * US), lambda t: VBG if t <= 260 * US else 1.0)
    assert values(measure.measure_vbg_temperature(tmp_path, "case"), "tc_ppm") == [pytest.approx(0.0, abs=1e-9)]


@pytest.mark.parametrize("slope", [1.5, -1.5])
def test_temperature_point_still_moving_fails(tmp_path, slope):
    temperature_case(tmp_path, constant(VBG), slope=lambda temperature: slope if temperature == 65 else 0.5)
    with pytest.raises(measure.MeasureError, match="case_65.txt: vbg still moves .* over the 65 C window"):
        measure.measure_vbg_temperature(tmp_path, "case")


def test_temperature_dead_point_prints_nan(tmp_path):
    temperature_case(tmp_path, lambda temperature: 0.02 if temperature == -40 else VBG)
    result = run_cli("vbg_temperature", "case", folder=tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["tc_ppm = nan", "vbg_spread_mv = nan"]
    assert "case_-40.txt" in result.stderr


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("1.2200000000e+00", "1.22OO000000e+00", 1),
    lambda text: text.replace(" vbg", " slope", 1),
    lambda text: text.rsplit("\n", 3)[0] + "\n 2.6e-04\n",
])
def test_garbled_temperature_point_fails(tmp_path, garble):
    temperature_case(tmp_path, constant(VBG))
    path = tmp_path / "case_110.txt"
    path.write_text(garble(path.read_text()))
    result = run_cli("vbg_temperature", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case_110.txt" in result.stderr


def test_temperature_takes_one_case(tmp_path):
    temperature_case(tmp_path, constant(VBG))
    result = run_cli("vbg_temperature", "case", "case", folder=tmp_path)
    assert result.returncode == 2
    assert "takes one case" in result.stderr


# Line regulation

def vbg_line_case(folder, low, high, **events):
    vbg_table(folder / "case.txt", grid(120 * US), step(55 * US, low, high))
    events = {"t_low_end": 50 * US, "t_high_end": 120 * US, "v_low": 1.62, "v_high": 1.98, **events}
    write_pairs(folder / "case.event", **events)


@pytest.mark.parametrize("low, high", [(1.2200, 1.2222), (1.2222, 1.2200)])
def test_vbg_line_regulation(tmp_path, low, high):
    vbg_line_case(tmp_path, low, high)
    lines = measure.measure_vbg_line(tmp_path, "case")
    assert values(lines, "vbg_line_pct_per_v") == [pytest.approx(0.0022 / 1.2211 / 0.36 * 100, rel=1e-6)]
    assert values(lines, "vbg_low_v") == [pytest.approx(low)]
    assert values(lines, "vbg_high_v") == [pytest.approx(high)]


def test_vbg_line_window_still_moving_fails(tmp_path):
    vbg_table(tmp_path / "case.txt", grid(120 * US), lambda t: VBG + 2.0 * (t - 120 * US))
    write_pairs(tmp_path / "case.event", t_low_end=50 * US, t_high_end=120 * US, v_low=1.62, v_high=1.98)
    with pytest.raises(measure.MeasureError, match="low window"):
        measure.measure_vbg_line(tmp_path, "case")


def test_vbg_line_slope_below_bound_passes(tmp_path):
    vbg_table(tmp_path / "case.txt", grid(120 * US), lambda t: VBG + 0.5 * t)
    write_pairs(tmp_path / "case.event", t_low_end=50 * US, t_high_end=120 * US, v_low=1.62, v_high=1.98)
    [change] = values(measure.measure_vbg_line(tmp_path, "case"), "vbg_line_pct_per_v")
    assert change == pytest.approx(0.5 * 70 * US / VBG / 0.36 * 100, rel=1e-3)


def test_vbg_line_supply_must_rise(tmp_path):
    vbg_line_case(tmp_path, VBG, VBG, v_low=1.98, v_high=1.62)
    with pytest.raises(measure.MeasureError, match="must exceed"):
        measure.measure_vbg_line(tmp_path, "case")


def test_vbg_line_dead_level_prints_nan(tmp_path):
    vbg_line_case(tmp_path, 0.01, VBG)
    lines = measure.measure_vbg_line(tmp_path, "case")
    assert math.isnan(values(lines, "vbg_line_pct_per_v")[0])


# Noise

BAND_LOW, BAND_HIGH = measure.VBG_NOISE_BAND
INPUT_PAIR = "m.xdut.xpath.xbg.xpa1.msky130_fd_pr__pfet_01v8_lvt"
PNP = "q.xdut.xpath.xbg.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
RESISTOR = "r.xdut.xpath.xbg.xr2_1.rbody"
MIRROR = "m.xdut.xpath.xbg.xna4.msky130_fd_pr__nfet_01v8_lvt"


def sweep(start=10.0, stop=1e6, per_decade=20):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def write_devices(path, devices, total=None):
    """Integrated noise as ngspice prints it: MOSFET generators after a dot, the others after an underscore."""
    lines = [f"inoise_total = {1e-2:.10e}"]
    if total is not None:
        lines.append(f"onoise_total = {total:.10e}")
    for name, value in devices.items():
        separator = "." if name.startswith("m.") else "_"
        lines.append(f"onoise_total{separator}{name} = {value:.10e}")
        lines.append(f"onoise_total{separator}{name}{separator}1overf = {0.8 * value:.10e}")
        lines.append(f"onoise_total{separator}{name}{separator}thermal = {0.6 * value:.10e}")
        lines.append(f"inoise_total{separator}{name} = {10 * value:.10e}")
    path.write_text("\n".join(lines) + "\n")


def flicker_and_white_band(white, corner=10e3):
    """White and flicker parts of flicker_and_white's RMS over the band."""
    return (white * math.sqrt(BAND_HIGH - BAND_LOW),
            white * math.sqrt(corner * math.log(BAND_HIGH / BAND_LOW)))


def vbg_noise_case(folder, white, level=VBG, start=10.0, stop=1e6, devices=None):
    frequencies = sweep(start, stop)
    density = flicker_and_white(white)
    write_table(folder / "case.txt", {"frequency": frequencies, "onoise_spectrum": [density(f) for f in frequencies]})
    write_pairs(folder / "case.op", vbg_op=level)
    if devices is None:
        thermal, flicker = flicker_and_white_band(white)
        devices = {RESISTOR: thermal, INPUT_PAIR: flicker}
    write_devices(folder / "case.devices", devices, total=math.hypot(*flicker_and_white_band(white)))


def test_vbg_noise_at_100khz_and_1khz(tmp_path):
    vbg_noise_case(tmp_path, 0.2e-6)
    lines = measure.measure_vbg_noise(tmp_path, "case")
    assert [name for name, _ in lines] == ["vbg_noise_uv", "vbg_noise_1khz_uv", "vbg_noise_uvrms", "vbg_op_v"]
    assert values(lines, "vbg_noise_uv") == [pytest.approx(0.2 * math.sqrt(1.1), rel=0.005)]
    assert values(lines, "vbg_noise_1khz_uv") == [pytest.approx(0.2 * math.sqrt(11), rel=0.005)]


def test_vbg_noise_over_band(tmp_path):
    # 0.2 uV/rtHz white with a 10 kHz flicker corner: about 87.7 uVrms from 10 Hz to 100 kHz
    vbg_noise_case(tmp_path, 0.2e-6)
    [band] = values(measure.measure_vbg_noise(tmp_path, "case"), "vbg_noise_uvrms")
    assert band == pytest.approx(math.hypot(*flicker_and_white_band(0.2)), rel=0.002)


@pytest.mark.parametrize("start, stop, per_decade", [(10.0, 1e6, 20), (3.0, 3e5, 7)])
def test_band_of_flat_density(start, stop, per_decade):
    frequencies = sweep(start, stop, per_decade)
    band = measure.band_rms("case", frequencies, [50e-9] * len(frequencies), BAND_LOW, BAND_HIGH)
    assert band == pytest.approx(50e-9 * math.sqrt(BAND_HIGH - BAND_LOW), rel=1e-9)


@pytest.mark.parametrize("start, stop, per_decade", [(10.0, 1e6, 20), (3.0, 3e5, 7)])
def test_band_of_flicker_density(start, stop, per_decade):
    # The trapezoid on a linear axis reads 0.1% high at 20 points a decade and 2% high at 7
    frequencies = sweep(start, stop, per_decade)
    band = measure.band_rms("case", frequencies, [math.sqrt(1e-9 / f) for f in frequencies], BAND_LOW, BAND_HIGH)
    assert band == pytest.approx(math.sqrt(1e-9 * math.log(BAND_HIGH / BAND_LOW)), rel=1e-9)


def test_band_of_single_pole_density():
    # 1 uV/rtHz behind a pole at 14.5 kHz: d^2 fp (atan(f2/fp) - atan(f1/fp)), about 355 uVrms
    pole = 14.5e3
    frequencies = sweep()
    densities = [1e-6 / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]
    expected = 1e-6 * math.sqrt(pole * (math.atan(BAND_HIGH / pole) - math.atan(BAND_LOW / pole)))
    assert measure.band_rms("case", frequencies, densities, BAND_LOW, BAND_HIGH) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("slope", [-1.0, -1.0 + 1e-13, -1.0 - 1e-13])
def test_power_law_area_at_slope_of_minus_one(slope):
    assert measure.power_law_area(10.0, 2.0, slope, 20.0, 2e3) == pytest.approx(
        2.0 * 10.0 * math.log(100), rel=1e-9)


def test_power_law_area_of_rising_law():
    # 3 (x / 10)^2 from 20 to 40 Hz: (40^3 - 20^3) / 100
    assert measure.power_law_area(10.0, 3.0, 2.0, 20.0, 40.0) == pytest.approx(560.0, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(20.0, 1e6), (10.0, 50e3), (11.0, 1e5)])
def test_band_sweep_missing_an_edge_fails(start, stop):
    frequencies = sweep(start, stop)
    with pytest.raises(measure.MeasureError, match="does not cover 10 to 100000 Hz"):
        measure.band_rms("case", frequencies, [50e-9] * len(frequencies), BAND_LOW, BAND_HIGH)


def test_band_sweep_on_its_edges_passes():
    frequencies = sweep(10.0, 1e5)
    band = measure.band_rms("case", frequencies, [50e-9] * len(frequencies), BAND_LOW, BAND_HIGH)
    assert band == pytest.approx(50e-9 * math.sqrt(BAND_HIGH - BAND_LOW), rel=1e-9)


@pytest.mark.parametrize("density", [0.0, -50e-9])
def test_band_non_positive_density_fails(density):
    frequencies = sweep()
    densities = [density if index == 40 else 50e-9 for index in range(len(frequencies))]
    with pytest.raises(measure.MeasureError, match="non-positive density"):
        measure.band_rms("case", frequencies, densities, BAND_LOW, BAND_HIGH)


def test_vbg_noise_sweep_from_20hz_prints_nothing(tmp_path):
    vbg_noise_case(tmp_path, 0.2e-6, start=20.0)
    result = run_cli("vbg_noise", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "does not cover" in result.stderr


def contributors_note(stderr):
    [line] = [line for line in stderr.splitlines() if "largest contributors" in line]
    return [part.split() for part in line.split(": ", 2)[2].split(", ")]


@pytest.mark.parametrize("reverse", [False, True])
def test_vbg_noise_largest_contributors_in_order(tmp_path, reverse):
    # shares of the band's RMS whose squares add up to 1, the smallest left out of the note
    band = math.hypot(*flicker_and_white_band(0.2e-6))
    shares = [(MIRROR, math.sqrt(0.02)), (RESISTOR, 0.3), (INPUT_PAIR, 0.5), (PNP, 0.8)]
    devices = {name: band * share for name, share in (shares[::-1] if reverse else shares)}
    vbg_noise_case(tmp_path, 0.2e-6, devices=devices)

    result = run_cli("vbg_noise", "case", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "vbg_noise_uv", "vbg_noise_1khz_uv", "vbg_noise_uvrms", "vbg_op_v"]
    note = contributors_note(result.stderr)
    assert [part[0] for part in note] == [PNP, INPUT_PAIR, RESISTOR]
    assert [float(part[1]) for part in note] == pytest.approx(
        [0.8 * band * 1e6, 0.5 * band * 1e6, 0.3 * band * 1e6], rel=1e-3)
    assert [part[3] for part in note] == ["(64%)", "(25%)", "(9%)"]


@pytest.mark.parametrize("scale, passes", [(1.02, True), (0.98, True), (1.05, False), (0.5, False)])
def test_vbg_noise_devices_must_add_up_to_band(tmp_path, scale, passes):
    thermal, flicker = flicker_and_white_band(0.2e-6)
    vbg_noise_case(tmp_path, 0.2e-6, devices={RESISTOR: scale * thermal, INPUT_PAIR: scale * flicker})
    result = run_cli("vbg_noise", "case", folder=tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert "vbg_noise_uvrms = " in result.stdout
    else:
        assert result.returncode == 2
        assert result.stdout == ""
        assert "add up to" in result.stderr


def test_vbg_noise_generators_are_not_devices(tmp_path):
    # Counting the generators with their devices would add up to twice the band's power
    vbg_noise_case(tmp_path, 0.2e-6)
    devices = measure.read_contributors(tmp_path / "case.devices")
    assert sorted(devices) == sorted([RESISTOR, INPUT_PAIR])


def garble_cut_line(path):
    text = path.read_text()
    path.write_text(text[:text.index(f"onoise_total.{INPUT_PAIR}") + 30])


def garble_drop_devices(path):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "xpa1" not in line))


def garble_nan(path):
    path.write_text(re.sub(rf"(onoise_total_{re.escape(RESISTOR)} = )\S+", r"\1nan", path.read_text()))


def garble_negative(path):
    text = path.read_text()
    head, tail = text.split(f"onoise_total_{RESISTOR} = ", 1)
    path.write_text(f"{head}onoise_total_{RESISTOR} = -{tail}")


def garble_totals_only(path):
    path.write_text("inoise_total = 1.0e-02\nonoise_total = 8.8e-05\n")


def garble_empty(path):
    path.write_text("")


def garble_missing(path):
    path.unlink()


@pytest.mark.parametrize("garble, message", [
    (garble_cut_line, "expected 'name = value'"),
    (garble_drop_devices, "add up to"),
    (garble_nan, "not a finite number"),
    (garble_negative, "is negative"),
    (garble_totals_only, "no onoise_total of any device"),
    (garble_empty, "no onoise_total of any device"),
    (garble_missing, "cannot read"),
])
def test_vbg_noise_garbled_or_missing_devices_fails(tmp_path, garble, message):
    vbg_noise_case(tmp_path, 0.2e-6)
    garble(tmp_path / "case.devices")
    result = run_cli("vbg_noise", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case.devices" in result.stderr
    assert message in result.stderr


def test_vbg_noise_dead_operating_point_prints_nan(tmp_path):
    vbg_noise_case(tmp_path, 0.2e-6, level=0.05)
    result = run_cli("vbg_noise", "case", folder=tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[:3] == ["vbg_noise_uv = nan", "vbg_noise_1khz_uv = nan",
                                              "vbg_noise_uvrms = nan"]
    assert "operating point" in result.stderr
    assert "largest contributors" not in result.stderr


def test_vbg_noise_spectrum_must_reach_100khz(tmp_path):
    vbg_noise_case(tmp_path, 0.2e-6, stop=50e3)
    result = run_cli("vbg_noise", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "outside the spectrum" in result.stderr


def test_vbg_noise_missing_operating_point_fails(tmp_path):
    vbg_noise_case(tmp_path, 0.2e-6)
    (tmp_path / "case.op").unlink()
    result = run_cli("vbg_noise", "case", folder=tmp_path)
    assert result.returncode == 2
    assert "case.op" in result.stderr


# Loop gain

def loop_frequencies():
    return [10 ** (-2 + index / 20) for index in range(201)]


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def loop_case(folder, loop, level=VBG):
    frequencies = loop_frequencies()
    gains = [loop(f) for f in frequencies]
    write_table(folder / "case.txt", {"frequency": frequencies,
                                      "t_re": [gain.real for gain in gains],
                                      "t_im": [gain.imag for gain in gains]})
    write_pairs(folder / "case.op", vbg_op=level)


def two_pole_margin(gain, first, second):
    # |T| = 1 solved for the square of the unity-gain frequency
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, 180 - phase


@pytest.mark.parametrize("gain, first, second", [(1e4, 1.0, 30e3), (1e3, 10.0, 5e3), (3e4, 0.5, 200e3)])
def test_phase_margin_of_two_pole_loop(tmp_path, gain, first, second):
    loop_case(tmp_path, two_pole(gain, first, second))
    unity, margin = two_pole_margin(gain, first, second)
    lines = measure.measure_vbg_loop(tmp_path, "case")
    assert values(lines, "phase_margin_deg") == [pytest.approx(margin, abs=0.3)]
    assert values(lines, "unity_gain_khz") == [pytest.approx(unity / 1e3, rel=0.01)]
    assert values(lines, "dc_gain_db") == [pytest.approx(20 * math.log10(gain), abs=0.01)]


def test_phase_margin_of_three_pole_loop_below_zero(tmp_path):
    # The phase passes -180 degrees before the crossing, which the unwrapped phase keeps.
    def loop(f):
        return 1e4 / ((1 + 1j * f / 1.0) * (1 + 1j * f / 3e3) * (1 + 1j * f / 5e3))

    loop_case(tmp_path, loop)
    frequencies = loop_frequencies()
    [margin] = values(measure.measure_vbg_loop(tmp_path, "case"), "phase_margin_deg")
    unity = next(f for f in frequencies if abs(loop(f)) < 1)
    expected = 180 - math.degrees(math.atan(unity / 1.0) + math.atan(unity / 3e3) + math.atan(unity / 5e3))
    assert expected < 0
    assert margin == pytest.approx(expected, abs=3)


def test_loop_takes_last_of_several_crossings(tmp_path):
    base = two_pole(1e4, 1.0, 1e6)

    def bumped(f):
        return base(f) * (1 + 4 * math.exp(-(math.log10(f / 30e3) / 0.1) ** 2))

    loop_case(tmp_path, bumped)
    result = run_cli("vbg_loop", "case", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "crosses 0 dB 3 times" in result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    unity = float(figures["unity_gain_khz"]) * 1e3
    assert 30e3 < unity < 60e3
    assert abs(bumped(unity)) == pytest.approx(1, abs=0.05)
    expected = 180 - math.degrees(math.atan(unity / 1.0) + math.atan(unity / 1e6))
    assert float(figures["phase_margin_deg"]) == pytest.approx(expected, abs=0.5)


def test_positive_feedback_loop_fails(tmp_path):
    gain = two_pole(1e4, 1.0, 30e3)
    loop_case(tmp_path, lambda f: -gain(f))
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.measure_vbg_loop(tmp_path, "case")


@pytest.mark.parametrize("loop, message", [
    (two_pole(0.5, 1.0, 30e3), "no 0 dB crossing"),
    (two_pole(1e14, 1.0, 1e4), "still"),
])
def test_loop_without_final_crossing_fails(tmp_path, loop, message):
    loop_case(tmp_path, loop)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_vbg_loop(tmp_path, "case")


def test_loop_dead_operating_point_prints_nan(tmp_path):
    loop_case(tmp_path, two_pole(1e4, 1.0, 30e3), level=0.0)
    lines = measure.measure_vbg_loop(tmp_path, "case")
    assert math.isnan(values(lines, "phase_margin_deg")[0])
    assert values(lines, "vbg_op_v") == [0.0]


def test_loop_missing_column_fails(tmp_path):
    shutil.copy(CASES / "loop_no_imaginary.txt", tmp_path / "case.txt")
    write_pairs(tmp_path / "case.op", vbg_op=VBG)
    result = run_cli("vbg_loop", "case", folder=tmp_path)
    assert result.returncode == 2
    assert "missing column t_im" in result.stderr


# Bandgap without its kick

def test_vbg_stuck_reports_largest_pnp_current_in_window(tmp_path):
    def pulse(at, height):
        return lambda t: height * max(0.0, 1 - abs(t - at) / US)

    def current(t):
        return pulse(30 * US, -0.2 * UA)(t) + pulse(100 * US, 0.05 * UA)(t) + pulse(170 * US, 3 * UA)(t)

    vbg_table(tmp_path / "case.txt", grid(200 * US), constant(0.01), i_q1=current)
    write_pairs(tmp_path / "case.event", t_event=20 * US)
    lines = measure.measure_vbg_stuck(tmp_path, "case")
    assert lines[0] == ("pnp_ua", pytest.approx(0.2, rel=1e-6))
    assert lines[1] == ("pnp_final_ua", pytest.approx(0.0, abs=1e-9))
    assert lines[2] == ("vbg_final_v", pytest.approx(0.01))


def test_vbg_stuck_final_current_and_window(tmp_path):
    vbg_table(tmp_path / "case.txt", grid(200 * US), constant(VBG), i_q1=step(50 * US, 0.0, 0.5 * UA))
    write_pairs(tmp_path / "case.event", t_event=20 * US)
    lines = measure.measure_vbg_stuck(tmp_path, "case")
    assert lines[:2] == [("pnp_ua", pytest.approx(0.5)), ("pnp_final_ua", pytest.approx(0.5))]

    write_pairs(tmp_path / "case.event", t_event=120 * US)
    with pytest.raises(measure.MeasureError, match="before the window ends"):
        measure.measure_vbg_stuck(tmp_path, "case")


def triple_pole(gain, pole):
    return lambda f: gain / (1 + 1j * f / pole) ** 3


def test_gain_margin_of_triple_pole_loop(tmp_path):
    # The phase reaches -180 degrees at sqrt(3) times the pole, where |T| is an eighth of the gain
    loop_case(tmp_path, triple_pole(4.0, 10e3))
    lines = measure.measure_vbg_loop(tmp_path, "case")
    assert values(lines, "gain_margin_db") == [pytest.approx(20 * math.log10(8 / 4.0), abs=0.05)]
    assert values(lines, "phase_margin_deg") == [pytest.approx(27.1, abs=0.3)]


@pytest.mark.parametrize("first, second", [(-6.0, -3.0), (-3.0, -6.0)])
def test_gain_margin_takes_the_worse_crossing(first, second):
    # The phase falls through -180 degrees twice, half-way between samples each time
    frequencies = [1e3, 2e3, 3e3, 4e3, 5e3]
    phases = [-170.0, -190.0, -170.0, -190.0, -200.0]
    decibels = [first + 1, first - 1, second + 1, second - 1, -20.0]
    margin = measure.loop_gain_margin("case", frequencies, decibels, phases)
    assert margin == pytest.approx(min(-first, -second))


def test_gain_margin_without_phase_crossing_is_last_gain(tmp_path):
    loop_case(tmp_path, two_pole(1e4, 1.0, 30e3))
    lines = measure.measure_vbg_loop(tmp_path, "case")
    last = abs(two_pole(1e4, 1.0, 30e3)(loop_frequencies()[-1]))
    assert values(lines, "gain_margin_db") == [pytest.approx(-20 * math.log10(last), abs=0.01)]


# Supply rejection of VBG

def psr_frequencies(start=10.0, stop=1e6, per_decade=40):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def psr_case(folder, ratio, frequencies=None, level=VBG, vdd=lambda f: 0.8 * complex(math.cos(0.3), -math.sin(0.3))):
    # VDD below 1 V and turned in phase, as the 10 Ohm source impedance leaves it
    frequencies = psr_frequencies() if frequencies is None else frequencies
    supplies = [vdd(f) for f in frequencies]
    outputs = [ratio(f) * supply for f, supply in zip(frequencies, supplies)]
    write_table(folder / "case.txt", {"frequency": frequencies,
                                      "vbg_re": [value.real for value in outputs],
                                      "vbg_im": [value.imag for value in outputs],
                                      "vdd_re": [value.real for value in supplies],
                                      "vdd_im": [value.imag for value in supplies]})
    write_pairs(folder / "case.op", vbg_op=level)


def resonance(gain, centre, quality):
    return lambda f: gain / (1 - (f / centre) ** 2 + 1j * f / (quality * centre))


def test_vbg_psr_of_flat_ratio(tmp_path):
    psr_case(tmp_path, constant(0.02j))
    lines = measure.measure_vbg_supply_rejection(tmp_path, "case")
    assert [name for name, _ in lines] == ["vbg_psr_1khz", "vbg_psr_10khz", "vbg_psr_100khz", "vbg_psr_1mhz",
                                           "vbg_psr_max", "vbg_psr_max_khz", "vbg_op_v"]
    assert [value for _, value in lines[:5]] == pytest.approx([0.02] * 5, rel=1e-6)
    assert values(lines, "vbg_op_v") == [pytest.approx(VBG)]


def test_vbg_psr_of_peaked_ratio(tmp_path):
    # Q = 3 peaks at centre * sqrt(1 - 1 / 18), placed on the sample at 56.234 kHz
    peak = 10 * 10 ** (150 / 40)
    centre = peak / math.sqrt(1 - 1 / 18)
    ratio = resonance(0.1, centre, 3.0)
    psr_case(tmp_path, ratio)
    lines = measure.measure_vbg_supply_rejection(tmp_path, "case")
    assert values(lines, "vbg_psr_max") == [pytest.approx(0.3 / math.sqrt(1 - 1 / 36), rel=1e-6)]
    assert values(lines, "vbg_psr_max_khz") == [pytest.approx(peak / 1e3, rel=1e-6)]
    for frequency, name in [(1e3, "vbg_psr_1khz"), (10e3, "vbg_psr_10khz"), (100e3, "vbg_psr_100khz"),
                            (1e6, "vbg_psr_1mhz")]:
        assert values(lines, name) == [pytest.approx(abs(ratio(frequency)), rel=1e-6)]


@pytest.mark.parametrize("ratio, edge", [
    (lambda f: 0.05 * (1j * f / 10e6) / (1 + 1j * f / 10e6), 1e6),
    (lambda f: 0.05 / (1 + 1j * f / 1e3), 10.0),
])
def test_vbg_psr_max_at_band_edge(tmp_path, ratio, edge):
    psr_case(tmp_path, ratio)
    lines = measure.measure_vbg_supply_rejection(tmp_path, "case")
    assert values(lines, "vbg_psr_max") == [pytest.approx(abs(ratio(edge)), rel=1e-6)]
    assert values(lines, "vbg_psr_max_khz") == [pytest.approx(edge / 1e3, rel=1e-6)]


def test_vbg_psr_max_ignores_peak_beyond_band(tmp_path):
    # The resonance at 3 MHz lies outside the band, so the band's largest value is at 1 MHz,
    # taken between the samples either side of it
    ratio = resonance(0.01, 3e6, 5.0)
    psr_case(tmp_path, ratio, frequencies=psr_frequencies(start=7.0, stop=1e7, per_decade=23))
    lines = measure.measure_vbg_supply_rejection(tmp_path, "case")
    assert values(lines, "vbg_psr_max") == [pytest.approx(abs(ratio(1e6)), rel=2e-3)]
    assert values(lines, "vbg_psr_max_khz") == [pytest.approx(1000.0)]


@pytest.mark.parametrize("start, stop, message", [
    (10.0, 500e3, "not 10 to 1e\\+06 Hz"),
    (20.0, 1e6, "not 10 to 1e\\+06 Hz"),
])
def test_vbg_psr_sweep_must_cover_band(tmp_path, start, stop, message):
    psr_case(tmp_path, constant(0.02), frequencies=psr_frequencies(start=start, stop=stop))
    result = run_cli("vbg_supply_rejection", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert re.search(message, result.stderr)


def test_vbg_psr_sparse_sweep_fails(tmp_path):
    psr_case(tmp_path, constant(0.02), frequencies=psr_frequencies(per_decade=10))
    with pytest.raises(measure.MeasureError, match="wider step than 20 points a decade"):
        measure.measure_vbg_supply_rejection(tmp_path, "case")

    psr_case(tmp_path, constant(0.02), frequencies=psr_frequencies(per_decade=20))
    assert values(measure.measure_vbg_supply_rejection(tmp_path, "case"), "vbg_psr_max") == [pytest.approx(0.02)]


def test_vbg_psr_missing_column_fails(tmp_path):
    psr_case(tmp_path, constant(0.02))
    table = (tmp_path / "case.txt").read_text().splitlines()
    kept = [" ".join(line.split()[:4]) for line in table]
    (tmp_path / "case.txt").write_text("\n".join(kept) + "\n")
    result = run_cli("vbg_supply_rejection", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "missing column vdd_im" in result.stderr


@pytest.mark.parametrize("name", ["case.op", "case.txt"])
def test_vbg_psr_missing_file_fails(tmp_path, name):
    psr_case(tmp_path, constant(0.02))
    (tmp_path / name).unlink()
    result = run_cli("vbg_supply_rejection", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("name", ["case.op", "case.txt"])
def test_vbg_psr_garbled_number_fails(tmp_path, name):
    psr_case(tmp_path, constant(0.02))
    path = tmp_path / name
    text = path.read_text()
    marker = "e-01" if name == "case.txt" else "e+00"
    assert marker in text
    path.write_text(text.replace(marker, "x-01" if name == "case.txt" else "x+00", 1))
    result = run_cli("vbg_supply_rejection", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "not a number" in result.stderr


def test_vbg_psr_zero_supply_fails(tmp_path):
    psr_case(tmp_path, constant(0.02), vdd=lambda f: 0j if f == 1e3 else 1 + 0j)
    with pytest.raises(measure.MeasureError, match="VDD is zero at 1000 Hz"):
        measure.measure_vbg_supply_rejection(tmp_path, "case")


@pytest.mark.parametrize("level", [0.02, 1.7])
def test_vbg_psr_dead_level_prints_nan(tmp_path, level):
    psr_case(tmp_path, constant(0.02), level=level)
    result = run_cli("vbg_supply_rejection", "case", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "vbg_psr_1khz = nan", "vbg_psr_10khz = nan", "vbg_psr_100khz = nan", "vbg_psr_1mhz = nan",
        "vbg_psr_max = nan", "vbg_psr_max_khz = nan", f"vbg_op_v = {level:g}"]
    assert "operating point" in result.stderr


# Supply step on VBG

STEP_DOWN, STEP_UP, STEP_END = 100 * US, 200 * US, 300 * US


def bump(at, height, width=1 * US):
    return lambda t: height * max(0.0, 1 - abs(t - at) / width)


def step_case(folder, vbg, **events):
    vbg_table(folder / "case.txt", grid(STEP_END), vbg)
    write_pairs(folder / "case.event", **{"t_down": STEP_DOWN, "t_up": STEP_UP, "t_end": STEP_END, **events})


def step_response(high, low, down, up):
    """high before the fall, low after it, with a bump of down then of up 5 us into each hold."""
    levels = step(STEP_DOWN, high, low, rise=10 * US)
    back = step(STEP_UP, 0.0, high - low, rise=10 * US)
    first, second = bump(STEP_DOWN + 5 * US, down), bump(STEP_UP + 5 * US, up)
    return lambda t: levels(t) + back(t) + first(t) + second(t)


@pytest.mark.parametrize("down, up", [(-0.030, 0.050), (-0.050, 0.030)])
def test_vbg_step_excursion_of_each_step(tmp_path, down, up):
    step_case(tmp_path, step_response(VBG, VBG - 0.002, down, up))
    lines = measure.measure_vbg_supply_step(tmp_path, "case")
    assert [name for name, _ in lines] == ["vbg_step_down_mv", "vbg_step_up_mv", "vbg_step_mv",
                                           "vbg_high_v", "vbg_low_v"]
    # Each bump rides on its 10 us edge, 5 us in, where VBG is still 1 mV short of the next level
    assert values(lines, "vbg_step_down_mv") == [pytest.approx(-down * 1e3 - 1.0, rel=1e-6)]
    assert values(lines, "vbg_step_up_mv") == [pytest.approx(up * 1e3 - 1.0, rel=1e-6)]
    assert values(lines, "vbg_step_mv") == [pytest.approx(max(-down, up) * 1e3 - 1.0, rel=1e-6)]
    assert values(lines, "vbg_high_v") == [pytest.approx(VBG)]
    assert values(lines, "vbg_low_v") == [pytest.approx(VBG - 0.002)]


def test_vbg_step_counts_from_settled_level_after_step(tmp_path):
    # No overshoot: each deviation is the 20 mV between the levels, at the start of the step
    step_case(tmp_path, step_response(VBG, VBG - 0.020, 0.0, 0.0))
    lines = measure.measure_vbg_supply_step(tmp_path, "case")
    assert lines[:3] == [("vbg_step_down_mv", pytest.approx(20.0, rel=1e-6)),
                         ("vbg_step_up_mv", pytest.approx(20.0, rel=1e-6)),
                         ("vbg_step_mv", pytest.approx(20.0, rel=1e-6))]


def test_vbg_step_ignores_glitch_before_fall(tmp_path):
    response = step_response(VBG, VBG, -0.010, 0.004)
    glitch = bump(50 * US, 0.3)
    step_case(tmp_path, lambda t: response(t) + glitch(t))
    lines = measure.measure_vbg_supply_step(tmp_path, "case")
    assert values(lines, "vbg_step_mv") == [pytest.approx(10.0, rel=1e-6)]


@pytest.mark.parametrize("start, label", [(STEP_DOWN - 10 * US, "before the fall"),
                                          (STEP_UP - 10 * US, "before the rise"),
                                          (STEP_END - 10 * US, "final")])
def test_vbg_step_unsettled_level_fails(tmp_path, start, label):
    response = step_response(VBG, VBG, -0.010, 0.010)

    def drifting(t):
        return response(t) + (2.0 * (t - start) if start <= t <= start + 10 * US else 0.0)

    step_case(tmp_path, drifting)
    with pytest.raises(measure.MeasureError, match=f"still moves .* over the {label} window"):
        measure.measure_vbg_supply_step(tmp_path, "case")


@pytest.mark.parametrize("high, low", [(0.02, 0.02), (VBG, 0.02), (1.7, 1.7)])
def test_vbg_step_dead_level_prints_nan(tmp_path, high, low):
    step_case(tmp_path, step_response(high, low, -0.010, 0.010))
    result = run_cli("vbg_supply_step", "case", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:3] == ["vbg_step_down_mv = nan", "vbg_step_up_mv = nan", "vbg_step_mv = nan"]
    assert "outside 0.9 to 1.5 V" in result.stderr


@pytest.mark.parametrize("events, message", [
    ({"t_up": 90 * US}, "t_down < t_up < t_end"),
    ({"t_end": 400 * US}, "final window"),
    ({"t_down": 5 * US}, "before the fall window"),
])
def test_vbg_step_events_outside_run_or_out_of_order_fail(tmp_path, events, message):
    step_case(tmp_path, constant(VBG), **events)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_vbg_supply_step(tmp_path, "case")


@pytest.mark.parametrize("name", ["case.txt", "case.event"])
def test_vbg_step_missing_file_fails(tmp_path, name):
    step_case(tmp_path, constant(VBG))
    (tmp_path / name).unlink()
    result = run_cli("vbg_supply_step", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr


def test_vbg_step_missing_column_and_event_fail(tmp_path):
    vbg_table(tmp_path / "case.txt", grid(STEP_END), constant(VBG), vdd=constant(1.8))
    table = [line.split() for line in (tmp_path / "case.txt").read_text().splitlines()]
    (tmp_path / "case.txt").write_text("\n".join(f"{row[0]} {row[2]}" for row in table) + "\n")
    write_pairs(tmp_path / "case.event", t_down=STEP_DOWN, t_up=STEP_UP, t_end=STEP_END)
    result = run_cli("vbg_supply_step", "case", folder=tmp_path)
    assert result.returncode == 2
    assert "missing column vbg" in result.stderr

    step_case(tmp_path, constant(VBG))
    write_pairs(tmp_path / "case.event", t_down=STEP_DOWN, t_up=STEP_UP)
    result = run_cli("vbg_supply_step", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "missing t_end" in result.stderr


def test_vbg_step_garbled_number_fails(tmp_path):
    step_case(tmp_path, constant(VBG))
    lines = (tmp_path / "case.txt").read_text().splitlines()
    lines[1500] = lines[1500].replace("e+00", "e+0O")
    (tmp_path / "case.txt").write_text("\n".join(lines) + "\n")
    result = run_cli("vbg_supply_step", "case", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "case.txt:1501: not a number" in result.stderr


# Bandgap kick

SWEEP_START, SWEEP_END, KICK_END = 2.0, 12.0, 40.0


def kick_grid(end=KICK_END, step=0.01):
    return [index * step for index in range(round(end / step) + 1)]


def kick_dead(folder, ve1, end=KICK_END, current=UA):
    times = kick_grid(end)
    columns = {"time": times, "ve1": [ve1(t) for t in times]}
    columns.update({name: [current] * len(times) for name in OUTPUTS})
    write_table(folder / "kick_dead.txt", columns)


def falling_sweep(top=0.7, bottom=0.0):
    return step(SWEEP_START, top, bottom, rise=SWEEP_END - SWEEP_START)


def rising_sweep(top=0.7, bottom=0.0):
    return step(SWEEP_START, bottom, top, rise=SWEEP_END - SWEEP_START)


def logistic_kick(threshold, high=1.8, width=0.01):
    """High below the threshold, low above it, half of high exactly at it."""
    return lambda level: high / (1 + math.exp((level - threshold) / width))


def kick_fire(folder, ve1, kick, vdd=1.8, current=UA, **events):
    times = kick_grid()
    levels = [ve1(t) for t in times]
    columns = {"time": times, "ve1": levels, "kick": [kick(t, level) for t, level in zip(times, levels)],
               "vdd": [vdd] * len(times)}
    columns.update({name: [current] * len(times) for name in OUTPUTS})
    write_table(folder / "kick_fire.txt", columns)
    write_pairs(folder / "kick.event", **{"t_sweep_start": SWEEP_START, "t_sweep_end": SWEEP_END, **events})


def static(shape):
    return lambda t, level: shape(level)


def kick_case(folder, dead, threshold, sweep=None, **fire):
    kick_dead(folder, constant(dead))
    kick_fire(folder, sweep or falling_sweep(), static(logistic_kick(threshold)), **fire)


@pytest.mark.parametrize("sweep", [falling_sweep(), rising_sweep()])
def test_kick_fire_level_in_both_sweep_directions(tmp_path, sweep):
    kick_case(tmp_path, 0.1523, 0.3187, sweep=sweep)
    lines = measure.measure_vbg_kick(tmp_path, "kick")
    assert [name for name, _ in lines] == ["veb_dead_v", "veb_fire_v", "kick_margin_mv"]
    assert values(lines, "veb_fire_v") == [pytest.approx(0.3187, abs=1e-4)]
    assert values(lines, "kick_margin_mv") == [pytest.approx(166.4, abs=0.1)]


def test_kick_fires_at_half_the_supply_pin(tmp_path):
    # A kick node that swings to 1.98 V crosses 0.81 V at 0.409 of its swing, above the threshold
    width = 0.01
    kick_dead(tmp_path, constant(0.1))
    kick_fire(tmp_path, falling_sweep(), static(logistic_kick(0.25, high=1.98, width=width)), vdd=1.62)
    expected = 0.25 + width * math.log(1.98 / 0.81 - 1)
    [fire] = values(measure.measure_vbg_kick(tmp_path, "kick"), "veb_fire_v")
    assert fire == pytest.approx(expected, abs=1e-4)
    assert fire - 0.25 == pytest.approx(3.67e-3, abs=1e-4)


def test_kick_crossings_outside_the_sweep_are_ignored(tmp_path):
    # the kick rises as the reference starts, well before the sweep, with ve1 already at its top
    shape = logistic_kick(0.42)

    def kick(t, level):
        return 1.8 * max(0.0, 1 - abs(t - 0.5)) + shape(level)

    kick_dead(tmp_path, constant(0.2))
    kick_fire(tmp_path, falling_sweep(), kick)
    assert values(measure.measure_vbg_kick(tmp_path, "kick"), "veb_fire_v") == [pytest.approx(0.42, abs=1e-4)]


@pytest.mark.parametrize("final, start", [(0.1523, 0.03), (0.4864, 0.7)])
def test_kick_dead_level_is_the_settled_emitter(tmp_path, final, start):
    def emitter(t):
        return final + (start - final) * math.exp(-t / 0.3)

    kick_dead(tmp_path, emitter)
    kick_fire(tmp_path, falling_sweep(), static(logistic_kick(0.3)))
    lines = measure.measure_vbg_kick(tmp_path, "kick")
    assert values(lines, "veb_dead_v") == [pytest.approx(final, abs=1e-6)]
    assert values(lines, "kick_margin_mv") == [pytest.approx((0.3 - final) * 1e3, abs=0.1)]


def test_kick_dead_level_still_moving_fails(tmp_path):
    kick_dead(tmp_path, lambda t: 0.2 + 50e-6 * t)
    kick_fire(tmp_path, falling_sweep(), static(logistic_kick(0.3)))
    with pytest.raises(measure.MeasureError, match="ve1 still moves .* over the dead window"):
        measure.measure_vbg_kick(tmp_path, "kick")

    kick_dead(tmp_path, lambda t: 0.2 + 10e-6 * t)
    assert values(measure.measure_vbg_kick(tmp_path, "kick"), "veb_dead_v") == [pytest.approx(0.20035, abs=1e-6)]


def test_kick_dead_run_shorter_than_window_fails(tmp_path):
    kick_dead(tmp_path, constant(0.2), end=8.0)
    kick_fire(tmp_path, falling_sweep(), static(logistic_kick(0.3)))
    with pytest.raises(measure.MeasureError, match="dead window"):
        measure.measure_vbg_kick(tmp_path, "kick")


def test_kick_negative_margin_is_printed(tmp_path):
    kick_case(tmp_path, 0.4864, 0.4213)
    result = run_cli("vbg_kick", "kick", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["veb_dead_v", "veb_fire_v", "kick_margin_mv"]
    margin = float(result.stdout.splitlines()[2].split(" = ")[1])
    assert margin == pytest.approx(-65.1, abs=0.1)


def test_kick_that_never_crosses_fails(tmp_path):
    kick_dead(tmp_path, constant(0.2))
    kick_fire(tmp_path, falling_sweep(), static(constant(0.3)))
    result = run_cli("vbg_kick", "kick", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "kick never crosses half the supply" in result.stderr


@pytest.mark.parametrize("thresholds, count", [((0.45, 0.35), 2), ((0.5, 0.4, 0.3), 3)])
def test_kick_that_crosses_more_than_once_fails(tmp_path, thresholds, count):
    # each threshold flips the kick node, so it crosses once at each
    def kick(t, level):
        flips = sum(1 for threshold in thresholds if level < threshold)
        return 1.8 if flips % 2 else 0.0

    kick_dead(tmp_path, constant(0.2))
    kick_fire(tmp_path, falling_sweep(), kick)
    result = run_cli("vbg_kick", "kick", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"crosses half the supply {count} times" in result.stderr


def test_kick_rising_with_vbe_fails(tmp_path):
    rising = logistic_kick(0.3)
    kick_dead(tmp_path, constant(0.2))
    kick_fire(tmp_path, falling_sweep(), static(lambda level: 1.8 - rising(level)))
    with pytest.raises(measure.MeasureError, match="does not fire as VEB falls"):
        measure.measure_vbg_kick(tmp_path, "kick")


@pytest.mark.parametrize("ve1, message", [
    (lambda t: 0.35 + 0.3 * math.cos(t), "turns back during the sweep"),
    (constant(0.35), "stays at 0.35 V"),
])
def test_kick_sweep_must_move_one_way(tmp_path, ve1, message):
    kick_dead(tmp_path, constant(0.2))
    kick_fire(tmp_path, ve1, static(logistic_kick(0.3)))
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_vbg_kick(tmp_path, "kick")


@pytest.mark.parametrize("events, message", [
    ({"t_sweep_end": 50.0}, "t_sweep_end at 5e\\+07 us lies outside the run"),
    ({"t_sweep_start": 12.0, "t_sweep_end": 2.0}, "must come before t_sweep_end"),
])
def test_kick_sweep_events_outside_run_or_out_of_order_fail(tmp_path, events, message):
    kick_dead(tmp_path, constant(0.2))
    kick_fire(tmp_path, falling_sweep(), static(logistic_kick(0.3)), **events)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_vbg_kick(tmp_path, "kick")


@pytest.mark.parametrize("dead, fire, expected", [
    (0.0, UA, ["veb_dead_v = nan", "veb_fire_v = 0.3", "kick_margin_mv = nan"]),
    (UA, 0.0, ["veb_dead_v = 0.2", "veb_fire_v = nan", "kick_margin_mv = nan"]),
])
def test_kick_without_running_reference_prints_nan(tmp_path, dead, fire, expected):
    kick_dead(tmp_path, constant(0.2), current=dead)
    kick_fire(tmp_path, falling_sweep(), static(logistic_kick(0.3)), current=fire)
    result = run_cli("vbg_kick", "kick", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == expected
    assert "figure not measured" in result.stderr


@pytest.mark.parametrize("name", ["kick_dead.txt", "kick_fire.txt", "kick.event"])
def test_kick_missing_file_fails(tmp_path, name):
    kick_case(tmp_path, 0.2, 0.3)
    (tmp_path / name).unlink()
    result = run_cli("vbg_kick", "kick", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("name, old, new, message", [
    ("kick_fire.txt", "e-01", "e-0l", "not a number"),
    ("kick_dead.txt", " 2.0000000000e-01", " nan", "not a finite number"),
    ("kick_fire.txt", " kick ", " kock ", "missing column kick"),
    ("kick.event", "t_sweep_end", "t_sweep_stop", "missing t_sweep_end"),
])
def test_kick_garbled_file_fails(tmp_path, name, old, new, message):
    kick_case(tmp_path, 0.2, 0.3)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    result = run_cli("vbg_kick", "kick", folder=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr
    assert message in result.stderr
