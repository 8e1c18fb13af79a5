# ----------------------------------------------------------------------
# cap_array.py    Hold capacitor CH with its dummy ring
# ----------------------------------------------------------------------

import math

import klayout.db as db

from huetap.primitives import Part, mim_array

PORTS = ["TOP", "VSS"]


def cap_array(kit, record, layout):
    hold = record["switch"]["hold"]
    units = hold["units"]
    side = math.isqrt(units)
    if side * side != units:
        raise ValueError(f"CH of {units} units is not a square block")

    part = Part(kit, layout, "cap_array")
    array = mim_array(kit, layout, hold["unit_um"], side, side, dummy_ring=True, landing=True,
                      name="cap_array_units")
    ports = part.place(array)
    edge = array.outline

    # ------------------------------------------------------------------
    # Ports on metal at the edges
    # ------------------------------------------------------------------

    label = kit.dbu_up(0.5)

    # TOP on its landing pad inside the array, where HOLD comes up
    top = ports["TOP"]
    part.label("TOP", top.layer, top.box)

    # VSS on the rim of the bottom plate, clear of every unit
    plate = ports["BOTTOM"]
    rim = kit.rule_dbu("mim.bottom_enclosure")
    middle = plate.box.center().y
    part.label("VSS", plate.layer, db.Box(edge.left, middle - label, edge.left + rim, middle + label))

    part.box("boundary", edge)
    return part
