# ----------------------------------------------------------------------
# netlist.py    Schematic netlists from the design record
# ----------------------------------------------------------------------

from huetap import command

FOLLOWER_PORTS = ["IN", "OUT", "IBIAS", "VDD", "VSS", "SUB"]


def _number(value):
    return f"{value:.6g}"


def _mos(kit, name, drain, gate, source, bulk, kind, device):
    model = kit.devices[kind]
    unit = "u" if kit.devices["mos_units"] == "m" else ""
    return (f"X{name} {drain} {gate} {source} {bulk} {model} "
            f"w={_number(device['w_um'])}{unit} l={_number(device['l_um'])}{unit} "
            f"m={device['fingers']}")


# ----------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------

def follower(kit, record):
    """Subcircuit text of the probe follower.

    MF sits in its own n-well tied to its source (OUT); MB and MR share a
    well on VDD. MB's finger count sets the mirror ratio against MR.
    """
    stage = record["follower"]
    lines = [
        f"* follower for {kit.name}, written by huetap.netlist from the design record",
        f".subckt follower {' '.join(FOLLOWER_PORTS)}",
        _mos(kit, "MF", "VSS", "IN", "OUT", "OUT", "pmos", stage["mf"]),
        _mos(kit, "MB", "OUT", "IBIAS", "VDD", "VDD", "pmos", stage["mb"]),
        _mos(kit, "MR", "IBIAS", "IBIAS", "VDD", "VDD", "pmos", stage["mr"]),
        ".ends follower",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Bench parameters
# ----------------------------------------------------------------------

def bench_parameters(kit, record):
    """Parameters that the shared benches take from the design record."""
    follower = record["follower"]
    lines = [
        f"* bench parameters for {kit.name}, written by huetap.netlist from the design record",
        f".param hold_load={_number(follower['hold_ff'])}f",
        f".param external_load={_number(follower['external_load_ff'])}f",
    ]
    return "\n".join(lines) + "\n"


CELLS = {"follower": follower, "parameters": bench_parameters}


def main(argv=None):
    kit, record, cell, out = command.read("netlist", "Write a cell's netlist or the bench parameters",
                                          CELLS, argv)
    out.write_text(CELLS[cell](kit, record))


if __name__ == "__main__":
    main()
