"""Write the capacitance of the wires between the blocks, from the macro's and the blocks' extractions.

Each net's wire load is its whole capacitance in the macro's flat extraction less what the blocks'
own extractions give on the ports that it joins, lumped to VSS.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Net between the blocks: its name in the flat macro, and the (block, port) pairs it joins
NETS = {
    "PCORE": ("pcore", [("bias_core", "pcore"), ("bias_startup", "pcore")]),
    "NBIAS": ("nbias", [("bias_core", "nbias"), ("bias_startup", "nbias")]),
    "VCASP": ("vcasp", [("bias_core", "vcasp"), ("bias_startup", "vcasp"), ("bias_outputs", "vcasp")]),
    "VCASN": ("vcasn", [("bias_core", "vcasn"), ("bias_outputs", "vcasn")]),
    "PBIAS": ("xpath_pbias", [("bias_core", "pbias"), ("bias_filter", "pbias")]),
    "PBIAS_F": ("xpath_pbias_f", [("bias_filter", "pbias_f"), ("bias_outputs", "pbias_f")]),
    "PWDD": ("pwdd", [("bias_core", "pwdd"), ("bias_startup", "pwdd"), ("bias_outputs", "pwdd")]),
    "PWDBD": ("pwdbd", [("bias_core", "pwdbd"), ("bias_startup", "pwdbd")]),
}


class WireLoadError(Exception):
    """An extraction is missing, garbled or lacks a net."""


def net_capacitance(path):
    """Total capacitance on each net of an extracted netlist, in farads."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WireLoadError(f"{path}: cannot read: {error.strerror or error}") from None

    totals = defaultdict(float)
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise WireLoadError(f"{path}:{number}: capacitor line with {len(fields)} fields")
        try:
            value = float(fields[3])
        except ValueError:
            raise WireLoadError(f"{path}:{number}: not a capacitance: {fields[3]!r}") from None
        for net in fields[1:3]:
            totals[net.lower()] += value
    return totals


def wire_loads(macro, blocks):
    loads = {}
    for net, (flat_name, ports) in NETS.items():
        if flat_name not in macro:
            raise WireLoadError(f"net {flat_name} is missing from the macro's extraction")
        own = 0.0
        for block, port in ports:
            if port not in blocks[block]:
                raise WireLoadError(f"port {port} is missing from the extraction of {block}")
            own += blocks[block][port]
        load = macro[flat_name] - own
        if load < 0:
            raise WireLoadError(f"{net}: the macro gives {macro[flat_name]:g} F, less than its blocks' {own:g} F")
        loads[net] = load
    return loads


def netlist(loads, source):
    lines = [
        "* sitter_bias_wires: capacitance of the wires between the blocks, lumped to VSS",
        f"* Written by layout/wire_loads.py from {source}; do not edit.",
        "",
        "* The drawn macro has no such elements, so its LVS reference leaves this instance out.",
        ".subckt sitter_bias_wires VSS " + " ".join(NETS),
    ]
    for index, (net, load) in enumerate(loads.items(), 1):
        lines.append(f"cw{index} {net} VSS {load * 1e15:.1f}f")
    lines.append(".ends sitter_bias_wires")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of the extracted netlists (sitter_bias.spice and each block's)")
    parser.add_argument("--source", default="the extraction of the drawn macro",
                        help="words for the header: the run that made the extraction")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        macro = net_capacitance(folder / "sitter_bias.spice")
        blocks = {block: net_capacitance(folder / f"{block}.spice")
                  for block in ("bias_core", "bias_startup", "bias_filter", "bias_outputs")}
        text = netlist(wire_loads(macro, blocks), args.source)
    except WireLoadError as error:
        print(f"wire_loads.py: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
