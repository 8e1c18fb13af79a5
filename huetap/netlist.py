# ----------------------------------------------------------------------
# netlist.py    Schematic netlists from the design record
# ----------------------------------------------------------------------

import sys

from huetap import command, junctions

FOLLOWER_PORTS = ["IN", "OUT", "IBIAS", "VDD", "VSS", "SUB"]


def _number(value):
    return f"{value:.6g}"


def _mos(kit, name, drain, gate, source, bulk, kind, device, drain_even=False, islands=None):
    """One device as m = fingers instances, each with its share of the drawn junctions.

    The drain is on the odd strips of the drawn row unless drain_even;
    islands are the finger counts of the rows it is drawn as, one row of
    all its fingers by default.
    """
    model = kit.devices[kind]
    unit, area = ("u", "p") if kit.devices["mos_units"] == "m" else ("", "")
    share = junctions.instance(kit, device, drain_even, islands, name)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} "
            f"w={_number(device['w_um'])}{unit} l={_number(device['l_um'])}{unit} "
            f"ad={_number(share['ad'])}{area} as={_number(share['as'])}{area} "
            f"pd={_number(share['pd'])}{unit} ps={_number(share['ps'])}{unit} "
            f"m={device['fingers']}")


# ----------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------

def follower(kit, record):
    """Subcircuit text of the probe follower.

    MF sits in its own n-well tied to its source (OUT); MB and MR share a
    well on VDD. MB's finger count sets the mirror ratio against MR. MF
    is one row with its source on the even strips; MB is the mirror's two
    output rows and MR its diode row, sources on their even strips too.
    """
    stage = record["follower"]
    mb = stage["mb"]
    lines = [
        f"* follower for {kit.name}, written by huetap.netlist from the design record",
        f".subckt follower {' '.join(FOLLOWER_PORTS)}",
        _mos(kit, "MF", "VSS", "IN", "OUT", "OUT", "pmos", stage["mf"]),
        _mos(kit, "MB", "OUT", "IBIAS", "VDD", "VDD", "pmos", mb,
             islands=junctions.mirror_islands(mb["fingers"])),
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
# MBOT holds BOT on VSS until GL passes the threshold of the MNP2 and
# MNN2 inverter, and grounds it again only once G is down. Released on a
# delayed TRACK instead, BOT floated while CB charged G, and CB pulled it
# below VSS at the track edge.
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
    "MNP2": ("NR",     "GL",     "VDD", "VDD"),
    "MNN2": ("NR",     "GL",     "VSS", "VSS"),
    "MIP1": ("TRACKB", "TRACK",  "VDD", "VDD"),
    "MIN1": ("TRACKB", "TRACK",  "VSS", "VSS"),
}

T_SWITCH_ONLY = ("MREF", "MSH")

# Where the kit's driver table holds MNC2, it opens MNP2's source while
# TRACK is high. GL stops a threshold below VDD, so MNP2 would otherwise
# conduct into MNN2 through the whole track phase.
CLOCKED_NETS = {
    "MNP2": ("NR",     "GL",     "NP",  "VDD"),
    "MNC2": ("NP",     "TRACK",  "VDD", "VDD"),
}

# A device's source is on the even strips of its row (the bar below it in
# the layout) and its drain on the odd strips, but for these: MS1 is
# turned round, so that S leaves on its middle bar.
DRAIN_BELOW = {"MS1"}


def switch_devices(stage):
    """Each switch device as (name, kind, size, drain, gate, source, bulk, drain_even).

    The series devices' bulk is the stage's body net: VSS, or CB's bottom
    plate BOT where the kit limits the gate-to-bulk voltage.
    """
    t_switch = stage["topology"] == "t_switch"
    body = stage["body"]
    if t_switch:
        devices = [("MS1", "nmos", stage["ms"], "M", "G", "S", body),
                   ("MS2", "nmos", stage["ms"], "HOLD", "G", "M", body)]
    else:
        devices = [("MS", "nmos", stage["ms"], "HOLD", "G", "S", body)]
    driver_nets = dict(DRIVER_NETS)
    if "MNC2" in stage["driver"]:
        driver_nets.update(CLOCKED_NETS)
    for name, nets in driver_nets.items():
        if name in T_SWITCH_ONLY and not t_switch:
            continue
        device = stage["driver"][name]
        devices.append((name, device["kind"], device, *nets))
    return [(*device, device[0] in DRAIN_BELOW) for device in devices]


def _mim(kit, name, top, bottom, units, unit_um):
    unit = "u" if kit.devices["mim_units"] == "m" else ""
    return (f"X{name} {top} {bottom} {kit.devices['mim']} "
            f"w={_number(unit_um)}{unit} l={_number(unit_um)}{unit} m={units}")


def switch(kit, record):
    """Subcircuit text of the bootstrapped switch's transistors.

    CB (CT to BOT) and CREF (REF to VSS) are MIM arrays of the sampler.
    A T-switch puts MS1 and MS2 in series through M, which MSH ties to
    REF while holding; REF follows S through MREF while tracking.
    """
    stage = record["switch"]
    lines = [
        f"* switch for {kit.name}, written by huetap.netlist from the design record",
        f".subckt switch {' '.join(SWITCH_PORTS)}",
    ]
    for name, kind, device, drain, gate, source, bulk, drain_even in switch_devices(stage):
        lines.append(_mos(kit, name, drain, gate, source, bulk, kind, device, drain_even))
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

# Direction and use of each port, which the symbol, the LEF and the
# datasheet share. IBIAS is inout because its reference current is drawn
# out of the pin.
SAMPLER_PORT_KINDS = {
    "IN":    ("input",  "signal"),
    "HOLD":  ("output", "signal"),
    "TRACK": ("input",  "signal"),
    "IBIAS": ("inout",  "signal"),
    "VDD":   ("inout",  "power"),
    "VSS":   ("inout",  "ground"),
    "SUB":   ("inout",  "ground"),
}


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
    try:
        text = CELLS[cell](kit, record)
    except junctions.JunctionError as error:
        sys.exit(f"netlist: {error}")
    out.write_text(text)


if __name__ == "__main__":
    main()
