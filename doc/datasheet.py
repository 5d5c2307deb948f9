"""Curves and electrical characteristics of the sitter_bias datasheet, from signoff sim runs."""

import argparse
import csv
import io
import math
import subprocess
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (LIVE_MAX, LIVE_MIN, NOISE_FREQUENCY, OUTPUTS, MeasureError, loglog_at,  # noqa: E402
                     read_pairs, read_supply_rejection, read_waveform, supply_change_at)

CONFIG = "doc/datasheet.toml"
SIGNOFF_CONFIG = "signoff/sitter_bias.toml"
MACRO_CONFIG = "signoff/sitter_bias_macro.toml"
VALUES = ROOT / "build" / "signoff" / "sitter_bias" / "spec" / "values.csv"
RUNS = ROOT / "build" / "datasheet" / "runs"
DOCUMENT = ROOT / "doc" / "datasheet.md"
PICTURES = ROOT / "doc"

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
TEMPERATURE_CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
TEMPERATURES = (-40.0, -12.5, 15.0, 42.5, 70.0, 97.5, 125.0)
NOISE_CORNERS = ("tt", "ff_hot")
COMPLIANCE_CORNERS = ("tt", "ss_cold")
CYCLE_CORNERS = ("tt", "ss_cold", "ff_hot")
CYCLE_CASES = (("cycle_2u", 2), ("cycle_10u", 10), ("cycle_50u", 50))
CORES = 3

STARTUP_SPAN_US = (-5, 120)
SETTLE_SPAN = 10e-6
SETTLE_TOLERANCE = 1e-3
NOISE_BAND = (10e3, 1e6)
SUPPLY_BAND = (10.0, 10e6)
SUPPLY_MARKS = (1e3, 100e3, 10e6)
PERCENT_OF_1UA = 10.0
NOISE_LIMIT_PA = 2.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

SIZE = (6.4, 4.0)
TALL = (6.4, 6.4)
DPI = 100
STYLES = ("-", "--", ":")
LABELS = {name: name.upper() for name in OUTPUTS}

# The two outputs of a pair lie on one curve, so draw the first wide and pale under the second.
WIDE = {"linewidth": 3.2, "alpha": 0.45}
NARROW = {"linewidth": 1.2}
LOOKS = {"isrc0": WIDE, "isrc1": NARROW, "isnk0": WIDE, "isnk1": NARROW}
KIND_COLOURS = {"isrc0": "C0", "isrc1": "C0", "isnk0": "C3", "isnk1": "C3"}

# Netlists of the supply rejection curve
Netlist = namedtuple("Netlist", "config label words")
SUPPLY_NETLISTS = {
    "macro": Netlist(MACRO_CONFIG, "flat macro", "the whole macro extracted flat, with every coupling"),
    "blocks": Netlist(CONFIG, "blocks", "the extracted blocks joined by the wire loads between them"),
}

Characteristic = namedtuple("Characteristic", "label typical spread conditions nominal netlist",
                            defaults=("extracted",))

CHARACTERISTICS = (
    Characteristic("Output current", "iout_typical", "iout_corners", "each output", 1.0),
    Characteristic("Start-up time after the PWD release", "startup_pwd", "startup_pwd",
                   "every output within 1%", None),
    Characteristic("Start-up time after VDD crosses 1.62 V", "startup_ramp_fast", "startup_ramp_fast",
                   "10 us ramp", None),
    Characteristic("Start-up circuit current", "startup_current", "startup_current",
                   "2 ms after a release or a 10 us power-up", None),
    Characteristic("Output current noise", "noise", "noise", "at 100 kHz, each output", None),
    Characteristic("Line regulation", "line_regulation", "line_regulation",
                   "1.62 to 1.98 V, each output", None),
    Characteristic("Mismatch of the two sources", "match_sources", "match_sources",
                   "sigma of 30 samples, in % of their mean", None),
    Characteristic("Mismatch of the two sinks", "match_sinks", "match_sinks",
                   "sigma of 30 samples, in % of their mean", None),
    Characteristic("Supply current", "supply_current", "supply_current", "PWD low", None),
    Characteristic("Power-down supply current", "power_down_current", "power_down_current",
                   "PWD at VDD", None),
    Characteristic("Model start-up time against the transistors'", "model_startup", "model_startup",
                   "after the PWD release", None, "model against extracted"),
)


class DatasheetError(Exception):
    """A simulation failed, or its results are missing or unusable."""


def note(message):
    print(f"datasheet.py: {message}", file=sys.stderr)


# Simulation

def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def simulate(signoff, config, bench, corners, out, at=None, jobs=CORES):
    """Run one bench at these corners into its own folder, which signoff sim empties first."""
    command = [signoff, "sim", config, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(shown(out))]
    if at:
        command += ["--at", at]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    print(" ".join(command), flush=True)
    try:
        with log.open("w") as stream:
            status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise DatasheetError(f"cannot run {signoff}: {error.strerror or error}") from None
    if status != 0:
        raise DatasheetError(f"{' '.join(command)} exited with status {status}; see {shown(log)}")
    return out / "spec" / bench


def run_folder(folder):
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)}: run folder is missing")
    return folder


def corner_supplies(config=ROOT / CONFIG):
    with open(config, "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    return {corner["name"]: corner["vdd"] for corner in corners}


# Readers of the run folders

def after_event(wave, event, names):
    """Columns from the event on, time in us after it and currents in uA."""
    if not wave.scale[0] <= event < wave.end:
        raise DatasheetError(
            f"{wave.path}: t_event at {event * 1e6:g} us lies outside the run, "
            f"{wave.scale[0] * 1e6:g} to {wave.end * 1e6:g} us")
    rows = [index for index, time in enumerate(wave.scale) if time >= event]
    curves = {"time_us": [(wave.scale[index] - event) * 1e6 for index in rows]}
    curves.update({name: [wave.columns[name][index] * 1e6 for index in rows] for name in names})
    return curves


MODEL_PARAMETERS = (
    ("LOOP_DELAY", "Loop delay", "ns", 1e9),
    ("VDD_ON", "Supply at which the loop runs", "V", 1),
    ("VSG_FINAL", "Settled drive VDD - PBIAS_F", "V", 1),
    ("VSG_LINE", "Change of the drive with VDD", "mV/V", 1e3),
    ("SLEW", "Slew rate of the drive", "V/us", 1e-6),
    ("TAU", "Filter time constant", "us", 1e6),
    ("SRC_ISPEC", "Sources: specific current", "uA", 1e6),
    ("SRC_VT", "Sources: knee of the drive", "V", 1),
    ("SRC_SLOPE", "Sources: slope factor times thermal voltage", "mV", 1e3),
    ("SRC_LINE", "Sources: supply sensitivity", "%/V", 100),
    ("SNK_ISPEC", "Sinks: specific current", "uA", 1e6),
    ("SNK_VT", "Sinks: knee of the drive", "V", 1),
    ("SNK_SLOPE", "Sinks: slope factor times thermal voltage", "mV", 1e3),
    ("SNK_LINE", "Sinks: supply sensitivity", "%/V", 100),
)


def read_model_parameters(folder):
    return read_pairs(folder / "model_params.txt", [name for name, *_ in MODEL_PARAMETERS])


def model_table(parameters, source):
    corners = list(parameters)
    lines = [f"From {source}.", "",
             "| Parameter | Name | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for name, label, unit, scale in MODEL_PARAMETERS:
        values = " | ".join(f"{parameters[corner][name] * scale:.4g}" for corner in corners)
        lines.append(f"| {label} | {name} | {unit} | {values} |")
    return "\n".join(lines) + "\n"


def read_startup(folder):
    """Transistor and model currents of the model bench after the PWD release."""
    event = read_pairs(folder / "macro_pwd.event", ("t_event",))["t_event"]
    macro = read_waveform(folder / "macro_pwd.txt", "time", OUTPUTS + ("pbias_f",))
    model = read_waveform(folder / "model_pwd.txt", "time", OUTPUTS)
    return {"macro": after_event(macro, event, OUTPUTS), "model": after_event(model, event, OUTPUTS)}


def settled_currents(path):
    """Mean of each output over the last 10 us, which must match the 10 us before it."""
    wave = read_waveform(path, "time", OUTPUTS)
    final = wave.currents(wave.window(wave.end, "final", SETTLE_SPAN))
    before = wave.currents(wave.window(wave.end - SETTLE_SPAN, "preceding", SETTLE_SPAN))
    for name in OUTPUTS:
        if abs(final[name] - before[name]) > SETTLE_TOLERANCE * abs(final[name]):
            raise DatasheetError(
                f"{path}: {name} is not settled: {before[name] * 1e6:.5g} uA, then "
                f"{final[name] * 1e6:.5g} uA over the last 10 us")
    return final


def require_live(path, currents):
    for name in OUTPUTS:
        if not LIVE_MIN <= currents[name] <= LIVE_MAX:
            raise DatasheetError(
                f"{path}: {name} at {currents[name] * 1e6:.4g} uA in the operating point is outside "
                f"{LIVE_MIN * 1e6:g} to {LIVE_MAX * 1e6:g} uA, so the loop did not start")


def read_noise(folder):
    """Noise density of each output in pA/rtHz, with its value at 100 kHz."""
    path = folder / "noise.op"
    require_live(path, read_pairs(path, OUTPUTS))

    spectra = {}
    for name in OUTPUTS:
        wave = read_waveform(folder / f"noise_{name}.txt", "frequency", ("onoise_spectrum",))
        if not wave.scale[0] <= NOISE_BAND[0] * 1.001 or not wave.end >= NOISE_BAND[1] * 0.999:
            raise DatasheetError(
                f"{wave.path}: spectrum spans {wave.scale[0]:g} to {wave.end:g} Hz, "
                f"not {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
        density = wave.columns["onoise_spectrum"]
        spectra[name] = {
            "frequency": wave.scale,
            "density_pa": [value * 1e12 for value in density],
            "marked_pa": loglog_at(wave.path, wave.scale, density, NOISE_FREQUENCY) * 1e12,
        }
    return spectra


def read_supply_response(folder):
    """Each output's change per volt of VDD in nA/V over the sweep, and at the marked frequencies."""
    currents, wave = read_supply_rejection(folder, "supply_rejection")
    require_live(folder / "supply_rejection.op", currents)
    if not wave.scale[0] <= SUPPLY_BAND[0] * 1.001 or not wave.end >= SUPPLY_BAND[1] * 0.999:
        raise DatasheetError(
            f"{wave.path}: sweep spans {wave.scale[0]:g} to {wave.end:g} Hz, "
            f"not {SUPPLY_BAND[0]:g} to {SUPPLY_BAND[1]:g} Hz")

    outputs = {}
    for name in OUTPUTS:
        outputs[name] = {
            "na_per_v": [value * 1e9 for value in wave.columns[name]],
            "marked": {frequency: supply_change_at(wave, name, frequency) * 1e9 for frequency in SUPPLY_MARKS},
        }
    return {"frequency": wave.scale, "outputs": outputs}


def read_compliance(folder):
    """Each output's current in uA against its own pin voltage, from the start of its ramp."""
    start = read_pairs(folder / "compliance.event", ("t_ramp",))["t_ramp"]
    curves = {}
    for name in OUTPUTS:
        wave = read_waveform(folder / f"compliance_{name}.txt", "time", ("pin", name))
        rows = [index for index, time in enumerate(wave.scale) if time >= start]
        if len(rows) < 2:
            raise DatasheetError(f"{wave.path}: no ramp after t_ramp at {start * 1e6:g} us")
        curves[name] = {"pin_v": [wave.columns["pin"][index] for index in rows],
                        "current_ua": [wave.columns[name][index] * 1e6 for index in rows]}
    return curves


def read_power_cycle(folder):
    """Start-up time after each release that follows a short power-down, from the bench's post."""
    path = folder / "post.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error.strerror or error}") from None
    times = []
    for line in lines:
        name, _, value = line.partition("=")
        if name.strip() == "t_settle_us":
            try:
                times.append(float(value))
            except ValueError:
                raise DatasheetError(f"{path}: not a number: {line.strip()!r}") from None
    if len(times) != len(CYCLE_CASES):
        raise DatasheetError(f"{path}: {len(times)} start-up times, expected {len(CYCLE_CASES)}")
    if not all(math.isfinite(value) for value in times):
        raise DatasheetError(f"{path}: a start-up time is not measured: {times}")
    return dict(zip((case for case, _ in CYCLE_CASES), times))


def power_cycle_table(times, source):
    corners = list(times)
    lines = [f"From {source}.", "",
             "| Time in power-down | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for case, off in CYCLE_CASES:
        lines.append(f"| {off} us | " + " | ".join(f"{times[corner][case]:.1f} us" for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def frequency_words(frequency):
    if frequency >= 1e6:
        return f"{frequency / 1e6:g} MHz"
    return f"{frequency / 1e3:g} kHz"


def supply_rejection_table(responses, source):
    """Rows of each output at each marked frequency, one for each netlist, in the order of `responses`."""
    corners = list(next(iter(responses.values())))
    for netlist, response in responses.items():
        if list(response) != corners:
            raise DatasheetError(f"the {netlist} runs are at {', '.join(response)}, not {', '.join(corners)}")
    lines = [f"From {source}. Each figure is the change of the output current per volt of VDD, in nA/V "
             "(10 nA/V is 1 %/V of 1 uA).", "",
             "| Output | Frequency | Netlist | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for name in OUTPUTS:
        for frequency in SUPPLY_MARKS:
            for netlist, response in responses.items():
                values = " | ".join(f"{response[corner]['outputs'][name]['marked'][frequency]:.3g}"
                                    for corner in corners)
                lines.append(f"| {LABELS[name]} | {frequency_words(frequency)} | "
                             f"{SUPPLY_NETLISTS[netlist].label} | {values} |")
    return "\n".join(lines) + "\n"


# Generated parts of the datasheet

def fill(document, key, text):
    """Replace the generated part KEY of the document, between its two marker lines."""
    begin = f"<!-- {key}: generated by doc/datasheet.py -->"
    end = f"<!-- end {key} -->"
    try:
        content = document.read_text()
    except OSError as error:
        raise DatasheetError(f"{document}: cannot read: {error.strerror or error}") from None
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise DatasheetError(f"{document}: needs one '{begin}' line before one '{end}' line")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    document.write_text(f"{head}{begin}\n{text}{end}{tail}")
    print(f"filled {key} in {shown(document)}")


def source_of_tree():
    """The commit that the run was made on, and whether the tree differed from it."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot name the commit: {error}") from None
    return f"commit {commit}"


def compliance_range(curve, supply, tolerance=0.01):
    """Pin voltages over which the current stays within tolerance of its value at VDD/2."""
    pins, currents = curve["pin_v"], curve["current_ua"]
    if not pins[0] <= supply / 2 <= pins[-1]:
        raise DatasheetError(f"the pin sweep {pins[0]:g} to {pins[-1]:g} V misses VDD/2 = {supply / 2:g} V")
    middle = min(range(len(pins)), key=lambda index: abs(pins[index] - supply / 2))
    reference = currents[middle]
    low = high = middle
    while low > 0 and abs(currents[low - 1] - reference) <= tolerance * abs(reference):
        low -= 1
    while high < len(pins) - 1 and abs(currents[high + 1] - reference) <= tolerance * abs(reference):
        high += 1
    return pins[low], pins[high], reference


def compliance_table(curves, supplies, source):
    lines = [f"From {source}.", "",
             "| Output | Corner | Current at VDD/2 (uA) | Pin range within 1% (V) | Headroom to VDD or VSS (V) |",
             "|---|---|---|---|---|"]
    for name in OUTPUTS:
        for corner, outputs in curves.items():
            low, high, reference = compliance_range(outputs[name], supplies[corner])
            headroom = supplies[corner] - high if name.startswith("isrc") else low
            lines.append(f"| {LABELS[name]} | {corner} ({supplies[corner]:g} V) | {reference:.4g} | "
                         f"{low:.2f} to {high:.2f} | {headroom:.2f} |")
    return "\n".join(lines) + "\n"


# Characteristics table

def read_values(path):
    """Rows of a sign-off's spec/values.csv, as row name to a list of (where, value, unit)."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error.strerror or error}") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is {header}, expected {VALUES_HEADER}")

    values = {}
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, place, token, unit, _ = fields
        try:
            value = float(token)
        except ValueError:
            raise DatasheetError(f"{where}: not a number: {token!r}") from None
        values.setdefault(row, []).append((place, value, unit))
    return values


def corner_values(values, row):
    """Values of one row at the five corners, as (corner, value), and their common unit."""
    entries = values.get(row, [])
    pairs, units = [], set()
    for place, value, unit in entries:
        corner = place.split(",")[0].strip()
        if corner not in CORNERS:
            raise DatasheetError(f"row {row}: {place!r} is not at one of the corners {', '.join(CORNERS)}")
        if not math.isfinite(value):
            raise DatasheetError(f"row {row} at {place}: value is {value}")
        pairs.append((corner, value))
        units.add(unit)
    if len(units) > 1:
        raise DatasheetError(f"row {row}: several units, {', '.join(sorted(units))}")
    return pairs, units.pop() if units else None


def worst(candidates, nominal):
    """Largest value, or the one farthest from nominal where one is given."""
    if nominal is None:
        return max(candidates)
    return max(candidates, key=lambda value: abs(value - nominal))


def characteristic(values, item):
    """Min and max over the corners, typ at tt (the worst output there); None if not measured."""
    typical, typical_unit = corner_values(values, item.typical)
    spread, unit = corner_values(values, item.spread)
    if not typical and not spread:
        return None
    if not spread:
        raise DatasheetError(f"row {item.spread} has no value, though row {item.typical} has")
    if typical_unit is not None and typical_unit != unit:
        raise DatasheetError(f"rows {item.typical} and {item.spread} differ in unit")

    at_tt = [value for corner, value in typical if corner == "tt"]
    measured = [value for _, value in spread]
    return {
        "min": min(measured),
        "typ": worst(at_tt, item.nominal) if at_tt else None,
        "max": max(measured),
        "unit": unit,
        "corners": [corner for corner in CORNERS if corner in {corner for corner, _ in spread}],
    }


def number(value):
    return "-" if value is None else f"{value:.4g}"


def characteristics_table(values, source):
    lines = [
        f"From {source}. Min and max are over the corners listed, typ is at tt (1.8 V, 27 C); "
        "where tt gives one value for each output, typ is the worst of them.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Corners | Netlist |",
        "|---|---|---|---|---|---|---|---|",
    ]
    missing = []
    for item in CHARACTERISTICS:
        figures = characteristic(values, item)
        if figures is None:
            missing.append(item.spread)
            lines.append(f"| {item.label} | {item.conditions} | not measured | | | | | |")
            continue
        corners = "all five" if len(figures["corners"]) == len(CORNERS) else ", ".join(figures["corners"])
        lines.append(f"| {item.label} | {item.conditions} | {number(figures['min'])} | "
                     f"{number(figures['typ'])} | {number(figures['max'])} | {figures['unit']} | {corners} | "
                     f"{item.netlist} |")
    return "\n".join(lines) + "\n", missing


# Drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    from PIL import Image
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Quantize to 256 colours, which a line plot does not miss, to keep the committed file small.
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"wrote {shown(path)}")


def style_legend(entries):
    from matplotlib.lines import Line2D
    return [Line2D([], [], color="black", linestyle=style, label=label) for label, style in entries]


def plain_log_labels(axis):
    from matplotlib.ticker import EngFormatter, FormatStrFormatter
    axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))


def draw_startup(curves, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, name in zip(axes, ("isrc0", "isnk0")):
        for index, (corner, runs) in enumerate(curves.items()):
            colour = f"C{index}"
            axis.plot(runs["macro"]["time_us"], runs["macro"][name], color=colour, label=corner)
            axis.plot(runs["model"]["time_us"], runs["model"][name], color=colour, linestyle="--")
        axis.set_title(LABELS[name])
        axis.set_xlim(*STARTUP_SPAN_US)
        axis.set_xlabel("Time after the PWD release (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Output current (uA)")
    axes[0].legend(loc="lower right", fontsize="small")
    axes[1].legend(handles=style_legend([("transistors", "-"), ("model", "--")]),
                   loc="lower right", fontsize="small")
    figure.suptitle(f"Start-up after the PWD release, {', '.join(curves)}")
    save(plt, figure, path)


def draw_temperature(currents, supplies, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for index, (process, points) in enumerate(currents.items()):
        for name, look, marker, size in (("isrc0", WIDE, "o", 7), ("isnk0", NARROW, "s", 3)):
            axis.plot(TEMPERATURES, [point[name] * 1e6 for point in points], color=f"C{index}",
                      marker=marker, markersize=size, **look,
                      label=f"{LABELS[name]}, {process} {supplies[process]:g} V")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Output current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small", ncol=3)
    axis.set_title("Output current against temperature, "
                   + ", ".join(f"{process} {vdd:g} V" for process, vdd in supplies.items()))
    save(plt, figure, path)


def draw_noise(spectra, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for style, (corner, outputs) in zip(STYLES, spectra.items()):
        for name, spectrum in outputs.items():
            colour = KIND_COLOURS[name]
            axis.loglog(spectrum["frequency"], spectrum["density_pa"], color=colour, linestyle=style,
                        **LOOKS[name])
            axis.plot([NOISE_FREQUENCY], [spectrum["marked_pa"]], color=colour, marker="o", markersize=4)
    axis.axhline(NOISE_LIMIT_PA, color="black", linestyle="-.", linewidth=1)
    axis.axvline(NOISE_FREQUENCY, color="grey", linewidth=0.8)

    handles = [plt.Line2D([], [], color=KIND_COLOURS[name], label=LABELS[name], **LOOKS[name])
               for name in OUTPUTS]
    handles += style_legend([(corner, style) for style, corner in zip(STYLES, spectra)])
    handles += style_legend([(f"limit at 100 kHz, {NOISE_LIMIT_PA:g} pA/rtHz", "-.")])
    axis.legend(handles=handles, fontsize="small", ncol=2, loc="upper right")
    axis.set_xlim(*NOISE_BAND)
    plain_log_labels(axis)
    axis.set_xlabel("Frequency")
    axis.set_ylabel("Output current noise (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"Output current noise, {', '.join(spectra)}; dots at 100 kHz")
    save(plt, figure, path)


def draw_compliance(curves, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, names, title in zip(axes, (OUTPUTS[:2], OUTPUTS[2:]), ("Sources", "Sinks")):
        for index, (corner, outputs) in enumerate(curves.items()):
            for name in names:
                axis.plot(outputs[name]["pin_v"], outputs[name]["current_ua"], color=f"C{index}",
                          **LOOKS[name], label=f"{LABELS[name]}, {corner}")
        axis.set_title(title)
        axis.set_xlabel("Pin voltage (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="small", loc="lower center")
    axes[0].set_ylabel("Output current (uA)")
    figure.suptitle(f"Output current against pin voltage, {', '.join(curves)}")
    save(plt, figure, path)


def draw_supply_rejection(responses, path):
    """One row of panels for each netlist, sources on the left and sinks on the right, on shared axes."""
    from matplotlib.ticker import EngFormatter, FormatStrFormatter, NullFormatter
    plt = pyplot()
    figure, grid = plt.subplots(len(responses), 2, figsize=TALL, sharex=True, sharey=True, squeeze=False)
    for axes, (netlist, response) in zip(grid, responses.items()):
        for axis, names, title in zip(axes, (OUTPUTS[:2], OUTPUTS[2:]), ("sources", "sinks")):
            for index, (corner, curves) in enumerate(response.items()):
                for name in names:
                    axis.loglog(curves["frequency"], curves["outputs"][name]["na_per_v"], color=f"C{index}",
                                **LOOKS[name], label=corner if name in ("isrc1", "isnk1") else None)
            for frequency in SUPPLY_MARKS[:-1]:
                axis.axvline(frequency, color="grey", linewidth=0.8)
            axis.set_title(f"{SUPPLY_NETLISTS[netlist].label.capitalize()}, {title}", fontsize="medium")
            axis.set_xlim(*SUPPLY_BAND)
            axis.xaxis.set_major_formatter(EngFormatter())
            axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
            axis.yaxis.set_minor_formatter(NullFormatter())
            axis.grid(True, which="both", alpha=0.3)
        axes[0].set_ylabel("Output current change (nA/V)")

        percent = axes[1].secondary_yaxis("right", functions=(lambda value: value / PERCENT_OF_1UA,
                                                              lambda value: value * PERCENT_OF_1UA))
        percent.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        percent.yaxis.set_minor_formatter(NullFormatter())
        percent.set_ylabel("%/V of 1 uA")
    for axis in grid[-1]:
        axis.set_xlabel("Frequency (Hz)")
    grid[0][0].legend(fontsize="small", loc="upper left")
    corners = list(next(iter(responses.values())))
    figure.suptitle(f"Output current change per volt of VDD, {', '.join(corners)}\n"
                    f"{', '.join(LABELS[name] for name in OUTPUTS[::2])} wide, "
                    f"{', '.join(LABELS[name] for name in OUTPUTS[1::2])} narrow", fontsize="medium")
    save(plt, figure, path)


# Parts

def make_startup(args):
    if args.model_runs is not None:
        folders = {corner: run_folder(args.model_runs / corner) for corner in CORNERS}
    else:
        bench = simulate(args.signoff, SIGNOFF_CONFIG, "model", CORNERS, RUNS / "model", jobs=args.jobs)
        folders = {corner: run_folder(bench / corner) for corner in CORNERS}
    curves = {corner: read_startup(folder) for corner, folder in folders.items()}
    parameters = {corner: read_model_parameters(folder) for corner, folder in folders.items()}
    draw_startup(curves, args.pictures / "datasheet_startup.png")
    source = (f"the model bench, `signoff sim {SIGNOFF_CONFIG} model` at each corner on {args.tree}, "
              "extracted blocks")
    fill(args.document, "startup_run", f"Drawn from {source}, and from the model.\n")
    fill(args.document, "model_parameters", model_table(parameters, source))


def make_temperature(args):
    corners = list(TEMPERATURE_CORNERS.values())
    sweep = ",".join(str(temperature) for temperature in TEMPERATURES)
    bench = simulate(args.signoff, CONFIG, "temperature", corners, RUNS / "temperature", at=f"temp={sweep}",
                     jobs=args.jobs)
    currents = {}
    for process, corner in TEMPERATURE_CORNERS.items():
        currents[process] = [settled_currents(run_folder(bench / f"{corner}_temp_{temperature}")
                                              / "temperature.txt") for temperature in TEMPERATURES]
    supplies = corner_supplies()
    draw_temperature(currents, {process: supplies[corner] for process, corner in TEMPERATURE_CORNERS.items()},
                     args.pictures / "datasheet_temperature.png")
    fill(args.document, "temperature_run",
         f"Drawn from `signoff sim {CONFIG} temperature --at temp=...` on {args.tree}, extracted blocks.\n")


def make_noise(args):
    bench = simulate(args.signoff, CONFIG, "noise", NOISE_CORNERS, RUNS / "noise", jobs=args.jobs)
    spectra = {corner: read_noise(run_folder(bench / corner)) for corner in NOISE_CORNERS}
    draw_noise(spectra, args.pictures / "datasheet_noise.png")
    fill(args.document, "noise_run", f"Drawn from `signoff sim {CONFIG} noise` on {args.tree}, extracted blocks.\n")


def make_supply_rejection(args):
    responses = {}
    for netlist, (config, _, _) in SUPPLY_NETLISTS.items():
        bench = simulate(args.signoff, config, "supply_rejection", CORNERS, RUNS / f"supply_rejection_{netlist}",
                         jobs=args.jobs)
        responses[netlist] = {corner: read_supply_response(run_folder(bench / corner)) for corner in CORNERS}
    draw_supply_rejection(responses, args.pictures / "datasheet_supply_rejection.png")
    source = " and ".join(f"`signoff sim {config} supply_rejection` for the {label} ({words})"
                          for config, label, words in SUPPLY_NETLISTS.values())
    fill(args.document, "supply_rejection", supply_rejection_table(responses, f"{source}, both on {args.tree}"))


def make_compliance(args):
    bench = simulate(args.signoff, CONFIG, "compliance", COMPLIANCE_CORNERS, RUNS / "compliance", jobs=args.jobs)
    curves = {corner: read_compliance(run_folder(bench / corner)) for corner in COMPLIANCE_CORNERS}
    draw_compliance(curves, args.pictures / "datasheet_compliance.png")
    source = f"`signoff sim {CONFIG} compliance` on {args.tree}, extracted blocks"
    fill(args.document, "compliance", compliance_table(curves, corner_supplies(), source))


def make_power_cycle(args):
    bench = simulate(args.signoff, CONFIG, "power_cycle", CYCLE_CORNERS, RUNS / "power_cycle", jobs=args.jobs)
    times = {corner: read_power_cycle(run_folder(bench / corner)) for corner in CYCLE_CORNERS}
    source = f"`signoff sim {CONFIG} power_cycle` on {args.tree}, extracted blocks"
    fill(args.document, "power_cycle", power_cycle_table(times, source))


def make_characteristics(args):
    source = f"`signoff run {SIGNOFF_CONFIG}` ({shown(args.values)}) on {args.tree}"
    text, missing = characteristics_table(read_values(args.values), source)
    for row in missing:
        note(f"row {row} has no value in {shown(args.values)}; the table says not measured")
    fill(args.document, "characteristics", text)


PARTS = {
    "startup": make_startup,
    "temperature": make_temperature,
    "noise": make_noise,
    "supply_rejection": make_supply_rejection,
    "compliance": make_compliance,
    "power_cycle": make_power_cycle,
    "characteristics": make_characteristics,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate and draw the datasheet's curves, "
                                                 "and tabulate its electrical characteristics.")
    parser.add_argument("parts", nargs="*", metavar="PART", help=f"any of {', '.join(PARTS)} (default all)")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    parser.add_argument("-j", "--jobs", type=int, default=CORES, help="simulations run at once by signoff sim")
    parser.add_argument("--model-runs", type=Path,
                        help="read the start-up curves from these corner folders instead of simulating")
    parser.add_argument("--values", type=Path, default=VALUES, help="a sign-off run's spec/values.csv")
    parser.add_argument("--pictures", type=Path, default=PICTURES, help="folder for the PNGs")
    parser.add_argument("--document", type=Path, default=DOCUMENT, help="datasheet whose tables are filled in")
    args = parser.parse_args(argv)
    args.values = args.values.resolve()
    args.pictures = args.pictures.resolve()
    args.document = args.document.resolve()

    # Name the tree before any part is filled in, which makes it differ from its commit
    try:
        args.tree = source_of_tree()
    except DatasheetError as error:
        note(f"error: {error}")
        return 1
    unknown = [part for part in args.parts if part not in PARTS]
    if unknown:
        parser.error(f"unknown part {', '.join(unknown)}; choose from {', '.join(PARTS)}")

    # Go on after a failed part, so that one missing bench leaves the other curves drawn.
    failed = []
    for part in args.parts or PARTS:
        try:
            PARTS[part](args)
        except (DatasheetError, MeasureError) as error:
            note(f"error: {part}: {error}")
            failed.append(part)
    if failed:
        note(f"failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
