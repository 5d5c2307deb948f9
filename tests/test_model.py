"""The model's self-checking testbench in Icarus, and known-answer checks of benches/model.py."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from measure import MeasureError, Waveform  # noqa: E402

US = 1e-6
NS = 1e-9
UA = 1e-6
SOURCES = [ROOT / "model" / "sitter_bias.sv", ROOT / "model" / "sitter_bias_tb.sv"]


def grid(start, end, step):
    return [start + index * step for index in range(round((end - start) / step) + 1)]


# Model testbench

def run_testbench(folder, sources):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "tb.vvp"), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True, timeout=600)


def test_model_testbench_passes(tmp_path):
    result = run_testbench(tmp_path, SOURCES)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS sitter_bias model" in result.stdout
    assert "FAIL" not in result.stdout


@pytest.mark.parametrize("bug", ["no_loop_delay.patch", "line_sign.patch", "sinks_stay_on.patch"])
def test_model_testbench_catches_planted_bug(tmp_path, bug):
    shutil.copytree(ROOT / "model", tmp_path / "model")
    patch = subprocess.run(["patch", "-p1", "-i", str(CASES / bug)], cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result = run_testbench(tmp_path, [tmp_path / "model" / source.name for source in SOURCES])
    assert result.returncode != 0
    assert "FAIL" in result.stdout


# Filter and slew fits

def exponential(start, final, tau):
    return lambda t: 0.0 if t <= start else final * (1 - math.exp(-(t - start) / tau))


def slewed(start, final, tau, slew):
    corner = start + (final - slew * tau) / slew

    def drive(t):
        if t <= start:
            return 0.0
        if t <= corner:
            return slew * (t - start)
        return final - slew * tau * math.exp(-(t - corner) / tau)
    return drive


def surged(start, final, slew, surge=0.3, surge_time=0.2 * US, tau=0.5 * US):
    """The replica on the bare capacitance: the kick's surge, the slew, then the diode takes over."""
    turn = start + surge_time + (0.8 * final - surge) / slew

    def drive(t):
        if t <= start:
            return 0.0
        if t <= start + surge_time:
            return surge * (t - start) / surge_time
        if t <= turn:
            return surge + slew * (t - start - surge_time)
        return final - 0.2 * final * math.exp(-(t - turn) / tau)
    return drive


def test_time_constant_of_plain_exponential():
    times = grid(0, 200 * US, 50 * NS)
    signal = exponential(20 * US, 1.2, 6 * US)
    fit = bench.time_constant(times, [signal(t) for t in times], 20 * US)
    assert fit["TAU"] == pytest.approx(6 * US, rel=0.005)
    assert fit["STEP"] == pytest.approx(1.2, rel=1e-4)


def test_time_constant_of_slewed_approach_is_the_tail():
    times = grid(0, 200 * US, 50 * NS)
    signal = slewed(20 * US, 1.2, 6 * US, 0.1 / US)
    assert bench.time_constant(times, [signal(t) for t in times], 20 * US)["TAU"] == pytest.approx(6 * US, rel=0.005)


def test_time_constant_refuses_a_falling_drive():
    times = grid(0, 200 * US, 50 * NS)
    signal = exponential(20 * US, 1.2, 6 * US)
    with pytest.raises(MeasureError, match="no step"):
        bench.time_constant(times, [1.2 - signal(t) for t in times], 20 * US)


def test_time_constant_needs_a_tail():
    times = grid(0, 60 * US, 50 * NS)
    with pytest.raises(MeasureError, match="tail"):
        bench.time_constant(times, [1.0 if t > 20 * US else 0.0 for t in times], 10 * US)


@pytest.mark.parametrize("slew", [0.12 / US, 0.3 / US])
def test_slew_rate_skips_the_surge_and_the_diode(slew):
    times = grid(0, 40 * US, 20 * NS)
    signal = surged(20 * US, 1.2, slew)
    assert bench.slew_rate(times, [signal(t) for t in times], 20 * US, 1.2) == pytest.approx(slew, rel=0.01)


def test_slew_rate_refuses_a_falling_drive():
    times = grid(0, 40 * US, 20 * NS)
    signal = surged(20 * US, 1.2, 0.2 / US)
    with pytest.raises(MeasureError, match="samples"):
        bench.slew_rate(times, [-signal(t) for t in times], 20 * US, 1.2)


def test_slew_rate_needs_samples_in_its_span():
    times = grid(0, 40 * US, 20 * NS)
    with pytest.raises(MeasureError, match="need 10"):
        bench.slew_rate(times, [1.2 if t > 20 * US else 0.0 for t in times], 20 * US, 1.2)


# Output characteristic

def test_characteristic_fit_recovers_ekv():
    drives = grid(0.9, 1.3, 2e-3)
    currents = [bench.ekv(v, 0.15 * UA, 1.0, 0.04) for v in drives]
    fit = bench.fit_characteristic(drives, currents)
    assert fit["SLOPE"] == pytest.approx(0.04, rel=1e-3)
    assert fit["VT"] == pytest.approx(1.0, abs=1e-3)
    assert fit["ISPEC"] == pytest.approx(0.15 * UA, rel=1e-2)
    assert fit["FIT_ERROR"] < 1e-4


def test_characteristic_fit_reports_a_poor_fit():
    drives = grid(0.9, 1.3, 2e-3)
    currents = [bench.ekv(v, 0.15 * UA, 1.0, 0.04) * (1.1 if index % 2 else 1.0)
                for index, v in enumerate(drives)]
    assert bench.fit_characteristic(drives, currents)["FIT_ERROR"] > 0.04


def test_characteristic_fit_needs_points():
    with pytest.raises(MeasureError, match="need 10"):
        bench.fit_characteristic([1.0, 1.1], [1e-6, 2e-6])


@pytest.mark.parametrize("lines", [(0.01, 0.03), (0.03, -0.01)])
def test_output_parameters_known_currents_and_lines(lines):
    source, sink = 1.0 * UA / math.log(2) ** 2, 1.5 * UA / math.log(2) ** 2
    times = grid(0, 200 * US, 100 * NS)
    columns = {"time": times, "vdd": [], "vsg": []}
    columns.update({name: [] for name in bench.OUTPUTS})
    for t in times:
        if t < bench.SWEEP[0]:
            drive = 0.0
        elif t < bench.SWEEP[1]:
            drive = 1.1 * (t - bench.SWEEP[0]) / (bench.SWEEP[1] - bench.SWEEP[0])
        else:
            drive = 1.0
        supply = 1.8 if t < 140 * US else 1.62 if t < 170 * US else 1.98
        columns["vdd"].append(supply)
        columns["vsg"].append(drive)
        for name, ispec, line in zip(bench.OUTPUTS, [source, source, sink, sink], [lines[0], lines[0], lines[1], lines[1]]):
            columns[name].append(bench.ekv(drive, ispec, 1.0, 0.04) * (1 + line * (supply - 1.8)))
    wave = Waveform(Path("outputs.txt"), times, columns)

    parameters = bench.output_parameters(wave, 1.0)
    assert parameters["SRC_CURRENT"] == pytest.approx(1.0 * UA, rel=1e-4)
    assert parameters["SNK_CURRENT"] == pytest.approx(1.5 * UA, rel=1e-4)
    assert parameters["SRC_LINE"] == pytest.approx(lines[0], rel=0.01)
    assert parameters["SNK_LINE"] == pytest.approx(lines[1], rel=0.01)
    assert parameters["SRC_SLOPE"] == pytest.approx(0.04, rel=0.01)


def test_output_parameters_refuse_a_drive_off_its_value():
    times = grid(0, 200 * US, 100 * NS)
    columns = {"time": times, "vdd": [1.8] * len(times), "vsg": [1.1] * len(times)}
    columns.update({name: [1 * UA] * len(times) for name in bench.OUTPUTS})
    with pytest.raises(MeasureError, match="settled drive"):
        bench.output_parameters(Waveform(Path("outputs.txt"), times, columns), 1.0)


# Loop

def loop_wave(event, delay, supply, drive, nbias=0.57, ramp=None, end=80 * US, drop=0.0, step_at=60 * US,
              slew=0.2 / US):
    times = grid(0, end, 20 * NS)
    columns = {"time": times, "vdd": [], "pbias": [], "nbias": []}
    for t in times:
        level = supply if ramp is None else min(supply, supply * t / ramp)
        alive = t >= event + delay if ramp is None else level >= 0.9
        value = min(drive, slew * (t - event - delay)) if ramp is None else drive
        value -= drop if t >= step_at + 1 * US else 0.0
        columns["vdd"].append(level)
        columns["pbias"].append(level - value if alive else level)
        columns["nbias"].append(nbias if alive else 0.0)
    return Waveform(Path("loop.txt"), times, columns)


STEP_EVENTS = {"t_event": 20 * US, "t_step": 60 * US, "i_step": 0.2 * UA}


def known_loop(drop=0.011, low_drive=1.19, high_drive=1.21):
    release = loop_wave(20 * US, 50 * NS, 1.8, 1.2, drop=drop)
    ramp = loop_wave(0.0, 0.0, 1.8, 1.2, ramp=100 * US, end=130 * US)
    low = loop_wave(20 * US, 50 * NS, 1.62, low_drive, end=60 * US)
    high = loop_wave(20 * US, 50 * NS, 1.98, high_drive, end=60 * US)
    return release, ramp, low, high


def test_loop_parameters_known_answers():
    parameters = bench.loop_parameters(*known_loop(), STEP_EVENTS)
    assert parameters["LOOP_DELAY"] == pytest.approx(50 * NS, abs=21 * NS)
    assert parameters["VSG_FINAL"] == pytest.approx(1.2)
    assert parameters["VSG_LINE"] == pytest.approx(0.02 / 0.36)
    assert parameters["VDD_ON"] == pytest.approx(0.9, abs=0.01)
    assert parameters["R_REPLICA"] == pytest.approx(0.011 / (0.2 * UA), rel=1e-3)
    assert parameters["SLEW"] == pytest.approx(0.2 / US, rel=1e-3)


def test_loop_parameters_keep_the_sign_of_the_supply_slope():
    parameters = bench.loop_parameters(*known_loop(low_drive=1.21, high_drive=1.19), STEP_EVENTS)
    assert parameters["VSG_LINE"] == pytest.approx(-0.02 / 0.36)


def test_loop_parameters_refuse_a_drive_that_rises_with_the_step():
    with pytest.raises(MeasureError, match="does not fall"):
        bench.loop_parameters(*known_loop(drop=-0.011), STEP_EVENTS)


@pytest.mark.parametrize("events", [dict(STEP_EVENTS, i_step=0.0), dict(STEP_EVENTS, i_step=-0.2 * UA),
                                    dict(STEP_EVENTS, t_step=75 * US), dict(STEP_EVENTS, t_step=25 * US)])
def test_loop_parameters_refuse_a_step_they_cannot_read(events):
    with pytest.raises(MeasureError):
        bench.loop_parameters(*known_loop(), events)


def test_loop_parameters_refuse_a_dead_loop():
    release, ramp, low, high = known_loop()
    dead = loop_wave(100 * US, 0.0, 1.8, 1.2)
    with pytest.raises(MeasureError, match="never reaches its operating point"):
        bench.loop_parameters(dead, ramp, low, high, STEP_EVENTS)


def test_loop_parameters_need_two_supplies():
    release, ramp, low, high = known_loop()
    with pytest.raises(MeasureError, match="too close"):
        bench.loop_parameters(release, ramp, low, low, STEP_EVENTS)


# Comparison

@pytest.mark.parametrize("model, transistors, error", [(44.0, 40.0, 10.0), (40.0, 44.0, 100 * 4 / 44)])
def test_startup_error_both_orders(model, transistors, error):
    assert bench.startup_error(model, transistors) == pytest.approx(error)


def test_startup_error_needs_a_start_up_time():
    with pytest.raises(MeasureError):
        bench.startup_error(10.0, 0.0)


KNEE_MODEL = {
    "VDD_NOMINAL": 1.8, "VDD_ON": 1.2, "LOOP_DELAY": 100 * NS, "VSG_FINAL": 1.0, "VSG_LINE": 0.0,
    "SLEW": 1e12, "TAU": 5 * US,
    "SRC_ISPEC": 1 * UA / math.log(2) ** 2, "SRC_VT": 1.0, "SRC_SLOPE": 0.04, "SRC_LINE": 0.0,
    "SNK_ISPEC": 1 * UA / math.log(2) ** 2, "SNK_VT": 1.0, "SNK_SLOPE": 0.04, "SNK_LINE": 0.0,
}


def knee_settling():
    """Pure exponential of the drive: time from the loop's start until the current is within 1%."""
    final = bench.ekv(1.0, KNEE_MODEL["SRC_ISPEC"], 1.0, 0.04)
    low, high = 0.9, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if bench.ekv(middle, KNEE_MODEL["SRC_ISPEC"], 1.0, 0.04) < 0.99 * final else (low, middle)
    return KNEE_MODEL["TAU"] * math.log(1.0 / (1.0 - low))


def test_model_run_settles_when_the_equations_say(tmp_path):
    bench.run_model(tmp_path, KNEE_MODEL, "pwd", {"T_EVENT": 20 * US, "T_FALL": 10 * NS}, {"t_event": 20 * US},
                    190 * US)
    expected = knee_settling() + 100 * NS + 5 * NS

    lines = bench.measure_startup(tmp_path, "model_pwd")
    assert bench.settle_figure(lines, "model") == pytest.approx(expected / US, abs=0.02)
    assert [value for name, value in lines if name == "iout_ua"] == [pytest.approx(1.0, rel=1e-4)] * 4


def test_model_on_a_ramp_starts_when_vdd_passes_its_start_level(tmp_path):
    """The loop starts at 1.2 V of a 1.8 V ramp from 2 to 12 us; the event is the 1.62 V crossing at 11 us."""
    bench.run_model(tmp_path, KNEE_MODEL, "ramp", {"T_RAMP_START": 2 * US, "T_RAMP_END": 12 * US},
                    {"t_event": 11 * US, "t_ramp_end": 12 * US}, 175 * US)
    expected = 2 * US + 10 * US * 1.2 / 1.8 + 100 * NS + knee_settling() - 11 * US

    lines = bench.measure_startup(tmp_path, "model_ramp")
    assert bench.settle_figure(lines, "model") == pytest.approx(expected / US, abs=0.02)
    assert [value for name, value in lines if name == "iout_ua"] == [pytest.approx(1.0, rel=1e-4)] * 4


def test_model_ramp_refuses_a_ramp_that_ends_before_it_starts(tmp_path):
    with pytest.raises(MeasureError, match="vvp"):
        bench.run_model(tmp_path, KNEE_MODEL, "ramp", {"T_RAMP_START": 12 * US, "T_RAMP_END": 2 * US},
                        {"t_event": 11 * US, "t_ramp_end": 12 * US}, 175 * US)


class RampCorner:
    """Stands in for the sign-off's corner: writes a macro that starts 15 us into the ramp bench."""

    def __init__(self, folder, event_file):
        self.folder = folder
        self.event_file = event_file
        self.params = None

    def simulate(self, deck, outputs, params=None):
        assert deck == bench.RAMP_DECK
        self.params = params
        times = grid(0, 175 * US, 50 * NS)
        current = exponential(15 * US, 1 * UA, 4 * US)
        rows = ["time isrc0 isrc1 isnk0 isnk1"]
        rows += [f"{t:.9e}" + f" {current(t):.9e}" * 4 for t in times]
        (self.folder / "ramp.txt").write_text("\n".join(rows) + "\n")
        shutil.copy(self.event_file, self.folder / "ramp.event")


def test_compare_ramp_known_answers(tmp_path):
    corner = RampCorner(tmp_path, CASES / "ramp.event")
    model, transistors = bench.compare_ramp(corner, KNEE_MODEL)
    assert corner.params == {"tstop": bench.RAMP_STOP}
    assert transistors == pytest.approx((15 * US + 4 * US * math.log(100) - 11 * US) / US, abs=0.06)
    assert model == pytest.approx((2 * US + 10 * US * 1.2 / 1.8 + 100 * NS + knee_settling() - 11 * US) / US, abs=0.02)


@pytest.mark.parametrize("case", ["ramp_without_start.event", "ramp_garbled.event"])
def test_compare_ramp_refuses_a_ramp_event_it_cannot_read(tmp_path, case):
    with pytest.raises(MeasureError):
        bench.compare_ramp(RampCorner(tmp_path, CASES / case), KNEE_MODEL)


# Decks and runs

def test_compose_overrides_one_parameter_and_swaps_the_top(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("* title\n.include cells/sitter_bias.spice\n.param trel=20u tstop=190u\nvsup sup 0 1\n.end\n")
    (tmp_path / "run").mkdir()
    path = bench.compose(deck, tmp_path / "run", "/models/header.spice", "/cells/netlist.spice", {"tstop": 400e-6})
    lines = path.read_text().splitlines()
    assert lines[:4] == ["* title", ".include /models/header.spice", ".include /cells/netlist.spice",
                         ".param tstop=0.0004"]
    assert ".param trel=20u" in lines
    assert ".include top.spice" in lines

    top = (tmp_path / "run" / "top.spice").read_text()
    assert ".subckt sitter_bias " in top
    for block in bench.BLOCKS:
        assert f"{block}.spice" not in top
    assert f".include {ROOT / 'cells' / 'sitter_bias_wires.spice'}" in top


def compose_product(deck, folder):
    folder.mkdir()
    return bench.compose(deck, folder, "/models/header.spice", "/cells/netlist.spice", {"tstop": 400e-6},
                         "sitter_bias_vbg")


def test_compose_runs_the_second_product(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("* title\n.include cells/sitter_bias.spice\n.param tstop=190u\n"
                    "xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias\n.end\n")
    lines = compose_product(deck, tmp_path / "run").read_text().splitlines()
    assert lines[1:4] == [".include /models/header.spice", ".include /cells/netlist.spice", ".param tstop=0.0004"]
    assert lines[0].startswith("* title (generated from ")
    assert ".include top_sitter_bias_vbg.spice" in lines
    assert "xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg" in lines
    assert "cvbg_xdut vbg 0 10p" in lines

    top = (tmp_path / "run" / "top_sitter_bias_vbg.spice").read_text()
    assert ".subckt sitter_bias_vbg " in top
    assert ".include top.spice" in top.splitlines()
    assert "bias_bandgap.spice" not in top
    base = (tmp_path / "run" / "top.spice").read_text()
    assert ".subckt sitter_bias " in base
    for block in bench.BLOCKS:
        assert f"{block}.spice" not in top + base


@pytest.mark.parametrize("deck", [bench.DECKS / "macro.sp", bench.RAMP_DECK])
def test_compose_rewrites_both_macro_decks(tmp_path, deck):
    lines = compose_product(deck, tmp_path / "run").read_text().splitlines()
    assert "xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg" in lines
    assert ".include cells/sitter_bias.spice" not in lines


def test_compose_leaves_a_block_deck_to_the_second_product(tmp_path):
    deck = bench.DECKS / "loop.sp"
    lines = compose_product(deck, tmp_path / "run").read_text().splitlines()
    assert lines[0] == deck.read_text().splitlines()[0]
    assert not any("sitter_bias" in line for line in lines)


def test_compose_refuses_a_macro_deck_it_cannot_rewrite(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("* title\n.include cells/sitter_bias.spice\nvsup vdd 0 1.8\n.end\n")
    with pytest.raises(MeasureError, match="no instance"):
        compose_product(deck, tmp_path / "run")


def test_simulate_fails_when_a_file_is_not_written(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "quiet.sp"
    deck.write_text("* writes nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="wrote no quiet.txt"):
        bench.simulate(deck, tmp_path, ("quiet.txt",))


def test_simulate_fails_on_an_error_in_the_log(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "broken.sp"
    deck.write_text("* unknown model\nm1 a a 0 0 nosuchmodel\nv1 a 0 1\n.control\nop\n"
                    "wrdata broken.txt v(a)\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        bench.simulate(deck, tmp_path, ("broken.txt",))


@pytest.mark.parametrize("options", [[], ["--top", "sitter_bias_vbg"]])
def test_bench_outside_the_sign_off_fails(options):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/model.py", *options], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_bench_refuses_an_unknown_top():
    result = subprocess.run([sys.executable, "benches/model.py", "--top", "nokit"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert result.stdout == ""
