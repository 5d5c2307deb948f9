"""Figures of merit from one sitter_bias testbench run, printed as `name = value` lines."""

import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

OUTPUTS = ("isrc0", "isrc1", "isnk0", "isnk1")
FINAL_SPAN = 10e-6
LIVE_MIN = 0.5e-6
LIVE_MAX = 2.0e-6
STARTUP_MARGIN = 150e-6
STUCK_SPAN = 100e-6
SETTLE_FRACTION = 0.01
FILTER_TOLERANCE = 1e-3
LOOP_FRACTION = 0.9
RISE_FRACTION = 0.5
NOISE_FREQUENCY = 100e3
SUPPLY_FREQUENCIES = ((1e3, "1khz"), (100e3, "100khz"))
UNIT_CURRENT = 1e-6

PAIR = re.compile(r"\s*([^\s=]+)\s*=\s*(\S+)\s*")


class MeasureError(Exception):
    """An input file is missing, garbled or too short to measure."""


def note(message):
    print(f"measure.py: {message}", file=sys.stderr)


# Input files

def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror or error}") from None


def parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not a finite number: {token!r}")
    return value


class Waveform:
    """One wrdata table: its scale and every named column."""

    def __init__(self, path, scale, columns):
        self.path = path
        self.scale = scale
        self.columns = columns

    @property
    def end(self):
        return self.scale[-1]

    def window(self, end, label, span=FINAL_SPAN):
        start = end - span
        if start < self.scale[0] or end > self.scale[-1]:
            raise MeasureError(
                f"{self.path}: {label} window {start * 1e6:g} to {end * 1e6:g} us lies outside "
                f"the run, {self.scale[0] * 1e6:g} to {self.scale[-1] * 1e6:g} us")
        return start, end

    def final_window(self):
        return self.window(self.end, "final")

    def mean(self, name, window):
        return window_mean(self.scale, self.columns[name], *window)

    def currents(self, window):
        return {name: self.mean(name, window) for name in OUTPUTS}


def read_waveform(path, scale, required):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames set."""
    rows = [(number, line) for number, line in enumerate(read_text(path).splitlines(), 1)
            if not line.lstrip().startswith("#")]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    number, line = rows[0]
    header = line.split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}:{number}: first column must be {scale!r}, header is {line.strip()!r}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}:{number}: repeated column name in header")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, line in rows[1:]:
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError(f"{path}:{number}: {len(tokens)} values, header has {len(header)} names")
        for name, token in zip(header, tokens):
            columns[name].append(parse_number(token, f"{path}:{number}"))

    values = columns[scale]
    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} data row(s), need at least 2")
    for index in range(1, len(values)):
        if values[index] <= values[index - 1]:
            raise MeasureError(f"{path}: {scale} does not increase at data row {index + 1}")
    return Waveform(path, values, columns)


def read_pairs(path, required):
    """Read `name = value` lines, as written by ngspice print into a file."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = PAIR.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
        name, token = match.groups()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = parse_number(token, f"{path}:{number}")

    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


# Signal arithmetic

def interpolate(xs, ys, x):
    index = bisect.bisect_right(xs, x)
    if index == len(xs):
        return ys[-1]
    x0, x1 = xs[index - 1], xs[index]
    return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)


def window_mean(xs, ys, start, end):
    """Trapezoidal mean of ys over [start, end], both inside xs."""
    first = bisect.bisect_right(xs, start)
    last = bisect.bisect_left(xs, end)
    points = [(start, interpolate(xs, ys, start))]
    points += zip(xs[first:last], ys[first:last])
    points.append((end, interpolate(xs, ys, end)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (end - start)


def window_peak(xs, ys, end):
    """Largest |y| from the start of the run up to end."""
    last = bisect.bisect_right(xs, end)
    return max([abs(interpolate(xs, ys, end))] + [abs(y) for y in ys[:last]])


def settling_instant(xs, ys, target, tolerance):
    """Instant the signal last re-enters target +/- tolerance, or None if it never leaves.

    A signal still outside the band at the last sample settles at the end of the run.
    """
    outside = [index for index, y in enumerate(ys) if abs(y - target) > tolerance]
    if not outside:
        return None
    index = outside[-1]
    if index == len(ys) - 1:
        return xs[-1]

    edge = target + tolerance if ys[index] > target else target - tolerance
    x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
    return x0 + (edge - y0) * (x1 - x0) / (y1 - y0)


def reverse_peak(xs, columns, event):
    """Largest current against the outputs' own direction from the event on, 0 when none."""
    first = bisect.bisect_left(xs, event)
    return max([0.0] + [-y for ys in columns for y in ys[first:]])


def settle_time(xs, ys, target, tolerance, event):
    instant = settling_instant(xs, ys, target, tolerance)
    if instant is None:
        return 0.0
    return max(0.0, instant - event)


def reach_instant(xs, ys, target, start):
    """First instant from start at which the signal reaches target, counted away from zero."""
    sense = 1.0 if target >= 0 else -1.0
    previous = (start, interpolate(xs, ys, start))
    if (previous[1] - target) * sense >= 0:
        return start

    first = bisect.bisect_right(xs, start)
    for x, y in zip(xs[first:], ys[first:]):
        if (y - target) * sense >= 0:
            x0, y0 = previous
            return x0 + (target - y0) * (x - x0) / (y - y0)
        previous = (x, y)
    return None


def loglog_at(path, xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{path}: {x:g} Hz lies outside the spectrum, {xs[0]:g} to {xs[-1]:g} Hz")
    index = min(bisect.bisect_right(xs, x), len(xs) - 1)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    if min(x0, y0, y1) <= 0:
        raise MeasureError(f"{path}: non-positive value near {x:g} Hz, no log-log interpolation")
    slope = math.log(y1 / y0) / math.log(x1 / x0)
    return y0 * (x / x0) ** slope


# Shared checks and lines

def live(currents, where):
    """Report outputs off their working range; True when every output works."""
    working = True
    for name in OUTPUTS:
        value = currents[name]
        if not LIVE_MIN <= value <= LIVE_MAX:
            note(f"{name} at {value * 1e6:.4g} uA over {where} is outside "
                 f"{LIVE_MIN * 1e6:g} to {LIVE_MAX * 1e6:g} uA, figure not measured")
            working = False
    return working


def iout_lines(currents):
    return [("iout_ua", currents[name] * 1e6) for name in OUTPUTS]


def run_reaches(wave, instant, label):
    if not wave.scale[0] <= instant <= wave.end:
        raise MeasureError(
            f"{wave.path}: {label} at {instant * 1e6:g} us lies outside the run, "
            f"{wave.scale[0] * 1e6:g} to {wave.end * 1e6:g} us")


# Benches

def measure_startup(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", OUTPUTS)
    events = read_pairs(folder / f"{case}.event", ("t_event",))
    event = events["t_event"]
    run_reaches(wave, event, "t_event")
    for key in ("t_event", "t_ramp_end"):
        if key in events and wave.end < events[key] + STARTUP_MARGIN:
            raise MeasureError(
                f"{wave.path}: run ends at {wave.end * 1e6:g} us, less than "
                f"{STARTUP_MARGIN * 1e6:g} us after {key} at {events[key] * 1e6:g} us")

    window = wave.final_window()
    currents = wave.currents(window)
    worst = max(settle_time(wave.scale, wave.columns[name], currents[name],
                            SETTLE_FRACTION * abs(currents[name]), event) for name in OUTPUTS)
    working = live(currents, f"the final window of {wave.path}")
    reverse = reverse_peak(wave.scale, [wave.columns[name] for name in OUTPUTS], event)
    lines = [("t_settle_us", worst * 1e6 if working else math.nan), ("reverse_ua", reverse * 1e6)]
    lines += iout_lines(currents)

    if "pbias_f" in wave.columns:
        values = wave.columns["pbias_f"]
        final = wave.mean("pbias_f", window)
        lines.append(("filter_settle_us",
                      settle_time(wave.scale, values, final, FILTER_TOLERANCE, event) * 1e6))

    if "nbias" in wave.columns:
        final = wave.mean("nbias", window)
        instant = reach_instant(wave.scale, wave.columns["nbias"], LOOP_FRACTION * final, event)
        if instant is None:
            note(f"{wave.path}: nbias never reaches 90% of its final value after t_event")
            lines.append(("loop_delay_us", math.nan))
        else:
            lines.append(("loop_delay_us", (instant - event) * 1e6))
    if "ctrl" in wave.columns:
        lines.append(("ctrl_peak_v", ctrl_peak(wave, currents)))
    return lines


def ctrl_peak(wave, currents):
    """Highest CTRL from the start of the run until the first output reaches half its final value."""
    rises = [reach_instant(wave.scale, wave.columns[name], RISE_FRACTION * currents[name], wave.scale[0])
             for name in OUTPUTS]
    rises = [instant for instant in rises if instant is not None]
    if not rises:
        raise MeasureError(f"{wave.path}: no output reaches half its final value, CTRL peak undefined")
    end = min(rises)
    last = bisect.bisect_right(wave.scale, end)
    values = wave.columns["ctrl"]
    return max(values[:last] + [interpolate(wave.scale, values, end)])


def measure_stuck(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", OUTPUTS)
    event = read_pairs(folder / f"{case}.event", ("t_event",))["t_event"]
    end = event + STUCK_SPAN
    if end > wave.end:
        raise MeasureError(
            f"{wave.path}: run ends at {wave.end * 1e6:g} us, before the window ends at {end * 1e6:g} us")

    peak = max(window_peak(wave.scale, wave.columns[name], end) for name in OUTPUTS)
    currents = wave.currents(wave.final_window())
    return [("iout_pct", peak / UNIT_CURRENT * 100)] + iout_lines(currents)


def measure_startup_current(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", OUTPUTS + ("i_vdd_start", "i_vss_start"))
    window = wave.final_window()
    currents = wave.currents(window)
    start = max(abs(wave.mean("i_vdd_start", window)), abs(wave.mean("i_vss_start", window)))
    working = live(currents, f"the final window of {wave.path}")
    return [("i_start_na", start * 1e9 if working else math.nan)] + iout_lines(currents)


def measure_supply(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", OUTPUTS + ("i_vdd",))
    events = read_pairs(folder / f"{case}.event", ("t_on_end", "t_off_end"))
    on = wave.window(events["t_on_end"], "on")
    off = wave.window(events["t_off_end"], "off")

    currents = wave.currents(on)
    working = live(currents, f"the on window of {wave.path}")
    idd = abs(wave.mean("i_vdd", on)) * 1e6 if working else math.nan
    ipd = abs(wave.mean("i_vdd", off)) * 1e9
    return [("idd_ua", idd), ("ipd_na", ipd)] + iout_lines(currents)


def measure_line(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", OUTPUTS)
    path = folder / f"{case}.event"
    events = read_pairs(path, ("t_low_end", "t_high_end", "v_low", "v_high"))
    step = events["v_high"] - events["v_low"]
    if step <= 0:
        raise MeasureError(f"{path}: v_high {events['v_high']:g} V must exceed v_low {events['v_low']:g} V")

    low = wave.currents(wave.window(events["t_low_end"], "low"))
    high = wave.currents(wave.window(events["t_high_end"], "high"))
    working = live(low, f"the low window of {wave.path}")
    working = live(high, f"the high window of {wave.path}") and working

    lines = []
    for name in OUTPUTS:
        if working:
            change = abs(high[name] - low[name]) / ((high[name] + low[name]) / 2)
            lines.append(("reg_pct_per_v", change / step * 100))
        else:
            lines.append(("reg_pct_per_v", math.nan))
    return lines + iout_lines(low) + iout_lines(high)


def measure_match(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", OUTPUTS)
    currents = wave.currents(wave.final_window())
    working = live(currents, f"the final window of {wave.path}")

    def difference(first, second):
        if not working:
            return math.nan
        a, b = currents[first], currents[second]
        return (a - b) / ((a + b) / 2) * 100

    return [("src_diff_pct", difference("isrc0", "isrc1")),
            ("snk_diff_pct", difference("isnk0", "isnk1"))] + iout_lines(currents)


def measure_noise(folder, case):
    path = folder / f"{case}.op"
    currents = read_pairs(path, OUTPUTS)
    densities = []
    for name in OUTPUTS:
        wave = read_waveform(folder / f"{case}_{name}.txt", "frequency", ("onoise_spectrum",))
        densities.append(loglog_at(wave.path, wave.scale, wave.columns["onoise_spectrum"], NOISE_FREQUENCY))

    working = live(currents, f"the operating point in {path}")
    lines = [("in_pa", density * 1e12 if working else math.nan) for density in densities]
    return lines + iout_lines(currents)


def read_supply_rejection(folder, case):
    """Operating-point currents, and each output's change in A per volt of VDD against frequency."""
    currents = read_pairs(folder / f"{case}.op", OUTPUTS)
    wave = read_waveform(folder / f"{case}.txt", "frequency", OUTPUTS)
    return currents, wave


def supply_change_at(wave, name, frequency):
    return loglog_at(wave.path, wave.scale, wave.columns[name], frequency)


def measure_supply_rejection(folder, case):
    currents, wave = read_supply_rejection(folder, case)
    working = live(currents, f"the operating point in {folder / f'{case}.op'}")
    lines = []
    for frequency, label in SUPPLY_FREQUENCIES:
        for name in OUTPUTS:
            change = supply_change_at(wave, name, frequency) * 1e9 if working else math.nan
            lines.append((f"supply_{label}_na_per_v", change))
    return lines + iout_lines(currents)


MEASURES = {
    "startup": measure_startup,
    "stuck": measure_stuck,
    "startup_current": measure_startup_current,
    "supply": measure_supply,
    "line": measure_line,
    "match": measure_match,
    "noise": measure_noise,
    "supply_rejection": measure_supply_rejection,
}


# Command line

def run_folder(option):
    name = option or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder does not exist")
    return folder


def format_line(name, value):
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one testbench run.")
    parser.add_argument("kind", choices=MEASURES)
    parser.add_argument("cases", nargs="+", metavar="CASE")
    parser.add_argument("--dir", help="run folder, instead of $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    # Measure every case before printing, so that a failure prints no figure at all.
    try:
        if args.kind not in ("startup", "startup_current") and len(args.cases) != 1:
            raise MeasureError(f"{args.kind} takes one case, got {len(args.cases)}")
        folder = run_folder(args.dir)
        lines = [line for case in args.cases for line in MEASURES[args.kind](folder, case)]
    except MeasureError as error:
        note(f"error: {error}")
        return 2

    for name, value in lines:
        print(format_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
