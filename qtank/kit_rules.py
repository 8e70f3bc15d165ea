import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_LIMIT_UM = 20.0
DISTANCE_STEP_UM = 0.05


class WideRule(NamedTuple):
    layer: str
    width_um: float
    run_um: float
    space_um: float


# SG13G2 layout rules: space beside a wide line
WIDE_RULES = [
    WideRule("Metal1", 0.3, 1.0, 0.22),
    *[WideRule(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[WideRule(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")],
    WideRule("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(ValueError):
    pass


def load(path, top=None):
    """Flat copy of the top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable layout: {error}") from error
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latchup_distance_um(layout, cell):
    """Largest distance from any part of an N+ area outside a well to the
    nearest substrate tie (rule LU.b). Zero when there is no such N+ area."""
    active = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL)
    implant = region(layout, cell, PSD)
    contacts = region(layout, cell, CONT)
    n_plus = (active - implant) - well
    ties = ((active & implant) - well).interacting(contacts)
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        raise LayoutError("the layout has N+ outside a well and no substrate tie")

    def covered(distance_um):
        grow = int(round(distance_um / layout.dbu))
        return (n_plus - ties.sized(grow)).is_empty()

    low, high = 0.0, DISTANCE_STEP_UM
    while not covered(high):
        low, high = high, high * 2
    while high - low > DISTANCE_STEP_UM:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_space_violations(layout, cell, rule):
    """Edge pairs closer than the rule's space, over a run longer than its
    run, where at least one side belongs to a part wider than its width."""
    metal = region(layout, cell, METALS[rule.layer])
    if metal.is_empty():
        return []
    to_dbu = 1 / layout.dbu
    half = int(math.floor(rule.width_um * to_dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(int(round(rule.space_um * to_dbu)), False, db.Metrics.Projection,
                              None, int(round(rule.run_um * to_dbu)) + 1, None)
    beside = wide.sized(1)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            inside = db.Edges([edge]).inside_part(beside)
            if inside.length() > rule.run_um * to_dbu:
                found.append(pair)
                break
    return found


def extracted_devices(netlist, name):
    """Device count of the subcircuit of that name in a netlist extracted from
    the layout, so that the figures are known to belong to the drawn cell."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LayoutError(f"{netlist} does not exist")
    lines = netlist.read_text().splitlines()
    if not any("extracted" in line.lower() for line in lines if line.startswith("*")):
        raise LayoutError(f"{netlist} is not an extracted netlist")
    inside, devices = False, 0
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return devices
        elif inside and words and words[0][0] in "xm":
            devices += 1
    raise LayoutError(f"{netlist} has no subcircuit {name}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m qtank.kit_rules LAYOUT.gds NETLIST", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[0])
        devices = extracted_devices(argv[1], cell.name)
        print(f"note: {cell.name} has {devices} devices in {argv[1]}")
        distance = latchup_distance_um(layout, cell)
        total = 0
        for rule in WIDE_RULES:
            pairs = wide_space_violations(layout, cell, rule)
            total += len(pairs)
            for pair in pairs[:5]:
                box = pair.bbox()
                print(f"note: {rule.layer} wider than {rule.width_um} um spaced under {rule.space_um} um "
                      f"at ({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})")
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: N+ outside a well lies at most {distance:.2f} um from a substrate tie "
          f"(limit {LATCHUP_LIMIT_UM} um)")
    print(f"lub_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
