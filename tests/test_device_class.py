"""Every MOS device of the shipped netlists is of the kit's 1.8 V family."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "device_class"
EXTRACTED = ROOT / "build" / "extracted"

# The drawn blocks and the macro extracted flat, as `make wires` leaves them
DRAWN = ("bias_core", "bias_startup", "bias_filter", "bias_outputs", "sitter_bias")

KIT = "sky130_fd_pr__"
FAMILY = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"}
MOS = re.compile(r"(special_)?[np]fet_")
OTHER_KIT = re.compile(r"(res_|cap_|pnp_|npn_|diode_)")


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def instances(path):
    """(line, name, model) of every subcircuit and MOS instance."""
    found = []
    for number, text in logical_lines(path):
        tokens = text.split()
        if tokens[0][0] not in "xXmM":
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise NetlistError(f"{path}:{number}: no nodes and model in '{text}'")
        found.append((number, tokens[0], plain[-1]))
    return found


def subcircuits(paths):
    names = set()
    for path in paths:
        for _, text in logical_lines(path):
            tokens = text.split()
            if tokens[0].lower() == ".subckt":
                if len(tokens) < 2:
                    raise NetlistError(f"{path}: .subckt with no name")
                names.add(tokens[1].lower())
    return names


def departures(paths):
    """Every MOS instance outside the 1.8 V family, as 'file:line name model'.

    A model that is neither a subcircuit of these files nor a device of the kit is an error,
    since its class can't be told."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise NetlistError("no netlist given")
    for path in paths:
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
    own = subcircuits(paths)
    found = []
    for path in paths:
        for number, name, model in instances(path):
            if model.lower() in own:
                continue
            if not model.startswith(KIT):
                raise NetlistError(f"{path}:{number}: {name} names an unknown model {model}")
            device = model[len(KIT):]
            if MOS.match(device):
                if device not in FAMILY:
                    found.append(f"{path.name}:{number} {name} {device}")
            elif not OTHER_KIT.match(device):
                raise NetlistError(f"{path}:{number}: {name} is a kit device of no known kind, {device}")
    return found


# The shipped netlists

def test_schematics_are_1v8():
    assert departures(sorted((ROOT / "cells").glob("*.spice"))) == []


def test_extracted_netlists_are_1v8():
    paths = [EXTRACTED / f"{cell}.spice" for cell in DRAWN]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"run `make wires` first; missing {missing}"
    assert departures(paths) == []


# Known answers

def test_family_passes():
    assert departures([CASES / "family.spice"]) == []


def test_thick_and_high_voltage_devices_found():
    assert departures([CASES / "other_classes.spice"]) == [
        "other_classes.spice:4 xk1 pfet_g5v0d10v5",
        "other_classes.spice:8 X3 nfet_05v0_nvt",
        "other_classes.spice:10 M1 pfet_g5v0d10v5",
    ]


# Inputs that must fail

@pytest.mark.parametrize("names, message", [
    (["unknown_model.spice"], "unknown model"),
    (["no_model.spice"], "no nodes and model"),
    (["unknown_kit_device.spice"], "no known kind"),
    (["absent.spice"], "no such netlist"),
    ([], "no netlist given"),
])
def test_bad_input_fails(names, message):
    with pytest.raises(NetlistError, match=message):
        departures([CASES / name for name in names])
