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


def loads_of(folder):
    macro = wire_loads.net_capacitance(folder / "sitter_bias.spice")
    blocks = {block: wire_loads.net_capacitance(folder / f"{block}.spice")
              for block in ("bias_core", "bias_startup", "bias_filter", "bias_outputs")}
    return wire_loads.wire_loads(macro, blocks)


def test_coupling_counts_on_both_nets():
    totals = wire_loads.net_capacitance(CASES / "good" / "sitter_bias.spice")
    assert totals["pcore"] == pytest.approx(120 * FF)
    assert totals["nbias"] == pytest.approx(120 * FF)
    assert totals["vcasp"] == pytest.approx(100 * FF)


def test_wire_load_is_macro_less_blocks():
    loads = loads_of(CASES / "good")
    # each block port carries 10 fF; PCORE and NBIAS also get the 20 fF coupling
    expected = {"PCORE": 100, "NBIAS": 100, "VCASP": 70, "VCASN": 80, "PBIAS": 80,
                "PBIAS_F": 80, "PWDD": 70, "PWDBD": 80}
    assert loads == {net: pytest.approx(value * FF) for net, value in expected.items()}


def test_netlist_lists_every_net_in_femtofarads():
    text = wire_loads.netlist(loads_of(CASES / "good"), "a test")
    assert ".subckt sitter_bias_wires VSS PCORE NBIAS VCASP VCASN PBIAS PBIAS_F PWDD PWDBD" in text
    assert "cw1 PCORE VSS 100.0f" in text
    assert "cw3 VCASP VSS 70.0f" in text


def test_garbled_capacitance_fails():
    with pytest.raises(wire_loads.WireLoadError, match="not a capacitance"):
        loads_of(CASES / "garbled")


def test_missing_net_fails(tmp_path):
    for path in (CASES / "good").iterdir():
        shutil.copy(path, tmp_path)
    text = (tmp_path / "sitter_bias.spice").read_text().replace("pwdbd", "other")
    (tmp_path / "sitter_bias.spice").write_text(text)
    with pytest.raises(wire_loads.WireLoadError, match="pwdbd is missing"):
        loads_of(tmp_path)


def test_block_larger_than_macro_fails(tmp_path):
    for path in (CASES / "good").iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / "bias_filter.spice").write_text("C0 PBIAS VSS 1e-12\nC1 PBIAS_F VSS 10e-15\n")
    with pytest.raises(wire_loads.WireLoadError, match="less than its blocks"):
        loads_of(tmp_path)


def test_missing_file_fails_on_the_command_line(tmp_path, capsys):
    assert wire_loads.main([str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err
