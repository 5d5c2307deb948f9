"""The macro's LEF abstract as OpenROAD reads it: pins, obstructions and the chip's grid."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
ABSTRACT = ROOT / "build" / "layout" / "sitter_bias.lef"

PINS = {
    "VDD": ("POWER", "INOUT"),
    "VSS": ("GROUND", "INOUT"),
    "PWD": ("SIGNAL", "INPUT"),
    "ISRC0": ("ANALOG", "OUTPUT"),
    "ISRC1": ("ANALOG", "OUTPUT"),
    "ISNK0": ("ANALOG", "OUTPUT"),
    "ISNK1": ("ANALOG", "OUTPUT"),
}
SUPPLIES = ("VDD", "VSS")
ROUTING = ("met1", "met2", "met3", "met4")

# The filter block's outline, which holds the MIM array (um)
ARRAY = (0.0, 0.0, 111.85, 53.1)

# No wire of metal1 to metal4 fits within 0.5 um of a shape (spacing and half the width, in the
# technology LEF). Magic ends each obstruction where the layer's metal ends, which leaves up to
# 1.4 um free inside the left edge on metal2, so the edges are let off by 1.5 um.
REACH = 0.5
EDGE = 1.5

# Metal5 spacing in the technology LEF (um)
MET5_SPACING = 1.6

READ = r"""
read_lef $::env(TECH_LEF)
read_lef $::env(ABSTRACT_LEF)
set db [ord::get_db]
set master [$db findMaster sitter_bias]
if {$master eq "NULL"} {
    error "the abstract has no macro sitter_bias"
}
puts "abstract size [$master getWidth] [$master getHeight] [[$db getTech] getDbUnitsPerMicron]"
foreach mterm [$master getMTerms] {
    puts "abstract pin [$mterm getName] [$mterm getSigType] [$mterm getIoType]"
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            puts "abstract shape [$mterm getName] [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
    }
}
foreach box [$master getObstructions] {
    puts "abstract obstruction [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
puts "abstract end"
"""

# A chip's grid over the placed macro: metal4 and metal5 straps, joined to the macro's supply pins
GRID = r"""
read_lef $::env(TECH_LEF)
read_lef $::env(ABSTRACT_LEF)
read_verilog $::env(TOP_VERILOG)
link_design top
initialize_floorplan -die_area {0 0 400 400} -core_area {20 20 380 380} -site unithd
place_inst -name bias -location {100 100} -status FIRM
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 50 -offset 10
add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 20 -offset 5
add_pdn_connect -grid core -layers {met4 met5}
define_pdn_grid -macro -instances bias -name macro
add_pdn_connect -grid macro -layers {met4 met5}
pdngen

set block [ord::get_db_block]
foreach iterm [[$block findInst bias] getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL"} {
        continue
    }
    set pin [$iterm getBBox]
    set vias 0
    foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
            if {[$wire isVia] && [$wire xMin] >= [$pin xMin] && [$wire xMax] <= [$pin xMax]
                    && [$wire yMin] >= [$pin yMin] && [$wire yMax] <= [$pin yMax]} {
                incr vias
            }
        }
    }
    puts "abstract grid [[$iterm getMTerm] getName] $vias"
}
puts "abstract end"
"""


class AbstractError(Exception):
    pass


def run_openroad(script, lef, folder, **variables):
    if not shutil.which("openroad"):
        raise AbstractError("openroad is not on PATH")
    lef = Path(lef)
    if not lef.is_file():
        raise AbstractError(f"{lef} is missing (make build/layout/sitter_bias.lef writes it)")
    tech = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    if not tech.is_file():
        raise AbstractError(f"the kit's technology LEF {tech} is missing")

    path = Path(folder) / "script.tcl"
    path.write_text(script)
    environment = dict(os.environ, TECH_LEF=str(tech), ABSTRACT_LEF=str(lef.resolve()), **variables)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise AbstractError(f"openroad failed on {lef}:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(text):
    abstract = {"size": None, "pins": {}, "shapes": [], "obstructions": [], "grid": {}}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "abstract":
            continue
        try:
            kind, values = words[1], words[2:]
            if kind == "size":
                width, height, dbu = map(int, values)
                abstract["size"] = (width / dbu, height / dbu)
                abstract["dbu"] = dbu
            elif kind == "pin":
                name, use, direction = values
                abstract["pins"][name] = (use, direction)
            elif kind == "shape":
                name, layer, *corners = values
                abstract["shapes"].append((name, layer, microns(corners, abstract["dbu"])))
            elif kind == "obstruction":
                layer, *corners = values
                abstract["obstructions"].append((layer, microns(corners, abstract["dbu"])))
            elif kind == "grid":
                name, vias = values
                abstract["grid"][name] = int(vias)
            elif kind == "end" and not values:
                ended = True
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise AbstractError(f"cannot read OpenROAD's line: {line}") from None
    if not ended:
        raise AbstractError("OpenROAD's output ends early")
    return abstract


def microns(corners, dbu):
    x1, y1, x2, y2 = map(int, corners)
    return (x1 / dbu, y1 / dbu, x2 / dbu, y2 / dbu)


def read_abstract(lef, folder):
    abstract = parse(run_openroad(READ, lef, folder))
    if abstract["size"] is None:
        raise AbstractError("OpenROAD gave no size of the macro")
    return abstract


# Rectangles

def grow(rect, distance):
    x1, y1, x2, y2 = rect
    return (x1 - distance, y1 - distance, x2 + distance, y2 + distance)


def inside(rect, area):
    return area[0] <= rect[0] and area[1] <= rect[1] and rect[2] <= area[2] and rect[3] <= area[3]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def free_point(area, rects):
    """A point of area outside every rect, or None."""
    xs = sorted({area[0], area[2], *(x for r in rects for x in (r[0], r[2]) if area[0] < x < area[2])})
    ys = sorted({area[1], area[3], *(y for r in rects for y in (r[1], r[3]) if area[1] < y < area[3])})
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            if not any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects):
                return (round(x, 3), round(y, 3))
    return None


# Checks

def outline(abstract):
    return (0.0, 0.0, *abstract["size"])


def pin_problems(abstract):
    problems = []
    for name, expected in PINS.items():
        found = abstract["pins"].get(name)
        if found is None:
            problems.append(f"{name} is missing")
        elif found != expected:
            problems.append(f"{name} is {' '.join(found)}, not {' '.join(expected)}")
    for name in sorted(abstract["pins"].keys() - PINS.keys()):
        problems.append(f"{name} is not a pin of the macro")
    for name in sorted(abstract["pins"]):
        if not any(shape[0] == name for shape in abstract["shapes"]):
            problems.append(f"{name} has no shape")
    for name, layer, rect in abstract["shapes"]:
        if not inside(rect, outline(abstract)):
            problems.append(f"{name} has a {layer} shape {rect} outside the outline")
    return problems


def obstruction_problems(abstract):
    problems = []
    for layer, rect in abstract["obstructions"]:
        if not inside(rect, outline(abstract)):
            problems.append(f"a {layer} obstruction {rect} is outside the outline")
    x1, y1, x2, y2 = outline(abstract)
    interior = (x1 + EDGE, y1 + EDGE, x2 - EDGE, y2 - EDGE)
    for layer in ROUTING:
        shapes = [rect for name, pin_layer, rect in abstract["shapes"] if pin_layer == layer]
        shapes += [rect for obstruction_layer, rect in abstract["obstructions"] if obstruction_layer == layer]
        point = free_point(interior, [grow(rect, REACH) for rect in shapes])
        if point is not None:
            problems.append(f"{layer} is free for a wire at {point}")
    return problems


def metal5_problems(abstract):
    problems = []
    obstructions = [rect for layer, rect in abstract["obstructions"] if layer == "met5"]
    point = free_point(ARRAY, obstructions)
    if point is not None:
        problems.append(f"met5 is free over the array at {point}")
    for name, layer, rect in abstract["shapes"]:
        if name in SUPPLIES and layer.startswith("met") and \
                any(overlap(grow(rect, MET5_SPACING), o) for o in obstructions):
            problems.append(f"a met5 obstruction comes within {MET5_SPACING} um of {name}")
    return problems


def problems(abstract):
    return pin_problems(abstract) + obstruction_problems(abstract) + metal5_problems(abstract)


# The built abstract

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return read_abstract(ABSTRACT, tmp_path_factory.mktemp("abstract"))


def test_pins_have_use_and_direction(built):
    assert pin_problems(built) == []


def test_metal1_to_metal4_obstructed(built):
    assert obstruction_problems(built) == []


def test_metal5_obstructed_over_array_and_open_over_supplies(built):
    assert metal5_problems(built) == []


def test_grid_reaches_both_supplies_from_metal5(tmp_path):
    top = tmp_path / "top.v"
    top.write_text("module top ();\n  sitter_bias bias ();\nendmodule\n")
    grid = parse(run_openroad(GRID, ABSTRACT, tmp_path, TOP_VERILOG=str(top)))["grid"]
    assert set(grid) == set(SUPPLIES)
    assert all(vias > 0 for vias in grid.values()), grid


# Wrong inputs

def test_vdd_without_use_fails(tmp_path):
    abstract = read_abstract(CASES / "vdd_without_use.lef", tmp_path)
    assert problems(abstract) == ["VDD is SIGNAL INOUT, not POWER INOUT"]


def test_missing_abstract_fails(tmp_path):
    with pytest.raises(AbstractError, match="is missing"):
        read_abstract(tmp_path / "sitter_bias.lef", tmp_path)


def test_garbled_output_fails():
    with pytest.raises(AbstractError, match="cannot read"):
        parse("abstract size 125300 94100 1000\nabstract pin VDD POWER\nabstract end\n")


def test_output_without_end_fails():
    with pytest.raises(AbstractError, match="ends early"):
        parse("abstract size 125300 94100 1000\nabstract pin VDD POWER INOUT\n")
