"""Model bench: characterise each block alone, run the model on the PWD release and the fast VDD ramp,
and compare both with the macro."""

import argparse
import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (LIVE_MAX, LIVE_MIN, OUTPUTS, MeasureError, format_line,  # noqa: E402
                     interpolate, measure_startup, note, reach_instant, read_pairs, read_waveform,
                     window_mean)
from product_decks import DeckError, source_label, transform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "sitter_bias.sv"
HARNESS = ("sitter_bias_event", ROOT / "model" / "events.sv")
EVENTS = ("pwd", "ramp")
RAMP_DECK = ROOT / "benches" / "ramp_fast.sp"
TOP = ROOT / "cells" / "sitter_bias.spice"
BLOCKS = ("bias_core", "bias_startup", "bias_filter", "bias_outputs")
BANDGAP = "bias_bandgap"
PRODUCT = "sitter_bias"
PRODUCTS = (PRODUCT, "sitter_bias_vbg")

FINAL_SPAN = 10e-6
LOOP_FRACTION = 0.9
NBIAS_ALIVE = 0.2
TAIL = (0.003, 0.3)
SLEW_RANGE = (0.5, 0.7)
STEP_SETTLE = 5e-6
FIT_RANGE = (0.2, 1.5)
SWEEP = (30e-6, 120e-6)
SETTLED_END = 140e-6
LOW_END = 170e-6
HIGH_END = 200e-6
FILTER_STOP = 150e-6
FILTER_RUNS = 3
FILTER_SETTLE = 20
MACRO_STOP = 190e-6
RAMP_STOP = 175e-6
LOG_FAILURE = re.compile(r"error|abort|not converge|singular|timestep too small", re.IGNORECASE)


# Decks

def top_netlist(folder, product=PRODUCT):
    """The product's top without the blocks, which come from the sign-off's netlist."""
    top = TOP.parent / f"{product}.spice"
    lines = []
    for line in top.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = Path(words[1]).stem
            if name in BLOCKS or name == BANDGAP:
                continue
            if name in PRODUCTS:
                line = f".include {top_netlist(folder, name).name}"
            else:
                line = f".include {(top.parent / words[1]).resolve()}"
        lines.append(line)
    path = folder / ("top.spice" if product == PRODUCT else f"top_{product}.spice")
    path.write_text("\n".join(lines) + "\n")
    return path


def includes_top(text):
    return any(line.split() == [".include", "cells/sitter_bias.spice"] for line in text.splitlines())


def compose(deck, folder, header, netlist, params=None, product=PRODUCT):
    """The deck with the corner's header and netlist after its title line, ready to run in folder.

    For another product, a deck of the macro is first rewritten as the product's benches are.
    """
    params = params or {}
    text = deck.read_text()
    if product != PRODUCT and includes_top(text):
        try:
            text = transform(text, source_label(deck))
        except DeckError as error:
            raise MeasureError(str(error)) from None
    title, *body = text.splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    top = Path("cells") / f"{product}.spice"
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]) == top:
            line = f".include {top_netlist(folder, product).name}"
        elif len(words) >= 2 and words[0].lower() == ".param":
            kept = [word for word in words[1:] if word.split("=")[0] not in params]
            if not kept:
                continue
            line = " ".join([words[0]] + kept)
        lines.append(line)
    path = folder / deck.name
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, folder, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if LOG_FAILURE.search(line):
            raise MeasureError(f"{log}:{number}: {line.strip()}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"{deck.name}: ngspice wrote no {', '.join(missing)}")


# Characterisation

def final_mean(wave, values):
    return window_mean(wave.scale, values, wave.end - FINAL_SPAN, wave.end)


def drive(wave, node):
    """Gate drive VDD - node of each sample."""
    return [supply - value for supply, value in zip(wave.columns["vdd"], wave.columns[node])]


def loop_parameters(release, ramp, low, high, events):
    """Loop delay, the replica's settled drive, resistance and slew, and the supply at which the loop runs."""
    event, step_at, step = events["t_event"], events["t_step"], events["i_step"]
    if step <= 0:
        raise MeasureError(f"{release.path}: current step {step:g} A into PBIAS, need a positive one")
    settled = release.window(step_at, "settled")
    stepped = release.final_window()
    if settled[0] < event or stepped[0] < step_at + STEP_SETTLE:
        raise MeasureError(f"{release.path}: the release, the current step and the end of the run are too close")

    final = release.mean("nbias", settled)
    if final < NBIAS_ALIVE:
        raise MeasureError(f"{release.path}: NBIAS settles at {final:g} V, the loop never reaches its operating point")
    instant = reach_instant(release.scale, release.columns["nbias"], LOOP_FRACTION * final, event)
    if instant is None:
        raise MeasureError(f"{release.path}: NBIAS never reaches {LOOP_FRACTION:.0%} of its final value")

    drives = drive(release, "pbias")
    vsg_final = window_mean(release.scale, drives, *settled)
    resistance = (vsg_final - window_mean(release.scale, drives, *stepped)) / step
    if resistance <= 0:
        raise MeasureError(f"{release.path}: the drive does not fall when current is pushed into PBIAS")

    final_ramp = final_mean(ramp, ramp.columns["nbias"])
    if final_ramp < NBIAS_ALIVE:
        raise MeasureError(f"{ramp.path}: NBIAS settles at {final_ramp:g} V, the loop never reaches its operating point")
    on = reach_instant(ramp.scale, ramp.columns["nbias"], LOOP_FRACTION * final_ramp, ramp.scale[0])
    if on is None:
        raise MeasureError(f"{ramp.path}: NBIAS never reaches {LOOP_FRACTION:.0%} of its final value")

    supplies = [final_mean(wave, wave.columns["vdd"]) for wave in (low, high)]
    line_drives = [final_mean(wave, drive(wave, "pbias")) for wave in (low, high)]
    if supplies[1] - supplies[0] < 0.1:
        raise MeasureError(f"{low.path}, {high.path}: supplies {supplies[0]:g} and {supplies[1]:g} V are too close")

    return {
        "LOOP_DELAY": instant - event,
        "VDD_ON": interpolate(ramp.scale, ramp.columns["vdd"], on),
        "VSG_FINAL": vsg_final,
        "VSG_LINE": (line_drives[1] - line_drives[0]) / (supplies[1] - supplies[0]),
        "R_REPLICA": resistance,
        "SLEW": slew_rate(release.scale, drives, event, vsg_final),
    }


def slew_rate(times, drives, start, final):
    """Rise of the drive while the replica's whole current charges the capacitance.

    The line is fitted between 50 and 70% of the settled drive, after the kick's surge at the
    release and before the replica diode turns on.
    """
    low, high = (fraction * final for fraction in SLEW_RANGE)
    first = bisect.bisect_left(times, start)
    points = []
    for t, v in zip(times[first:], drives[first:]):
        if v >= high:
            break
        if v >= low:
            points.append((t, v))
    if len(points) < 10:
        raise MeasureError(f"only {len(points)} samples of the drive between {low:g} and {high:g} V, need 10")
    slope = fit_line(points)[0]
    if slope <= 0:
        raise MeasureError("the drive does not rise while the replica charges the capacitance")
    return slope


def time_constant(times, drives, start):
    """Time constant of the drive's approach to its final value from start on, and the step."""
    final = window_mean(times, drives, times[-1] - FINAL_SPAN, times[-1])
    initial = interpolate(times, drives, start)
    step = final - initial
    if step <= 0:
        raise MeasureError(f"drive falls from {initial:g} to {final:g} V, no step to fit")

    points = [(t, math.log((final - v) / step)) for t, v in zip(times, drives)
              if t > start and TAIL[0] < (final - v) / step < TAIL[1]]
    if len(points) < 10:
        raise MeasureError(f"only {len(points)} samples in the filter's tail, need 10")
    slope = fit_line(points)[0]
    if slope >= 0:
        raise MeasureError("the filter's tail does not decay")
    return {"TAU": -1.0 / slope, "STEP": step}


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    if sxx == 0:
        raise MeasureError("no spread in x, no line to fit")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sxx
    return slope, mean_y - slope * mean_x


def ekv(drive_v, ispec, vt, slope):
    knee = math.log1p(math.exp((drive_v - vt) / (2 * slope)))
    return ispec * knee * knee


def fit_characteristic(drives, currents):
    """EKV fit (specific current, knee, slope) of current against drive, least squares in log."""
    points = [(v, math.log(i)) for v, i in zip(drives, currents) if i > 0]
    if len(points) < 10:
        raise MeasureError(f"only {len(points)} positive samples of the characteristic, need 10")

    def shape(vt, slope):
        return [2 * math.log(math.log1p(math.exp((v - vt) / (2 * slope)))) for v, _ in points]

    def cost(vt, slope):
        if not 0.005 < slope < 0.5:
            return math.inf
        try:
            logs = shape(vt, slope)
        except (OverflowError, ValueError):
            return math.inf
        offset = sum(y - s for (_, y), s in zip(points, logs)) / len(points)
        return sum((y - s - offset) ** 2 for (_, y), s in zip(points, logs))

    vt, slope = nelder_mead(cost, (max(v for v, _ in points), 0.04), (0.1, 0.01))
    logs = shape(vt, slope)
    offset = sum(y - s for (_, y), s in zip(points, logs)) / len(points)
    worst = max(abs(y - s - offset) for (_, y), s in zip(points, logs))
    return {"ISPEC": math.exp(offset), "VT": vt, "SLOPE": slope, "FIT_ERROR": math.expm1(worst)}


def nelder_mead(cost, start, scale, iterations=2000, tolerance=1e-14):
    simplex = [list(start), [start[0] + scale[0], start[1]], [start[0], start[1] + scale[1]]]
    values = [cost(*point) for point in simplex]
    for _ in range(iterations):
        order = sorted(range(3), key=values.__getitem__)
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        if values[2] - values[0] <= tolerance * (1 + abs(values[0])):
            break
        centre = [(simplex[0][k] + simplex[1][k]) / 2 for k in range(2)]

        def toward(factor):
            return [centre[k] + factor * (simplex[2][k] - centre[k]) for k in range(2)]

        reflected = toward(-1)
        value = cost(*reflected)
        if value < values[0]:
            expanded = toward(-2)
            expanded_value = cost(*expanded)
            simplex[2], values[2] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[1]:
            simplex[2], values[2] = reflected, value
        else:
            contracted = toward(0.5)
            contracted_value = cost(*contracted)
            if contracted_value < values[2]:
                simplex[2], values[2] = contracted, contracted_value
            else:
                for index in (1, 2):
                    simplex[index] = [(simplex[0][k] + simplex[index][k]) / 2 for k in range(2)]
                    values[index] = cost(*simplex[index])
    best = min(range(3), key=values.__getitem__)
    if not math.isfinite(values[best]):
        raise MeasureError("the characteristic fit found no finite point")
    return simplex[best]


def output_parameters(wave, vsg_final):
    """Characteristic and supply sensitivity of the sources and of the sinks."""
    settled = (SETTLED_END - FINAL_SPAN, SETTLED_END)
    low = (LOW_END - FINAL_SPAN, LOW_END)
    high = (HIGH_END - FINAL_SPAN, HIGH_END)
    if wave.end < HIGH_END:
        raise MeasureError(f"{wave.path}: run ends at {wave.end * 1e6:g} us, before {HIGH_END * 1e6:g} us")
    if abs(wave.mean("vsg", settled) - vsg_final) > 1e-3:
        raise MeasureError(f"{wave.path}: settled drive {wave.mean('vsg', settled):g} V, expected {vsg_final:g} V")

    first = bisect.bisect_left(wave.scale, SWEEP[0])
    last = bisect.bisect_right(wave.scale, SWEEP[1])
    supplies = (wave.mean("vdd", low), wave.mean("vdd", high))

    parameters = {}
    for kind, names in (("SRC", ("isrc0", "isrc1")), ("SNK", ("isnk0", "isnk1"))):
        currents = [sum(values) / len(values) for values in zip(*(wave.columns[name] for name in names))]
        nominal = window_mean(wave.scale, currents, *settled)
        if not LIVE_MIN <= nominal <= LIVE_MAX:
            raise MeasureError(f"{wave.path}: {kind.lower()} current {nominal * 1e6:g} uA at the settled drive is off its range")
        sweep = [(v, i) for v, i in zip(wave.columns["vsg"][first:last], currents[first:last])
                 if FIT_RANGE[0] * nominal <= i <= FIT_RANGE[1] * nominal]
        fit = fit_characteristic([v for v, _ in sweep], [i for _, i in sweep])
        line = ((window_mean(wave.scale, currents, *high) - window_mean(wave.scale, currents, *low))
                / nominal / (supplies[1] - supplies[0]))
        parameters.update({f"{kind}_{key}": value for key, value in fit.items()})
        parameters[f"{kind}_LINE"] = line
        parameters[f"{kind}_CURRENT"] = nominal
    return parameters


# Model

MODEL_PARAMETERS = ("VDD_NOMINAL", "VDD_ON", "LOOP_DELAY", "VSG_FINAL", "VSG_LINE", "SLEW", "TAU",
                    "SRC_ISPEC", "SRC_VT", "SRC_SLOPE", "SRC_LINE",
                    "SNK_ISPEC", "SNK_VT", "SNK_SLOPE", "SNK_LINE")


def run_model(folder, parameters, kind, timing, events, end):
    """Run the model in the harness of kind, writing model_KIND.txt and the event file of measure.py."""
    if kind not in EVENTS:
        raise MeasureError(f"the model's harness has no event {kind}")
    top, harness = HARNESS
    out = folder / f"model_{kind}.txt"
    out.unlink(missing_ok=True)
    settings = {name: parameters[name] for name in MODEL_PARAMETERS}
    settings.update(timing, VDD=parameters["VDD_NOMINAL"], T_END=end)
    overrides = [f"-P{top}.{name}={value:.9g}" for name, value in settings.items()]
    overrides += [f"-P{top}.RAMP={int(kind == 'ramp')}", f'-P{top}.OUT="{out.name}"']

    log = folder / f"model_{kind}.log"
    with open(log, "w") as stream:
        for command in (["iverilog", "-g2012", "-o", f"model_{kind}.vvp", *overrides, str(MODEL), str(harness)],
                        ["vvp", "-n", f"model_{kind}.vvp"]):
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log}")
    if not out.is_file():
        raise MeasureError(f"the model wrote no {out}")
    (folder / f"model_{kind}.event").write_text("".join(format_line(name, value) + "\n"
                                                        for name, value in events.items()))


def settle_figure(lines, where):
    values = [value for name, value in lines if name == "t_settle_us"]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise MeasureError(f"{where}: no start-up time")
    return values[0]


def startup_error(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"transistors' start-up time {transistors:g} us, no error to take")
    return abs(model - transistors) / transistors * 100


def run_length(shortest, tau):
    """Length of a start-up run, stretched to 25 time constants for a slow filter."""
    return max(shortest, 1.25 * FILTER_SETTLE * tau)


# Bench

PRINTED = (
    ("loop_delay_ns", "LOOP_DELAY", 1e9), ("vdd_on_v", "VDD_ON", 1),
    ("vsg_final_v", "VSG_FINAL", 1), ("vsg_line_mv_per_v", "VSG_LINE", 1e3),
    ("r_replica_kohm", "R_REPLICA", 1e-3), ("slew_v_per_us", "SLEW", 1e-6),
    ("tau_us", "TAU", 1e6), ("filter_step_v", "STEP", 1),
    ("src_ua", "SRC_CURRENT", 1e6), ("src_ispec_ua", "SRC_ISPEC", 1e6), ("src_vt_v", "SRC_VT", 1),
    ("src_slope_mv", "SRC_SLOPE", 1e3), ("src_fit_pct", "SRC_FIT_ERROR", 100),
    ("src_line_pct_per_v", "SRC_LINE", 100),
    ("snk_ua", "SNK_CURRENT", 1e6), ("snk_ispec_ua", "SNK_ISPEC", 1e6), ("snk_vt_v", "SNK_VT", 1),
    ("snk_slope_mv", "SNK_SLOPE", 1e3), ("snk_fit_pct", "SNK_FIT_ERROR", 100),
    ("snk_line_pct_per_v", "SNK_LINE", 100),
)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set; the sign-off runs this bench")
    return value


class Corner:
    """The sign-off's corner: run folder, model header and block netlist, and the product simulated."""

    def __init__(self, folder, header, netlist, product=PRODUCT):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.product = product

    def simulate(self, deck, outputs, params=None):
        composed = compose(deck, self.folder, self.header, self.netlist, params, self.product)
        simulate(composed, self.folder, outputs)


def characterise_loop(corner):
    cases = ("release", "ramp", "low", "high")
    corner.simulate(DECKS / "loop.sp", [f"loop_{case}.txt" for case in cases] + ["loop_release.event"])
    waves = [read_waveform(corner.folder / f"loop_{case}.txt", "time", ("vdd", "pbias", "nbias"))
             for case in cases]
    events = read_pairs(corner.folder / "loop_release.event", ("t_event", "t_step", "i_step"))
    return loop_parameters(*waves, events)


def characterise_filter(corner, vsg_final, resistance):
    """Time constant behind the replica's resistance, the run lengthened until its tail has 20 of them."""
    stop = FILTER_STOP
    for _ in range(FILTER_RUNS):
        corner.simulate(DECKS / "filter.sp", ("filter.txt", "filter.event"),
                        {"tstop": stop, "vsg_final": vsg_final, "r_replica": resistance})
        wave = read_waveform(corner.folder / "filter.txt", "time", ("vdd", "pbias_f"))
        start = read_pairs(corner.folder / "filter.event", ("t_event",))["t_event"]
        parameters = time_constant(wave.scale, drive(wave, "pbias_f"), start)
        if wave.end >= start + FILTER_SETTLE * parameters["TAU"]:
            return parameters
        stop = start + 1.25 * FILTER_SETTLE * parameters["TAU"]
    raise MeasureError(f"the filter is still settling after {FILTER_RUNS} runs, the last to {wave.end * 1e6:g} us")


def characterise_outputs(corner, vsg_final):
    corner.simulate(DECKS / "outputs.sp", ("outputs.txt",), {"vsg_final": vsg_final})
    wave = read_waveform(corner.folder / "outputs.txt", "time", ("vdd", "vsg", "isrc0", "isrc1", "isnk0", "isnk1"))
    return output_parameters(wave, vsg_final)


def compare_release(corner, parameters):
    """Start-up times of the model and of the macro on the PWD release of the start-up bench."""
    corner.simulate(DECKS / "macro.sp", ("macro_pwd.txt", "macro_pwd.event"),
                    {"tstop": run_length(MACRO_STOP, parameters["TAU"])})
    events = read_pairs(corner.folder / "macro_pwd.event", ("t_event", "t_fall"))
    macro = read_waveform(corner.folder / "macro_pwd.txt", "time", OUTPUTS)
    run_model(corner.folder, parameters, "pwd", {"T_EVENT": events["t_event"], "T_FALL": events["t_fall"]},
              {"t_event": events["t_event"]}, macro.end)

    transistors = settle_figure(measure_startup(corner.folder, "macro_pwd"), "macro_pwd")
    model = settle_figure(measure_startup(corner.folder, "model_pwd"), "model_pwd")
    return model, transistors


def compare_ramp(corner, parameters):
    """Start-up times of the model and of the macro on the fast ramp bench's own deck."""
    corner.simulate(RAMP_DECK, ("ramp.txt", "ramp.event"), {"tstop": run_length(RAMP_STOP, parameters["TAU"])})
    events = read_pairs(corner.folder / "ramp.event", ("t_event", "t_ramp_start", "t_ramp_end"))
    macro = read_waveform(corner.folder / "ramp.txt", "time", OUTPUTS)
    run_model(corner.folder, parameters, "ramp",
              {"T_RAMP_START": events["t_ramp_start"], "T_RAMP_END": events["t_ramp_end"]},
              {"t_event": events["t_event"], "t_ramp_end": events["t_ramp_end"]}, macro.end)

    transistors = settle_figure(measure_startup(corner.folder, "ramp"), "ramp")
    model = settle_figure(measure_startup(corner.folder, "model_ramp"), "model_ramp")
    return model, transistors


def run(corner, vdd):
    parameters = {"VDD_NOMINAL": vdd}
    parameters.update(characterise_loop(corner))
    parameters.update(characterise_filter(corner, parameters["VSG_FINAL"], parameters["R_REPLICA"]))
    parameters.update(characterise_outputs(corner, parameters["VSG_FINAL"]))
    (corner.folder / "model_params.txt").write_text(
        "".join(format_line(name, parameters[name]) + "\n" for name in MODEL_PARAMETERS))

    lines = [(name, parameters[key] * scale) for name, key, scale in PRINTED]
    model, transistors = compare_release(corner, parameters)
    lines += [("t_model_us", model), ("t_macro_us", transistors),
              ("startup_err_pct", startup_error(model, transistors))]
    model, transistors = compare_ramp(corner, parameters)
    lines += [("t_model_ramp_us", model), ("t_macro_ramp_us", transistors),
              ("ramp_err_pct", startup_error(model, transistors))]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks and compare the model's start-up with the macro's.")
    parser.add_argument("--top", choices=PRODUCTS, default=PRODUCT,
                        help="the macro whose start-up the model is compared with")
    args = parser.parse_args(argv)
    try:
        corner = Corner(Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"),
                        environment("SIGNOFF_NETLIST"), args.top)
        lines = run(corner, float(environment("SIGNOFF_VDD")))
    except (MeasureError, ValueError) as error:
        note(str(error))
        return 1
    for name, value in lines:
        print(format_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
