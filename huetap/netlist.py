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
# Switch
# ----------------------------------------------------------------------

SWITCH_PORTS = ["S", "HOLD", "TRACK", "VDD", "VSS", "CT", "BOT", "REF"]

# Drain, gate, source and bulk of each driver device. The pocket holds
# three p-wells: VSS, CB's bottom plate BOT and the pull-down node Z, so
# that no NMOS diffusion or gate sees the boosted gate G against VSS.
DRIVER_NETS = {
    "MCH":  ("CT",     "G",      "VDD", "CT"),
    "MTOP": ("G",      "X",      "CT",  "CT"),
    "MXP":  ("X",      "TRACK",  "VDD", "VDD"),
    "MXS":  ("X",      "TRACK",  "BOT", "BOT"),
    "MBIN": ("BOT",    "G",      "S",   "BOT"),
    "MREF": ("REF",    "TRACK",  "S",   "VSS"),
    "MSH":  ("M",      "TRACKB", "REF", "VSS"),
    "MGC":  ("G",      "VDD",    "Z",   "Z"),
    "MLIM": ("G",      "VDD",    "GL",  "Z"),
    "MGD":  ("Z",      "TRACKB", "VSS", "VSS"),
    "MBOT": ("BOT",    "NR",     "VSS", "VSS"),
    "MNP1": ("N1",     "TRACKD", "VDD", "VDD"),
    "MNP2": ("NR",     "GL",     "N1",  "VDD"),
    "MNN1": ("NR",     "TRACKD", "VSS", "VSS"),
    "MNN2": ("NR",     "GL",     "VSS", "VSS"),
    "MIP1": ("TRACKB", "TRACK",  "VDD", "VDD"),
    "MIN1": ("TRACKB", "TRACK",  "VSS", "VSS"),
    "MIP2": ("TRACKD", "TRACKB", "VDD", "VDD"),
    "MIN2": ("TRACKD", "TRACKB", "VSS", "VSS"),
}

T_SWITCH_ONLY = ("MREF", "MSH")


def _mim(kit, name, top, bottom, units, unit_um):
    return (f"X{name} {top} {bottom} {kit.devices['mim']} "
            f"w={_number(unit_um)} l={_number(unit_um)} m={units}")


def switch(kit, record):
    """Subcircuit text of the bootstrapped switch's transistors.

    CB (CT to BOT) and CREF (REF to VSS) are MIM arrays of the sampler.
    A T-switch puts MS1 and MS2 in series through M, which MSH ties to
    REF while holding; REF follows S through MREF while tracking.
    """
    stage = record["switch"]
    t_switch = stage["topology"] == "t_switch"
    lines = [
        f"* switch for {kit.name}, written by huetap.netlist from the design record",
        f".subckt switch {' '.join(SWITCH_PORTS)}",
    ]
    if t_switch:
        lines += [_mos(kit, "MS1", "M", "G", "S", "VSS", "nmos", stage["ms"]),
                  _mos(kit, "MS2", "HOLD", "G", "M", "VSS", "nmos", stage["ms"])]
    else:
        lines.append(_mos(kit, "MS", "HOLD", "G", "S", "VSS", "nmos", stage["ms"]))
    for name, nets in DRIVER_NETS.items():
        if name in T_SWITCH_ONLY and not t_switch:
            continue
        device = stage["driver"][name]
        lines.append(_mos(kit, name, *nets, device["kind"], device))
    lines.append(".ends switch")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Hold capacitor and sampler
# ----------------------------------------------------------------------

def cap_array(kit, record):
    """CH: the array's active units in parallel; its dummies sit on VSS."""
    hold = record["switch"]["hold"]
    lines = [
        f"* cap_array for {kit.name}, written by huetap.netlist from the design record",
        ".subckt cap_array TOP VSS",
        _mim(kit, "CH", "TOP", "VSS", hold["units"], hold["unit_um"]),
        ".ends cap_array",
    ]
    return "\n".join(lines) + "\n"


SAMPLER_PORTS = ["IN", "HOLD", "TRACK", "IBIAS", "VDD", "VSS", "SUB"]


def sampler(kit, record):
    stage = record["switch"]
    unit = stage["hold"]["unit_um"]
    lines = [
        f"* sampler for {kit.name}, written by huetap.netlist from the design record",
        f".subckt sampler {' '.join(SAMPLER_PORTS)}",
        "Xfollower IN S IBIAS VDD VSS SUB follower",
        "Xswitch S HOLD TRACK VDD VSS CT BOT REF switch",
        "Xhold HOLD VSS cap_array",
        _mim(kit, "CB", "CT", "BOT", stage["bootstrap"]["units"], unit),
    ]
    if stage["topology"] == "t_switch":
        lines.append(_mim(kit, "CREF", "REF", "VSS", stage["reference"]["units"], unit))
    lines.append(".ends sampler")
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


CELLS = {"follower": follower, "switch": switch, "cap_array": cap_array, "sampler": sampler,
         "parameters": bench_parameters}


def main(argv=None):
    kit, record, cell, out = command.read("netlist", "Write a cell's netlist or the bench parameters",
                                          CELLS, argv)
    out.write_text(CELLS[cell](kit, record))


if __name__ == "__main__":
    main()
