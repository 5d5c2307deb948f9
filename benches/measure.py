"""Figures of merit from one sitter_bias or sitter_bias_vbg testbench run, printed as `name = value` lines."""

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

VBG_MIN = 0.9
VBG_MAX = 1.5
VBG_NOISE_FREQUENCIES = ((100e3, "vbg_noise_uv"), (1e3, "vbg_noise_1khz_uv"))
VBG_NOISE_BAND = (10.0, 100e3)
BAND_EDGE_TOLERANCE = 1e-6
NOISE_TOTAL = "onoise_total"
CONTRIBUTOR_TOLERANCE = 0.03
CONTRIBUTORS = 3
TEMPERATURE_POINTS = 12
TEMPERATURE_RANGE = (-40.0, 125.0)
TEMPERATURE_WINDOW_END = 260e-6
LOOP_PHASE_TOLERANCE = 30.0
VBG_PSR_BAND = (10.0, 1e6)
VBG_PSR_FREQUENCIES = ((1e3, "vbg_psr_1khz"), (10e3, "vbg_psr_10khz"), (100e3, "vbg_psr_100khz"),
                       (1e6, "vbg_psr_1mhz"))
VBG_PSR_POINTS_PER_DECADE = 20

# A settling tail with a time constant of up to 50 us that still moves at 1 V/s (1 uV/us) has at
# most 50 uV to go. That is about 1% of the 6 mV that 30 ppm/C spans from -40 to 125 C, and 2% of
# the 2.2 mV that 0.5 %/V allows from 1.62 to 1.98 V.
VBG_SLOPE_MAX = 1.0

# Q1's emitter in the dead state is read over the last 10 s of the run. A tail with a time
# constant of up to 100 s that still moves at 20 uV/s has 2 mV to go, 4% of the kick's 50 mV.
KICK_DEAD_SPAN = 10.0
KICK_SLOPE_MAX = 20e-6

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

    def until(self, end):
        """The waveform cut at end, with its value there interpolated."""
        last = bisect.bisect_left(self.scale, end)
        columns = {name: values[:last] + [interpolate(self.scale, values, end)]
                   for name, values in self.columns.items()}
        return Waveform(self.path, self.scale[:last] + [end], columns)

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


def rise_above(xs, ys, final, event):
    """Highest excursion of ys above final from the event on, in % of final, 0 when none."""
    first = bisect.bisect_right(xs, event)
    peak = max([interpolate(xs, ys, event)] + ys[first:])
    return max(0.0, peak - final) / final * 100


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


def power_law_area(x0, s0, slope, start, stop):
    """Integral of s0 (x / x0) ** slope from start to stop.

    expm1 keeps slopes near -1 accurate, and a slope of exactly -1 gives the logarithm.
    """
    level = s0 * (start / x0) ** slope
    span = math.log(stop / start)
    exponent = slope + 1
    if exponent == 0:
        return level * start * span
    return level * start * math.expm1(exponent * span) / exponent


def band_rms(path, xs, ys, start, stop):
    """RMS over start to stop of a density in units per root hertz, its square a power law between points."""
    if xs[0] > start * (1 + BAND_EDGE_TOLERANCE) or xs[-1] < stop * (1 - BAND_EDGE_TOLERANCE):
        raise MeasureError(
            f"{path}: the sweep spans {xs[0]:g} to {xs[-1]:g} Hz and does not cover {start:g} to {stop:g} Hz")
    if xs[0] <= 0:
        raise MeasureError(f"{path}: non-positive frequency {xs[0]:g} Hz")
    for x, y in zip(xs, ys):
        if y <= 0:
            raise MeasureError(f"{path}: non-positive density {y:g} at {x:g} Hz")

    start, stop = max(start, xs[0]), min(stop, xs[-1])
    power = 0.0
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        low, high = max(x0, start), min(x1, stop)
        if low < high:
            slope = 2 * math.log(y1 / y0) / math.log(x1 / x0)
            power += power_law_area(x0, y0 * y0, slope, low, high)
    return math.sqrt(power)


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


def check_startup_run(wave, events, span="run"):
    """The event lies in the run, which goes on for the start-up margin after it and after the ramp."""
    run_reaches(wave, events["t_event"], "t_event")
    for key in ("t_event", "t_ramp_end"):
        if key in events and wave.end < events[key] + STARTUP_MARGIN:
            raise MeasureError(
                f"{wave.path}: {span} ends at {wave.end * 1e6:g} us, less than "
                f"{STARTUP_MARGIN * 1e6:g} us after {key} at {events[key] * 1e6:g} us")


def vbg_working(value, where):
    """Report a VBG off its working range, which only a dead or stuck bandgap gives."""
    if VBG_MIN <= value <= VBG_MAX:
        return True
    note(f"VBG at {value:.4g} V over {where} is outside {VBG_MIN:g} to {VBG_MAX:g} V, figure not measured")
    return False


def window_slope(wave, name, window):
    """Change of the mean from the first to the second half of the window, per second."""
    start, end = window
    middle = (start + end) / 2
    early = window_mean(wave.scale, wave.columns[name], start, middle)
    late = window_mean(wave.scale, wave.columns[name], middle, end)
    return (late - early) / (middle - start)


def check_settled(wave, name, window, label, limit=VBG_SLOPE_MAX):
    slope = window_slope(wave, name, window)
    if abs(slope) > limit:
        raise MeasureError(
            f"{wave.path}: {name} still moves at {slope:.3g} mV/ms over the {label} window, "
            f"more than {limit:g} mV/ms")


# Benches

def measure_startup(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", OUTPUTS)
    events = read_pairs(folder / f"{case}.event", ("t_event",))
    event = events["t_event"]
    check_startup_run(wave, events)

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
    lines = [("i_start_na", start * 1e9 if working else math.nan)]

    # the bandgap's kick returns through its own rail, and counts with the start-up block
    if "i_vss_kick" in wave.columns:
        total = start + abs(wave.mean("i_vss_kick", window))
        lines.append(("i_start_sum_na", total * 1e9 if working else math.nan))
    return lines + iout_lines(currents)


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


# Bandgap output of sitter_bias_vbg

def measure_vbg_case(folder, case):
    """Final VBG of one start-up case, its settling time from the event and its peak above the final value."""
    wave = read_waveform(folder / f"{case}.txt", "time", ("vbg",))
    events = read_pairs(folder / f"{case}.event", ("t_event",))
    event = events["t_event"]

    # Cases that share one run end their window where the next pulse starts
    span = "run"
    if "t_window_end" in events:
        run_reaches(wave, events["t_window_end"], "t_window_end")
        wave = wave.until(events["t_window_end"])
        span = "window"
    check_startup_run(wave, events, span)

    window = wave.final_window()
    final = wave.mean("vbg", window)
    working = vbg_working(final, f"the final window of {wave.path}")
    values = wave.columns["vbg"]
    settle = settle_time(wave.scale, values, final, SETTLE_FRACTION * abs(final), event)
    lines = [("vbg_settle_us", settle * 1e6 if working else math.nan),
             ("vbg_peak_pct", rise_above(wave.scale, values, final, event) if working else math.nan)]
    if all(name in wave.columns for name in OUTPUTS):
        lines += iout_lines(wave.currents(window))
    return final, working, lines


def measure_vbg_startup(folder, cases):
    """VBG's level from the first case, the PWD release, and its settling time in every case."""
    results = [measure_vbg_case(folder, case) for case in cases]
    final, working, _ = results[0]
    lines = [("vbg_v", final if working else math.nan), ("vbg_mv", final * 1e3 if working else math.nan)]
    return lines + [line for _, _, case_lines in results for line in case_lines]


def measure_vbg_temperature(folder, case):
    """Box coefficient of VBG from one waveform per temperature, each read from 250 to 260 us."""
    low, high = TEMPERATURE_RANGE
    step = (high - low) / (TEMPERATURE_POINTS - 1)
    temperatures = [low + index * step for index in range(TEMPERATURE_POINTS)]

    values = []
    working = True
    for temperature in temperatures:
        wave = read_waveform(folder / f"{case}_{temperature:g}.txt", "time", ("vbg",))
        window = wave.window(TEMPERATURE_WINDOW_END, f"{temperature:g} C")
        check_settled(wave, "vbg", window, f"{temperature:g} C")
        values.append(wave.mean("vbg", window))
        working = vbg_working(values[-1], f"the window of {wave.path}") and working

    spread = max(values) - min(values)
    mean = sum(values) / len(values)
    coefficient = spread / mean / (high - low) * 1e6
    return [("tc_ppm", coefficient if working else math.nan),
            ("vbg_spread_mv", spread * 1e3 if working else math.nan)]


def measure_vbg_line(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", ("vbg",))
    path = folder / f"{case}.event"
    events = read_pairs(path, ("t_low_end", "t_high_end", "v_low", "v_high"))
    step = events["v_high"] - events["v_low"]
    if step <= 0:
        raise MeasureError(f"{path}: v_high {events['v_high']:g} V must exceed v_low {events['v_low']:g} V")

    levels = []
    for label in ("low", "high"):
        window = wave.window(events[f"t_{label}_end"], label)
        check_settled(wave, "vbg", window, label)
        levels.append(wave.mean("vbg", window))
    low, high = levels
    working = vbg_working(low, f"the low window of {wave.path}")
    working = vbg_working(high, f"the high window of {wave.path}") and working

    change = abs(high - low) / ((high + low) / 2) / step * 100
    return [("vbg_line_pct_per_v", change if working else math.nan),
            ("vbg_low_v", low), ("vbg_high_v", high)]


def read_contributors(path):
    """Each device's integrated output noise from ngspice's integrated noise plot, printed whole.

    A device's generators follow it as DEVICE.GENERATOR (BSIM4) or DEVICE_GENERATOR (resistors,
    BJTs), so a name whose stem is another name is a generator and is left out.
    """
    names = {}
    for name, value in read_pairs(path, ()).items():
        if name.startswith(NOISE_TOTAL) and name != NOISE_TOTAL and name[len(NOISE_TOTAL)] in "._":
            if value < 0:
                raise MeasureError(f"{path}: {name} is negative, {value:g}")
            names[name[len(NOISE_TOTAL) + 1:]] = value

    devices = {}
    for name, value in names.items():
        match = re.fullmatch(r"(.+)[._][^._]+", name)
        if not (match and match.group(1) in names):
            devices[name] = value
    if not devices:
        raise MeasureError(f"{path}: no {NOISE_TOTAL} of any device")
    return devices


def check_contributors(path, devices, total):
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed - total) > CONTRIBUTOR_TOLERANCE * total:
        raise MeasureError(
            f"{path}: the devices add up to {summed * 1e6:.4g} uVrms, not the band's {total * 1e6:.4g} uVrms "
            f"within {CONTRIBUTOR_TOLERANCE * 100:g}%")


def largest_contributors(devices, count=CONTRIBUTORS):
    return sorted(devices.items(), key=lambda item: item[1], reverse=True)[:count]


def measure_vbg_noise(folder, case):
    path = folder / f"{case}.op"
    level = read_pairs(path, ("vbg_op",))["vbg_op"]
    wave = read_waveform(folder / f"{case}.txt", "frequency", ("onoise_spectrum",))
    spectrum = wave.columns["onoise_spectrum"]
    densities = [(name, loglog_at(wave.path, wave.scale, spectrum, frequency))
                 for frequency, name in VBG_NOISE_FREQUENCIES]
    band = band_rms(wave.path, wave.scale, spectrum, *VBG_NOISE_BAND)

    # the second analysis covers exactly the band, so its devices must add up to the sweep's figure
    devices_path = folder / f"{case}.devices"
    devices = read_contributors(devices_path)
    check_contributors(devices_path, devices, band)

    working = vbg_working(level, f"the operating point in {path}")
    lines = [(name, density * 1e6 if working else math.nan) for name, density in densities]
    lines.append(("vbg_noise_uvrms", band * 1e6 if working else math.nan))
    if working:
        low, high = VBG_NOISE_BAND
        largest = ", ".join(f"{name} {value * 1e6:.4g} uVrms ({(value / band) ** 2 * 100:.3g}%)"
                            for name, value in largest_contributors(devices))
        note(f"largest contributors from {low:g} Hz to {high / 1e3:g} kHz: {largest}")
    return lines + [("vbg_op_v", level)]


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        unwrapped.append(unwrapped[-1] + step - 360 * round(step / 360))
    return unwrapped


def loop_gain_margin(path, frequencies, decibels, phases):
    """Smallest -|T| in dB where the phase falls through -180 degrees.

    A phase that never reaches -180 degrees within the sweep leaves the gain at the last
    frequency, a lower bound of the margin.
    """
    margins = []
    for index in range(1, len(phases)):
        if phases[index - 1] > -180 >= phases[index]:
            share = (phases[index - 1] + 180) / (phases[index - 1] - phases[index])
            margins.append(-(decibels[index - 1] + share * (decibels[index] - decibels[index - 1])))
    if not margins:
        note(f"{path}: the phase stays above -180 degrees up to {frequencies[-1]:g} Hz, "
             f"so the gain there is given as the gain margin")
        return -decibels[-1]
    return min(margins)


def measure_vbg_loop(folder, case):
    path = folder / f"{case}.op"
    level = read_pairs(path, ("vbg_op",))["vbg_op"]
    wave = read_waveform(folder / f"{case}.txt", "frequency", ("t_re", "t_im"))
    gains = [complex(re, im) for re, im in zip(wave.columns["t_re"], wave.columns["t_im"])]
    if any(gain == 0 for gain in gains):
        raise MeasureError(f"{wave.path}: loop gain is zero at some frequency")

    frequencies = wave.scale
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrap_degrees([math.degrees(math.atan2(gain.imag, gain.real)) for gain in gains])

    # Negative feedback leaves T positive and real at low frequency.
    if abs(phases[0]) > LOOP_PHASE_TOLERANCE:
        raise MeasureError(
            f"{wave.path}: loop gain phase is {phases[0]:.1f} degrees at {frequencies[0]:g} Hz, "
            f"not within {LOOP_PHASE_TOLERANCE:g} of 0, so the loop is not negative feedback")
    if decibels[0] <= 0:
        raise MeasureError(f"{wave.path}: loop gain is {decibels[0]:.1f} dB at {frequencies[0]:g} Hz, no 0 dB crossing")
    if decibels[-1] >= 0:
        raise MeasureError(f"{wave.path}: loop gain is still {decibels[-1]:.1f} dB at {frequencies[-1]:g} Hz")

    crossings = [index for index in range(1, len(gains)) if (decibels[index - 1] >= 0) != (decibels[index] >= 0)]
    index = crossings[-1]
    x0, x1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    share = decibels[index - 1] / (decibels[index - 1] - decibels[index])
    unity = 10 ** (x0 + share * (x1 - x0))
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
    if len(crossings) > 1:
        note(f"{wave.path}: the loop gain crosses 0 dB {len(crossings)} times, "
             f"the last crossing at {unity / 1e3:.4g} kHz is taken")

    # The phase is taken as it is, not less its first value, which a dominant pole near the start
    # of the sweep has already turned by a degree or so.
    working = vbg_working(level, f"the operating point in {path}")
    margin = 180 + phase
    gain_margin = loop_gain_margin(wave.path, frequencies, decibels, phases)
    return [("phase_margin_deg", margin if working else math.nan),
            ("gain_margin_db", gain_margin if working else math.nan),
            ("unity_gain_khz", unity / 1e3 if working else math.nan),
            ("dc_gain_db", decibels[0] if working else math.nan),
            ("vbg_op_v", level)]


def measure_vbg_stuck(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", ("vbg", "i_q1"))
    event = read_pairs(folder / f"{case}.event", ("t_event",))["t_event"]
    end = event + STUCK_SPAN
    if end > wave.end:
        raise MeasureError(
            f"{wave.path}: run ends at {wave.end * 1e6:g} us, before the window ends at {end * 1e6:g} us")

    window = wave.final_window()
    return [("pnp_ua", window_peak(wave.scale, wave.columns["i_q1"], end) * 1e6),
            ("pnp_final_ua", abs(wave.mean("i_q1", window)) * 1e6),
            ("vbg_final_v", wave.mean("vbg", window))]


def vbg_over_vdd(wave):
    """|VBG / VDD| at each frequency, both complex as the deck writes them."""
    ratios = []
    for index, frequency in enumerate(wave.scale):
        vbg = complex(wave.columns["vbg_re"][index], wave.columns["vbg_im"][index])
        vdd = complex(wave.columns["vdd_re"][index], wave.columns["vdd_im"][index])
        if vdd == 0:
            raise MeasureError(f"{wave.path}: VDD is zero at {frequency:g} Hz, no ratio")
        ratios.append(abs(vbg / vdd))
    return ratios


def check_band(wave):
    """The sweep covers the band densely enough that no peak falls between two points."""
    low, high = VBG_PSR_BAND
    frequencies = wave.scale
    if frequencies[0] > low or frequencies[-1] < high:
        raise MeasureError(
            f"{wave.path}: sweep spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
            f"not {low:g} to {high:g} Hz")
    widest = 10 ** (1 / VBG_PSR_POINTS_PER_DECADE) * (1 + 1e-9)
    for previous, frequency in zip(frequencies, frequencies[1:]):
        if frequency > low and previous < high and frequency / previous > widest:
            raise MeasureError(
                f"{wave.path}: {previous:g} to {frequency:g} Hz is a wider step than "
                f"{VBG_PSR_POINTS_PER_DECADE} points a decade")


def band_peak(wave, ratios):
    """Largest ratio in the band and its frequency, the band's edges taken between samples."""
    low, high = VBG_PSR_BAND
    candidates = [(loglog_at(wave.path, wave.scale, ratios, edge), edge) for edge in (low, high)]
    candidates += [(ratio, frequency) for frequency, ratio in zip(wave.scale, ratios)
                   if low <= frequency <= high]
    return max(candidates)


def measure_vbg_supply_rejection(folder, case):
    path = folder / f"{case}.op"
    level = read_pairs(path, ("vbg_op",))["vbg_op"]
    wave = read_waveform(folder / f"{case}.txt", "frequency", ("vbg_re", "vbg_im", "vdd_re", "vdd_im"))
    check_band(wave)
    ratios = vbg_over_vdd(wave)
    points = [(name, loglog_at(wave.path, wave.scale, ratios, frequency))
              for frequency, name in VBG_PSR_FREQUENCIES]
    peak, where = band_peak(wave, ratios)

    working = vbg_working(level, f"the operating point in {path}")
    lines = [(name, ratio if working else math.nan) for name, ratio in points]
    lines += [("vbg_psr_max", peak if working else math.nan),
              ("vbg_psr_max_khz", where / 1e3 if working else math.nan)]
    return lines + [("vbg_op_v", level)]


def step_excursion(wave, start, end, label):
    """Settled VBG over the last 10 us before end, and the largest |VBG - settled| from start to end."""
    window = wave.window(end, label)
    check_settled(wave, "vbg", window, label)
    settled = wave.mean("vbg", window)
    xs, ys = wave.scale, wave.columns["vbg"]
    first, last = bisect.bisect_right(xs, start), bisect.bisect_left(xs, end)
    samples = [interpolate(xs, ys, start)] + ys[first:last] + [interpolate(xs, ys, end)]
    return settled, max(abs(value - settled) for value in samples)


def measure_vbg_supply_step(folder, case):
    wave = read_waveform(folder / f"{case}.txt", "time", ("vbg",))
    path = folder / f"{case}.event"
    events = read_pairs(path, ("t_down", "t_up", "t_end"))
    down, up, end = events["t_down"], events["t_up"], events["t_end"]
    if not down < up < end:
        raise MeasureError(f"{path}: expected t_down < t_up < t_end, got {down:g}, {up:g}, {end:g} s")

    before = wave.window(down, "before the fall")
    check_settled(wave, "vbg", before, "before the fall")
    high = wave.mean("vbg", before)
    low, fall = step_excursion(wave, down, up, "before the rise")
    final, rise = step_excursion(wave, up, end, "final")

    working = vbg_working(high, f"the window before the fall in {wave.path}")
    working = vbg_working(low, f"the window before the rise in {wave.path}") and working
    working = vbg_working(final, f"the final window of {wave.path}") and working
    lines = [("vbg_step_down_mv", fall * 1e3), ("vbg_step_up_mv", rise * 1e3),
             ("vbg_step_mv", max(fall, rise) * 1e3)]
    lines = [(name, value if working else math.nan) for name, value in lines]
    return lines + [("vbg_high_v", high), ("vbg_low_v", low)]


# Bandgap kick

def segment(wave, names, start, end):
    """The named columns from start to end, both ends interpolated."""
    xs = wave.scale
    first, last = bisect.bisect_right(xs, start), bisect.bisect_left(xs, end)
    return {name: [interpolate(xs, wave.columns[name], start)] + wave.columns[name][first:last]
            + [interpolate(xs, wave.columns[name], end)] for name in names}


def check_sweep(path, levels):
    """Q1's emitter moves one way only over the sweep, and moves."""
    steps = [after - before for before, after in zip(levels, levels[1:])]
    if all(step >= 0 for step in steps) or all(step <= 0 for step in steps):
        if levels[-1] != levels[0]:
            return
        raise MeasureError(f"{path}: ve1 stays at {levels[0]:g} V over the sweep")
    raise MeasureError(f"{path}: ve1 turns back during the sweep, so no single firing level")


def kick_crossings(levels, kicks, supplies):
    """ve1 at every crossing of the kick through half the supply, and whether the kick rose there."""
    above = [kick - supply / 2 for kick, supply in zip(kicks, supplies)]
    crossings = []
    for index in range(1, len(above)):
        before, after = above[index - 1], above[index]
        if (before >= 0) != (after >= 0):
            share = before / (before - after)
            level = levels[index - 1] + share * (levels[index] - levels[index - 1])
            crossings.append((level, after >= 0))
    return crossings


def kick_dead_level(folder, case):
    wave = read_waveform(folder / f"{case}_dead.txt", "time", ("ve1",) + OUTPUTS)
    window = wave.window(wave.end, "dead", span=KICK_DEAD_SPAN)
    check_settled(wave, "ve1", window, "dead", limit=KICK_SLOPE_MAX)
    working = live(wave.currents(window), f"the dead window of {wave.path}")
    return wave.mean("ve1", window), working


def kick_fire_level(folder, case):
    """Q1's VEB at which the kick fires, from a sweep of the emitter in either direction.

    The kick fires when its node rises through half the supply as VEB falls, since xmk then
    pulls the sources' gate down. A node that never crosses, crosses more than once, or rises
    as VEB rises leaves no firing level.
    """
    wave = read_waveform(folder / f"{case}_fire.txt", "time", ("ve1", "kick", "vdd") + OUTPUTS)
    path = folder / f"{case}.event"
    events = read_pairs(path, ("t_sweep_start", "t_sweep_end"))
    start, end = events["t_sweep_start"], events["t_sweep_end"]
    if not start < end:
        raise MeasureError(f"{path}: t_sweep_start {start:g} s must come before t_sweep_end {end:g} s")
    run_reaches(wave, start, "t_sweep_start")
    run_reaches(wave, end, "t_sweep_end")

    sweep = segment(wave, ("ve1", "kick", "vdd"), start, end)
    check_sweep(wave.path, sweep["ve1"])
    crossings = kick_crossings(sweep["ve1"], sweep["kick"], sweep["vdd"])
    if not crossings:
        raise MeasureError(f"{wave.path}: kick never crosses half the supply during the sweep")
    if len(crossings) > 1:
        levels = ", ".join(f"{level:.4g}" for level, _ in crossings)
        raise MeasureError(f"{wave.path}: kick crosses half the supply {len(crossings)} times, at ve1 {levels} V")

    [(level, rising)] = crossings
    falling_sweep = sweep["ve1"][-1] < sweep["ve1"][0]
    if rising != falling_sweep:
        raise MeasureError(f"{wave.path}: kick rises with ve1 at {level:.4g} V, so it does not fire as VEB falls")
    working = live(wave.currents((start, end)), f"the sweep of {wave.path}")
    return level, working


def measure_vbg_kick(folder, case):
    """Q1's VEB with the sources held off, the VEB below which the kick fires, and the margin between them."""
    dead, dead_working = kick_dead_level(folder, case)
    fire, fire_working = kick_fire_level(folder, case)
    margin = (fire - dead) * 1e3
    return [("veb_dead_v", dead if dead_working else math.nan),
            ("veb_fire_v", fire if fire_working else math.nan),
            ("kick_margin_mv", margin if dead_working and fire_working else math.nan)]


MEASURES = {
    "startup": measure_startup,
    "stuck": measure_stuck,
    "startup_current": measure_startup_current,
    "supply": measure_supply,
    "line": measure_line,
    "match": measure_match,
    "noise": measure_noise,
    "supply_rejection": measure_supply_rejection,
    "vbg_startup": measure_vbg_startup,
    "vbg_temperature": measure_vbg_temperature,
    "vbg_line": measure_vbg_line,
    "vbg_noise": measure_vbg_noise,
    "vbg_loop": measure_vbg_loop,
    "vbg_stuck": measure_vbg_stuck,
    "vbg_supply_rejection": measure_vbg_supply_rejection,
    "vbg_supply_step": measure_vbg_supply_step,
    "vbg_kick": measure_vbg_kick,
}
SEVERAL_CASES = ("startup", "startup_current", "vbg_startup", "vbg_stuck")
WHOLE_RUN = ("vbg_startup",)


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
        if args.kind not in SEVERAL_CASES and len(args.cases) != 1:
            raise MeasureError(f"{args.kind} takes one case, got {len(args.cases)}")
        folder = run_folder(args.dir)
        if args.kind in WHOLE_RUN:
            lines = MEASURES[args.kind](folder, args.cases)
        else:
            lines = [line for case in args.cases for line in MEASURES[args.kind](folder, case)]
    except MeasureError as error:
        note(f"error: {error}")
        return 2

    for name, value in lines:
        print(format_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
