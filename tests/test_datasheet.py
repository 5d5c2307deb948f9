"""Known-answer checks of doc/datasheet.py's readers and its characteristics table."""

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

UA = 1e-6
US = 1e-6
OUTPUTS = datasheet.OUTPUTS


# Writers

def write_table(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_outputs(path, times, signal, **extra):
    columns = {"time": times}
    columns.update({name: [signal(t) for t in times] for name in OUTPUTS})
    columns.update({name: [value(t) for t in times] for name, value in extra.items()})
    write_table(path, columns)


def grid(end, step=0.5 * US):
    return [index * step for index in range(round(end / step) + 1)]


def approach(event, tau, final=UA):
    return lambda t: final * (1 - math.exp(-(t - event) / tau)) if t > event else 0.0


def model_folder(folder, event=20 * US):
    times = grid(190 * US)
    write_outputs(folder / "macro_pwd.txt", times, approach(event, 8 * US), pbias_f=lambda t: 1.0)
    write_outputs(folder / "model_pwd.txt", times, approach(event, 9 * US))
    (folder / "macro_pwd.event").write_text(f"t_event = {event:g}\n")


def item_of(row):
    [item] = [item for item in datasheet.CHARACTERISTICS if item.spread == row]
    return item


def characteristic_of(row):
    return datasheet.characteristic(datasheet.read_values(CASES / "values.csv"), item_of(row))


# Characteristics table

def test_output_current_spans_corners_and_takes_tt_value_farthest_from_nominal():
    figures = characteristic_of("iout_corners")
    assert figures["min"] == 0.7
    assert figures["max"] == 1.4
    assert figures["typ"] == 0.97
    assert figures["unit"] == "uA"
    assert figures["corners"] == list(datasheet.CORNERS)


def test_typical_of_a_max_row_is_the_largest_tt_value():
    assert characteristic_of("noise")["typ"] == 0.9
    assert characteristic_of("startup_pwd")["typ"] == 45.0


@pytest.mark.parametrize("candidates", [(0.6, 0.9), (0.9, 0.6)])
def test_worst_is_the_largest_in_either_order(candidates):
    assert datasheet.worst(candidates, None) == 0.9


@pytest.mark.parametrize("candidates", [(0.97, 1.02), (1.02, 0.97)])
def test_worst_is_farthest_from_nominal_in_either_order(candidates):
    assert datasheet.worst(candidates, 1.0) == 0.97


def test_sigma_rows_are_read_at_their_corner():
    figures = characteristic_of("match_sources")
    assert (figures["min"], figures["typ"], figures["max"]) == (0.8, 1.1, 1.4)


def test_single_corner_rows():
    supply = characteristic_of("supply_current")
    assert (supply["min"], supply["typ"], supply["max"], supply["corners"]) == (9.1, 9.1, 9.1, ["tt"])
    power_down = characteristic_of("power_down_current")
    assert (power_down["min"], power_down["typ"], power_down["max"]) == (14.2, None, 14.2)
    assert power_down["corners"] == ["ff_hot"]


def test_rows_without_values_are_listed_as_not_measured():
    values = datasheet.read_values(CASES / "values.csv")
    text, missing = datasheet.characteristics_table(values, "values.csv")
    assert "model_startup" in missing
    assert "| Model start-up time against the transistors' | after the PWD release | not measured |" in text
    assert "| Output current | each output | 0.7 | 0.97 | 1.4 | uA | all five |" in text
    assert "| Power-down supply current | PWD at VDD | 14.2 | - | 14.2 | nA | ff_hot |" in text


@pytest.mark.parametrize("case, message", [
    ("garbled_value.csv", "not a number: 'O.5'"),
    ("short_line.csv", "4 fields, expected 5"),
    ("wrong_header.csv", "header is"),
    ("no_such_file.csv", "cannot read"),
])
def test_garbled_or_missing_values_fail(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(CASES / case)


def test_value_away_from_the_corners_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt temp=27,0.9,pA/rtHz,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="not at one of the corners"):
        datasheet.characteristic(datasheet.read_values(path), item_of("noise"))


def test_nan_in_a_used_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt,nan,pA/rtHz,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="value is nan"):
        datasheet.characteristic(datasheet.read_values(path), item_of("noise"))


def test_failed_part_makes_main_exit_non_zero(tmp_path, capsys):
    assert datasheet.main(["characteristics", "--values", str(tmp_path / "missing.csv")]) == 1
    assert "error: characteristics" in capsys.readouterr().err


# Run folders

def test_startup_counts_time_from_the_release(tmp_path):
    model_folder(tmp_path)
    curves = datasheet.read_startup(tmp_path)
    assert curves["macro"]["time_us"][0] == pytest.approx(0.0)
    assert curves["macro"]["time_us"][-1] == pytest.approx(170.0)
    assert curves["model"]["isnk1"][-1] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("name", ["model_pwd.txt", "macro_pwd.txt", "macro_pwd.event"])
def test_startup_missing_file_fails(tmp_path, name):
    model_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(datasheet.MeasureError, match="cannot read"):
        datasheet.read_startup(tmp_path)


def test_startup_event_outside_run_fails(tmp_path):
    model_folder(tmp_path)
    (tmp_path / "macro_pwd.event").write_text("t_event = 2e-3\n")
    with pytest.raises(datasheet.DatasheetError, match="outside the run"):
        datasheet.read_startup(tmp_path)


def test_settled_current_is_the_final_mean(tmp_path):
    path = tmp_path / "temperature.txt"
    write_outputs(path, grid(122 * US), approach(2 * US, 8 * US, 0.8 * UA))
    currents = datasheet.settled_currents(path)
    assert currents["isrc0"] == pytest.approx(0.8 * UA, rel=1e-6)


def test_unsettled_current_fails(tmp_path):
    path = tmp_path / "temperature.txt"
    write_outputs(path, grid(122 * US), approach(2 * US, 40 * US))
    with pytest.raises(datasheet.DatasheetError, match="not settled"):
        datasheet.settled_currents(path)


def test_noise_with_dead_operating_point_fails(tmp_path):
    (tmp_path / "noise.op").write_text("".join(f"{name} = 1e-12\n" for name in OUTPUTS))
    with pytest.raises(datasheet.DatasheetError, match="did not start"):
        datasheet.read_noise(tmp_path)


def test_noise_marks_100khz(tmp_path):
    (tmp_path / "noise.op").write_text("".join(f"{name} = 1e-6\n" for name in OUTPUTS))
    frequencies = [10e3 * 10 ** (index / 10) for index in range(21)]
    for name in OUTPUTS:
        write_table(tmp_path / f"noise_{name}.txt",
                    {"frequency": frequencies, "onoise_spectrum": [1e-12 * 1e5 / f for f in frequencies]})
    spectra = datasheet.read_noise(tmp_path)
    assert spectra["isnk0"]["marked_pa"] == pytest.approx(1.0)
    assert spectra["isrc0"]["density_pa"][0] == pytest.approx(10.0)


def supply_folder(folder, scales, start=10.0, currents=(UA, UA, UA, UA)):
    # square-root rise: scale nA/V at 1 kHz, ten times that at 100 kHz
    frequencies = [start * 10 ** (index / 20) for index in range(round(20 * math.log10(10e6 / start)) + 1)]
    columns = {"frequency": frequencies}
    columns.update({name: [scale * 1e-9 * math.sqrt(f / 1e3) for f in frequencies]
                    for name, scale in zip(OUTPUTS, scales)})
    write_table(folder / "supply_rejection.txt", columns)
    (folder / "supply_rejection.op").write_text(
        "".join(f"{name} = {current:.6e}\n" for name, current in zip(OUTPUTS, currents)))


def test_supply_response_in_na_per_volt(tmp_path):
    supply_folder(tmp_path, [8.0, 9.0, 12.0, 16.0])
    response = datasheet.read_supply_response(tmp_path)
    marked = {name: response["outputs"][name]["marked"] for name in OUTPUTS}
    assert marked["isrc0"] == {1e3: pytest.approx(8.0), 100e3: pytest.approx(80.0), 10e6: pytest.approx(800.0)}
    assert marked["isnk1"] == {1e3: pytest.approx(16.0), 100e3: pytest.approx(160.0), 10e6: pytest.approx(1600.0)}
    assert response["frequency"][0] == pytest.approx(10.0)
    assert response["outputs"]["isnk0"]["na_per_v"][0] == pytest.approx(12.0 * 0.1)


def test_supply_response_with_dead_operating_point_fails(tmp_path):
    supply_folder(tmp_path, [8.0] * 4, currents=(UA, 1e-12, UA, UA))
    with pytest.raises(datasheet.DatasheetError, match="isrc1 .* did not start"):
        datasheet.read_supply_response(tmp_path)


def test_supply_response_short_sweep_fails(tmp_path):
    supply_folder(tmp_path, [8.0] * 4, start=100.0)
    with pytest.raises(datasheet.DatasheetError, match="not 10 to 1e[+]07 Hz"):
        datasheet.read_supply_response(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("supply_rejection_garbled.txt", "not a number: '8.44l4406369e-09'"),
    ("supply_rejection_garbled.op", "expected 'name = value'"),
])
def test_supply_response_garbled_fails(tmp_path, name, message):
    supply_folder(tmp_path, [8.0] * 4)
    shutil.copy(CASES / name, tmp_path / name.replace("_garbled", ""))
    with pytest.raises(datasheet.MeasureError, match=message):
        datasheet.read_supply_response(tmp_path)


@pytest.mark.parametrize("name", ["supply_rejection.txt", "supply_rejection.op"])
def test_supply_response_missing_file_fails(tmp_path, name):
    supply_folder(tmp_path, [8.0] * 4)
    (tmp_path / name).unlink()
    with pytest.raises(datasheet.MeasureError, match="cannot read"):
        datasheet.read_supply_response(tmp_path)


def supply_responses(folder, netlist_scales, corner_scales=(("tt", 1.0), ("ss_cold", 2.0))):
    responses = {}
    for netlist, netlist_scale in netlist_scales:
        responses[netlist] = {}
        for corner, scale in corner_scales:
            run = folder / netlist / corner
            run.mkdir(parents=True)
            supply_folder(run, [value * scale * netlist_scale for value in (8.0, 9.0, 12.0, 16.0)])
            responses[netlist][corner] = datasheet.read_supply_response(run)
    return responses


def test_supply_rejection_table_rows_and_corners(tmp_path):
    responses = supply_responses(tmp_path, (("macro", 3.0), ("blocks", 1.0)))
    text = datasheet.supply_rejection_table(responses, "a run")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows[0] == "| Output | Frequency | Netlist | tt | ss_cold |"
    assert len(rows) == 1 + 4 * 3 * 2
    assert rows[1:7] == [
        "| ISRC0 | 1 kHz | flat macro | 24 | 48 |", "| ISRC0 | 1 kHz | blocks | 8 | 16 |",
        "| ISRC0 | 100 kHz | flat macro | 240 | 480 |", "| ISRC0 | 100 kHz | blocks | 80 | 160 |",
        "| ISRC0 | 10 MHz | flat macro | 2.4e+03 | 4.8e+03 |", "| ISRC0 | 10 MHz | blocks | 800 | 1.6e+03 |",
    ]
    assert "| ISNK1 | 100 kHz | blocks | 160 | 320 |" in rows
    assert "| ISNK1 | 10 MHz | flat macro | 4.8e+03 | 9.6e+03 |" in rows
    assert text.startswith("From a run. ")

    datasheet.draw_supply_rejection(responses, tmp_path / "curve.png")
    assert (tmp_path / "curve.png").stat().st_size > 0


def test_supply_rejection_table_needs_the_same_corners_on_both_netlists(tmp_path):
    responses = supply_responses(tmp_path, (("macro", 1.0), ("blocks", 1.0)))
    del responses["blocks"]["ss_cold"]
    with pytest.raises(datasheet.DatasheetError, match="blocks runs are at tt, not tt, ss_cold"):
        datasheet.supply_rejection_table(responses, "a run")


@pytest.mark.parametrize("frequency, words", [(1e3, "1 kHz"), (100e3, "100 kHz"), (10e6, "10 MHz")])
def test_frequency_words(frequency, words):
    assert datasheet.frequency_words(frequency) == words


FAKE_SIGNOFF = """#!{python}
# Writes a supply rejection run for each corner, three times larger for the macro's configuration.
import sys
from pathlib import Path
sys.path.insert(0, {tests!r})
from test_datasheet import supply_folder
args = sys.argv[1:]
config, corners, out = args[1], args[args.index("--corner") + 1], Path(args[args.index("--out") + 1])
scale = 3.0 if config == {macro!r} else 1.0
for corner in corners.split(","):
    run = out / "spec" / "supply_rejection" / corner
    run.mkdir(parents=True)
    supply_folder(run, [value * scale for value in (8.0, 9.0, 12.0, 16.0)])
"""


def test_supply_rejection_part_runs_both_netlists(tmp_path, monkeypatch):
    fake = tmp_path / "fake_signoff"
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable, tests=str(ROOT / "tests"),
                                        macro=datasheet.MACRO_CONFIG))
    fake.chmod(0o755)
    document = tmp_path / "sheet.md"
    document.write_text("<!-- supply_rejection: generated by doc/datasheet.py -->\n<!-- end supply_rejection -->\n")
    monkeypatch.setattr(datasheet, "RUNS", tmp_path / "runs")
    assert datasheet.main(["supply_rejection", "--signoff", str(fake), "--pictures", str(tmp_path),
                           "--document", str(document), "-j", "1"]) == 0

    text = document.read_text()
    assert "`signoff sim signoff/sitter_bias_macro.toml supply_rejection` for the flat macro" in text
    assert "`signoff sim doc/datasheet.toml supply_rejection` for the blocks" in text
    assert "| ISRC0 | 100 kHz | flat macro | 240 | 240 | 240 | 240 | 240 |" in text
    assert "| ISRC0 | 100 kHz | blocks | 80 | 80 | 80 | 80 | 80 |" in text
    assert (tmp_path / "datasheet_supply_rejection.png").stat().st_size > 0


def test_compliance_without_ramp_fails(tmp_path):
    (tmp_path / "compliance.event").write_text("t_ramp = 1e-3\n")
    for name in OUTPUTS:
        times = grid(100 * US)
        write_table(tmp_path / f"compliance_{name}.txt",
                    {"time": times, "pin": [0.0] * len(times), name: [UA] * len(times)})
    with pytest.raises(datasheet.DatasheetError, match="no ramp"):
        datasheet.read_compliance(tmp_path)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="exited with status 1"):
        datasheet.simulate("false", "doc/datasheet.toml", "noise", ["tt"], tmp_path / "noise")
    with pytest.raises(datasheet.DatasheetError, match="cannot run"):
        datasheet.simulate(str(tmp_path / "missing"), "doc/datasheet.toml", "noise", ["tt"], tmp_path / "noise")


def test_missing_corner_folder_fails(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    model_folder(tmp_path / "tt")
    assert datasheet.main(["startup", "--model-runs", str(tmp_path), "--pictures", str(tmp_path)]) == 1
    assert "ss_cold: run folder is missing" in capsys.readouterr().err


# Generated parts of the datasheet

def test_fill_replaces_only_its_own_part(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("head\n<!-- one: generated by doc/datasheet.py -->\nold\n<!-- end one -->\n"
                        "middle\n<!-- two: generated by doc/datasheet.py -->\nkept\n<!-- end two -->\ntail\n")
    datasheet.fill(document, "one", "new\n")
    assert document.read_text() == ("head\n<!-- one: generated by doc/datasheet.py -->\nnew\n<!-- end one -->\n"
                                    "middle\n<!-- two: generated by doc/datasheet.py -->\nkept\n<!-- end two -->\ntail\n")


@pytest.mark.parametrize("content", [
    "no markers\n",
    "<!-- end one -->\n<!-- one: generated by doc/datasheet.py -->\n",
    "<!-- one: generated by doc/datasheet.py -->\n<!-- one: generated by doc/datasheet.py -->\n<!-- end one -->\n",
])
def test_fill_without_its_markers_fails(tmp_path, content):
    document = tmp_path / "sheet.md"
    document.write_text(content)
    with pytest.raises(datasheet.DatasheetError, match="needs one"):
        datasheet.fill(document, "one", "new\n")
    assert document.read_text() == content


def test_fill_of_a_missing_document_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.fill(tmp_path / "absent.md", "one", "new\n")


def test_power_cycle_times_in_case_order(tmp_path):
    (tmp_path / "post.log").write_text("t_settle_us = 12.5\nreverse_ua = 0.1\niout_ua = 1\n"
                                       "t_settle_us = 30\nt_settle_us = 44.25\n")
    assert datasheet.read_power_cycle(tmp_path) == {"cycle_2u": 12.5, "cycle_10u": 30.0, "cycle_50u": 44.25}


@pytest.mark.parametrize("text, message", [
    ("t_settle_us = 12.5\nt_settle_us = 30\n", "2 start-up times"),
    ("t_settle_us = 12.5\nt_settle_us = nan\nt_settle_us = 44\n", "not measured"),
    ("t_settle_us = 12.5\nt_settle_us = fast\nt_settle_us = 44\n", "not a number"),
])
def test_power_cycle_garbled_fails(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_power_cycle(tmp_path)


def test_power_cycle_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_power_cycle(tmp_path)


def test_model_table_scales_each_parameter(tmp_path):
    names = [name for name, *_ in datasheet.MODEL_PARAMETERS]
    values = {name: 1.0 for name in names}
    values.update({"TAU": 6.3e-6, "LOOP_DELAY": 48e-9, "SRC_LINE": 0.0014, "SLEW": 0.2e6})
    (tmp_path / "model_params.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))
    table = datasheet.model_table({"tt": datasheet.read_model_parameters(tmp_path)}, "a run")
    rows = {line.split(" | ")[1]: line for line in table.splitlines() if line.startswith("| ") and " | " in line}
    assert rows["TAU"].endswith("| us | 6.3 |")
    assert rows["LOOP_DELAY"].endswith("| ns | 48 |")
    assert rows["SRC_LINE"].endswith("| %/V | 0.14 |")
    assert rows["SLEW"].endswith("| V/us | 0.2 |")


def test_model_parameters_missing_one_fails(tmp_path):
    (tmp_path / "model_params.txt").write_text("TAU = 6e-6\n")
    with pytest.raises(datasheet.MeasureError, match="missing"):
        datasheet.read_model_parameters(tmp_path)


def knee_curve(low_knee, high_knee, supply=1.8, step=0.01):
    pins = [index * step for index in range(round(supply / step) + 1)]
    currents = [1.0 * min(1.0, max(0.0, (pin - low_knee + 0.1) / 0.1), max(0.0, (high_knee + 0.1 - pin) / 0.1))
                for pin in pins]
    return {"pin_v": pins, "current_ua": currents}


@pytest.mark.parametrize("low_knee, high_knee", [(0.2, 1.5), (0.4, 1.3)])
def test_compliance_range_known_knees(low_knee, high_knee):
    low, high, reference = datasheet.compliance_range(knee_curve(low_knee, high_knee), 1.8)
    assert reference == pytest.approx(1.0)
    assert low == pytest.approx(low_knee, abs=0.011)
    assert high == pytest.approx(high_knee, abs=0.011)


def test_compliance_table_headroom_by_kind():
    curve = knee_curve(0.2, 1.5)
    curves = {"tt": {name: curve for name in OUTPUTS}}
    text = datasheet.compliance_table(curves, {"tt": 1.8}, "a run")
    assert "| ISRC0 | tt (1.8 V) | 1 | 0.20 to 1.50 | 0.30 |" in text
    assert "| ISNK0 | tt (1.8 V) | 1 | 0.20 to 1.50 | 0.20 |" in text


def test_compliance_sweep_missing_mid_rail_fails():
    curve = {"pin_v": [0.0, 0.1, 0.2], "current_ua": [1.0, 1.0, 1.0]}
    with pytest.raises(datasheet.DatasheetError, match="misses VDD/2"):
        datasheet.compliance_range(curve, 1.8)
