"""Write the capacitance of the wires between the blocks, from the macro's and the blocks' extractions.

Each net's wire load is its capacitance in the macro's flat extraction less what the blocks' own
extractions give on the ports that it joins, taken apart by where the other plate lies. The part to
VDD, mostly the lower plate of the filter's MIM array over the blocks, stays on VDD, and the part to
VSS stays on VSS.

Coupling between two of the nets listed here is kept as a capacitor between them, since the wires
subcircuit reaches both. Where it comes to less than 0.1 fF, the resolution of the written netlist,
it goes to VSS on both nets instead. Coupling to any other net also goes to VSS. Those are the pins,
which a bench or a chip holds with a driver, and the nets inside the blocks, which the wires
subcircuit cannot reach. The same array couples 10 to 14 fF from some of those inner nets to VDD in
the flat macro, and only the macro's own extraction carries that.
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
BLOCKS = ("bias_core", "bias_startup", "bias_filter", "bias_outputs")
RAILS = ("VDD", "VSS")
LEAST_COUPLING = 0.1e-15


class WireLoadError(Exception):
    """An extraction is missing, garbled or lacks a net."""


def couplings(path):
    """Capacitance between each pair of nets of an extracted netlist, in farads, both ways round."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WireLoadError(f"{path}: cannot read: {error.strerror or error}") from None

    table = defaultdict(lambda: defaultdict(float))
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
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            table[first][second] += value
            table[second][first] += value
    return table


def parts(neighbours, names):
    """One net's capacitance by the other plate: a rail, a listed net (by `names`), else VSS."""
    split = defaultdict(float)
    for other, value in neighbours.items():
        if other.upper() in RAILS:
            split[other.upper()] += value
        else:
            split[names.get(other, "VSS")] += value
    return split


def wire_loads(macro, blocks):
    """Each listed net's wire load to VDD and to VSS, and the couplings between the listed nets."""
    flat_names = {flat_name: net for net, (flat_name, _) in NETS.items()}
    port_names = defaultdict(dict)
    for net, (_, ports) in NETS.items():
        for block, port in ports:
            port_names[block][port] = net

    # macro less blocks, by the other plate
    wire = {}
    for net, (flat_name, ports) in NETS.items():
        if flat_name not in macro:
            raise WireLoadError(f"net {flat_name} is missing from the macro's extraction")
        load = parts(macro[flat_name], flat_names)
        for block, port in ports:
            if port not in blocks[block]:
                raise WireLoadError(f"port {port} is missing from the extraction of {block}")
            for other, value in parts(blocks[block][port], port_names[block]).items():
                load[other] -= value
        wire[net] = load

    # couplings too small to write go to VSS on both nets
    names = list(NETS)
    between = {}
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            value = wire[net].get(other, 0.0)
            require_positive(value, net, other)
            if value >= LEAST_COUPLING:
                between[net, other] = value
            else:
                wire[net]["VSS"] += value
                wire[other]["VSS"] += value

    rails = {rail: {} for rail in RAILS}
    for net in names:
        for rail in RAILS:
            require_positive(wire[net][rail], net, rail)
            rails[rail][net] = max(wire[net][rail], 0.0)
    return rails, between


def require_positive(value, net, other):
    """A part that would be written as negative means a block gives more than the macro."""
    if round(value * 1e15, 1) < 0:
        raise WireLoadError(f"{net}: the macro gives {-value * 1e15:.1f} fF less to {other} than its blocks do")


def netlist(rails, between, source):
    lines = [
        "* sitter_bias_wires: capacitance of the wires between the blocks, to VDD, to VSS and between them",
        f"* Written by layout/wire_loads.py from {source}; do not edit.",
        "",
        "* The drawn macro has no such elements, so its LVS reference leaves this instance out.",
        ".subckt sitter_bias_wires VDD VSS " + " ".join(NETS),
    ]
    for rail in RAILS:
        lines += ["", f"* to {rail}"]
        lines += [f"c{rail.lower()}_{net.lower()} {net} {rail} {value * 1e15:.1f}f"
                  for net, value in rails[rail].items()]
    lines += ["", "* between the nets"]
    lines += [f"c_{net.lower()}_{other.lower()} {net} {other} {value * 1e15:.1f}f"
              for (net, other), value in between.items()]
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
        macro = couplings(folder / "sitter_bias.spice")
        blocks = {block: couplings(folder / f"{block}.spice") for block in BLOCKS}
        text = netlist(*wire_loads(macro, blocks), args.source)
    except WireLoadError as error:
        print(f"wire_loads.py: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
