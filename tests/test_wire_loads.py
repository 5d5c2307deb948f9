"""Known-answer checks of layout/wire_loads.py."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_loads"
sys.path.insert(0, str(ROOT / "layout"))

import wire_loads  # noqa: E402

FF = 1e-15


def extractions(folder):
    macro = wire_loads.couplings(folder / "sitter_bias.spice")
    blocks = {block: wire_loads.couplings(folder / f"{block}.spice") for block in wire_loads.BLOCKS}
    return macro, blocks


def loads_of(folder):
    return wire_loads.wire_loads(*extractions(folder))


def copy_of_good(folder):
    for path in (CASES / "good").iterdir():
        shutil.copy(path, folder)
    return folder


def test_coupling_counts_on_both_nets():
    table = wire_loads.couplings(CASES / "good" / "sitter_bias.spice")
    assert table["pcore"]["nbias"] == pytest.approx(20 * FF)
    assert table["nbias"]["pcore"] == pytest.approx(20 * FF)
    assert table["pcore"]["vss"] == pytest.approx(100 * FF)
    assert table["pcore"]["vdd"] == pytest.approx(40 * FF)


def test_each_rail_keeps_its_part():
    rails, _ = loads_of(CASES / "good")
    # two ports of 4 fF to VDD and 10 fF to VSS each, three on VCASP and PWDD; the filter's 500 fF on PBIAS_F
    to_vdd = {"PCORE": 32, "NBIAS": 32, "VCASP": 28, "VCASN": 32, "PBIAS": 32, "PBIAS_F": 492, "PWDD": 28,
              "PWDBD": 32}
    to_vss = {"PCORE": 80, "NBIAS": 80, "VCASP": 70.04, "VCASN": 80.04, "PBIAS": 86, "PBIAS_F": 80,
              "PWDD": 70, "PWDBD": 80}
    assert rails["VDD"] == {net: pytest.approx(value * FF) for net, value in to_vdd.items()}
    assert rails["VSS"] == {net: pytest.approx(value * FF) for net, value in to_vss.items()}


def test_coupling_between_listed_nets_is_the_macros_less_the_blocks():
    _, between = loads_of(CASES / "good")
    assert between == {("PCORE", "NBIAS"): pytest.approx(15 * FF)}


def test_coupling_inside_a_block_cancels():
    macro, blocks = extractions(CASES / "good")
    del macro["nbias"]["xpath_xcore_nr"]
    del blocks["bias_core"]["nbias"]["nr"]
    rails, _ = wire_loads.wire_loads(macro, blocks)
    assert rails["VSS"]["NBIAS"] == pytest.approx(80 * FF)


def test_netlist_lists_every_part_in_femtofarads():
    text = wire_loads.netlist(*loads_of(CASES / "good"), "a test")
    assert ".subckt sitter_bias_wires VDD VSS PCORE NBIAS VCASP VCASN PBIAS PBIAS_F PWDD PWDBD" in text
    assert "cvdd_pcore PCORE VDD 32.0f" in text
    assert "cvss_pcore PCORE VSS 80.0f" in text
    assert "cvdd_pbias_f PBIAS_F VDD 492.0f" in text
    assert "cvss_pbias PBIAS VSS 86.0f" in text
    assert "c_pcore_nbias PCORE NBIAS 15.0f" in text
    assert "c_vcasp_vcasn" not in text


def test_command_line_writes_the_netlist(capsys):
    assert wire_loads.main([str(CASES / "good"), "--source", "a test"]) == 0
    text = capsys.readouterr().out
    assert "from a test; do not edit" in text
    assert text.count("\nc") == 8 + 8 + 1


def test_committed_wires_match_the_top_instance():
    header = [line for line in (ROOT / "cells" / "sitter_bias_wires.spice").read_text().splitlines()
              if line.startswith(".subckt")]
    instance = [line for line in (ROOT / "cells" / "sitter_bias.spice").read_text().splitlines()
                if line.startswith("xwires ")]
    assert len(header) == 1 and len(instance) == 1
    assert header[0].split()[2:] == instance[0].split()[1:-1]
    assert instance[0].split()[-1] == "sitter_bias_wires"


def test_garbled_capacitance_fails():
    with pytest.raises(wire_loads.WireLoadError, match="not a capacitance"):
        loads_of(CASES / "garbled")


def test_short_capacitor_line_fails(tmp_path):
    copy_of_good(tmp_path)
    with (tmp_path / "bias_filter.spice").open("a") as stream:
        stream.write("C9 PBIAS VSS\n")
    with pytest.raises(wire_loads.WireLoadError, match="capacitor line with 3 fields"):
        loads_of(tmp_path)


def test_missing_net_fails(tmp_path):
    copy_of_good(tmp_path)
    text = (tmp_path / "sitter_bias.spice").read_text().replace("pwdbd", "other")
    (tmp_path / "sitter_bias.spice").write_text(text)
    with pytest.raises(wire_loads.WireLoadError, match="pwdbd is missing"):
        loads_of(tmp_path)


def test_missing_port_fails(tmp_path):
    copy_of_good(tmp_path)
    text = (tmp_path / "bias_outputs.spice").read_text().replace("VCASN", "other")
    (tmp_path / "bias_outputs.spice").write_text(text)
    with pytest.raises(wire_loads.WireLoadError, match="port vcasn is missing from the extraction of bias_outputs"):
        loads_of(tmp_path)


@pytest.mark.parametrize("line, message", [
    ("C9 PBIAS VDD 1e-12\n", "PBIAS: the macro gives 968.0 fF less to VDD"),
    ("C9 PBIAS_F VSS 1e-12\n", "PBIAS_F: the macro gives 920.0 fF less to VSS"),
    ("C9 PBIAS PBIAS_F 2e-15\n", "PBIAS: the macro gives 2.0 fF less to PBIAS_F"),
])
def test_block_larger_than_macro_fails(tmp_path, line, message):
    copy_of_good(tmp_path)
    with (tmp_path / "bias_filter.spice").open("a") as stream:
        stream.write(line)
    with pytest.raises(wire_loads.WireLoadError, match=message):
        loads_of(tmp_path)


def test_missing_file_fails_on_the_command_line(tmp_path, capsys):
    assert wire_loads.main([str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err
