# ----------------------------------------------------------------------
# leakage_paths.py    Leakage paths out of HOLD in hold mode
# ----------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from huetap import kits, spice  # noqa: E402
import sweep_devices  # noqa: E402

# ----------------------------------------------------------------------
# Trace conditions
# ----------------------------------------------------------------------

# The droop bench's hold edge falls at 70 ns, and its window runs from
# 2 ns to 202 ns after it. The trace reads the currents in the middle.
INPUT_V        = -0.16
HOLD_EDGE_NS   = 70.0
TRACE_AFTER_NS = 100.0
WINDOW_NS      = 200.0
SLOPE_SPAN_NS  = 20.0
EDGE_SLACK_NS  = 1.0
BOLTZMANN      = 1.380649e-23
CHARGE         = 1.602176634e-19

# Nets by their names in the extracted sampler
NETS = {"HOLD": "hold", "M": "xswitch_m", "REF": "ref", "S": "s", "G": "xswitch_g", "BOT": "bot"}

# Operating-point outputs of each kit's MOS model, and the instance
# inside the kit's device subcircuit.
MODELS = {
    "sg13g2": {
        "instance": {"nmos": "n.xdut.{device}.nsg13_lv_nmos", "pmos": "n.xdut.{device}.nsg13_lv_pmos"},
        "outputs":  {"drain": "ide", "source": "ise", "gate": "ige", "bulk": "ibe", "channel": "ids",
                     "drain_junction": "ijd", "source_junction": "ijs", "gidl": "igidl", "gisl": "igisl",
                     "gm": "gm", "gmb": "gmb", "gds": "gds", "vth": "vth", "orientation": "sdint"},
    },
}

# One finger drawn many times at the traced bias, each with its own draw
MISMATCH_SAMPLES = 400
MISMATCH_SEED    = 4003


class LeakageError(Exception):
    pass


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def bench_files(folder):
    """The droop bench's deck and extracted cells in a signoff sim folder."""
    runs = sorted(pathlib.Path(folder).glob("spec/droop/*/run.sp"))
    if len(runs) != 1:
        raise LeakageError(f"{folder} holds {len(runs)} droop runs, not one; run "
                           f"'signoff sim signoff/sampler_KIT.toml droop --corner ff_cold_high --samples 0'")
    deck = runs[0]
    cells = deck.parent / "cells.spice"
    if not cells.is_file():
        raise LeakageError(f"{cells} is missing")
    return deck, cells


def header(deck_text):
    """The deck up to its control block, less the held input's level."""
    if deck_text.count(".control") != 1:
        raise LeakageError("the droop deck has no single control block")
    return deck_text.split(".control")[0]


def devices(cells_text, kit):
    """MOS devices of the extracted sampler as {name: (kind, d, g, s, b, w, l)}."""
    kinds = {kit.devices["nmos"]: "nmos", kit.devices["pmos"]: "pmos"}
    found, inside = {}, False
    for line in spice.logical_lines(cells_text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "sampler"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5] in kinds:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise LeakageError(f"device {words[0]} has no w or l")
            found[words[0].lower()] = (kinds[words[5]], *[net.lower() for net in words[1:5]],
                                       sizes["w"], sizes["l"])
    if not found:
        raise LeakageError("the extracted cells hold no sampler MOS device")
    return found


def capacitor_units(cells_text, kit):
    """MIM units of the extracted sampler by the net of their top plate."""
    units = {}
    for line in spice.logical_lines(cells_text):
        words = line.split()
        if len(words) > 3 and words[0][0] in "Xx" and words[3] == kit.devices["mim"]:
            top = words[1].lower()
            units[top] = units.get(top, 0) + 1
    return units


def on_nets(found, nets):
    """Devices with a drain, source or bulk on one of nets."""
    return {name: device for name, device in found.items()
            if {device[1], device[3], device[4]} & set(nets)}


# ----------------------------------------------------------------------
# Trace deck
# ----------------------------------------------------------------------

def trace_deck(deck_text, kit, traced):
    model = MODELS[kit.name]
    outputs = " ".join(model["outputs"].values())
    stop = HOLD_EDGE_NS + TRACE_AFTER_NS
    nodes = " ".join(f"v(xdut.{net})" if net != "hold" else "v(hold)" for net in NETS.values())
    lines = [f"alter vin dc = {INPUT_V}",
             f"tran 100p {stop:g}n",
             "let track_level = v(track) / v(vdd)",
             "meas tran hold_edge when track_level=0.5 fall=2",
             "set wr_singlescale",
             f"wrdata nodes.txt {nodes}"]
    for name, (kind, *_rest) in traced.items():
        lines += [f"echo trace device {name}",
                  f"show {model['instance'][kind].format(device=name)} : {outputs}"]
    return header(deck_text) + spice.control(lines) + "\n.end\n"


def shown(output, traced, kit):
    """The operating-point outputs that show printed for each traced device."""
    names = set(MODELS[kit.name]["outputs"].values())
    found, current = {}, None
    for line in output.splitlines():
        marker = re.match(r"^trace device (\S+)\s*$", line)
        if marker:
            current = marker.group(1).lower()
            found[current] = {}
            continue
        words = line.split()
        if current and len(words) == 2 and words[0] in names:
            try:
                found[current][words[0]] = float(words[1])
            except ValueError:
                raise LeakageError(f"device {current}: {words[0]} reads '{words[1]}'") from None
    for name in traced:
        missing = names - set(found.get(name, {}))
        if missing:
            raise LeakageError(f"device {name}: show printed no {', '.join(sorted(missing))}")
    return found


def levels(path, edge_s):
    """Node levels before the hold edge, at the window's start and at the trace."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 1 + len(NETS):
        raise LeakageError(f"{path} does not hold time and {len(NETS)} nodes")
    time = data[:, 0]

    def at(seconds):
        return {name: float(numpy.interp(seconds, time, data[:, 1 + index]))
                for index, name in enumerate(NETS)}

    end = time[-1]
    span = time >= end - SLOPE_SPAN_NS * 1e-9
    slope = numpy.polyfit(time[span], data[span, 1 + list(NETS).index("HOLD")], 1)[0]
    return {"before_edge": at(edge_s - 1e-9), "window_start": at(edge_s + 2e-9), "trace": at(end),
            "hold_slope_v_s": float(slope)}


# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------

def pair_name(device, nets):
    """A device's place by the nets on its drain and source, HOLD or M first."""
    names = {net: name for name, net in nets.items()}
    ends = sorted(names.get(net, net) for net in (device[1], device[3]))
    order = {"HOLD": 0, "M": 1, "REF": 2, "S": 3, "G": 4, "BOT": 5}
    return "-".join(sorted(ends, key=lambda end: (order.get(end, 9), end)))


def paths(traced, operating, kit, nets=NETS):
    """Current into each traced net from each device, split by mechanism.

    A positive current flows out of the device into the net.
    """
    keys = MODELS[kit.name]["outputs"]
    rows = []
    for name, device in sorted(traced.items(), key=lambda item: int(re.sub(r"\D", "", item[0]) or 0)):
        kind, drain, gate, source, bulk, width, length = device
        found = dict(operating[name])

        # PSP gives its drain and source figures in its own orientation,
        # which is swapped where the netlist's source sits higher.
        if found[keys["orientation"]] < 0:
            for first, second in (("drain", "source"), ("drain_junction", "source_junction"),
                                  ("gidl", "gisl")):
                found[keys[first]], found[keys[second]] = found[keys[second]], found[keys[first]]
        into = {}
        for terminal, net in (("drain", drain), ("source", source), ("bulk", bulk)):
            if net in nets.values():
                into[net] = into.get(net, 0.0) - found[keys[terminal]]
        rows.append({
            "device":      name.upper(),
            "kind":        kind,
            "pair":        pair_name(device, nets),
            "terminals":   {"drain": drain, "gate": gate, "source": source, "bulk": bulk},
            "w":           width,
            "l":           length,
            "into_pa":     {net: value * 1e12 for net, value in into.items()},
            "channel_pa":  found[keys["channel"]] * 1e12,
            "junction_pa": {"drain": found[keys["drain_junction"]] * 1e12,
                            "source": found[keys["source_junction"]] * 1e12},
            "gate_pa":     found[keys["gate"]] * 1e12,
            "gidl_pa":     (found[keys["gidl"]] + found[keys["gisl"]]) * 1e12,
            "gm_over_id":  found[keys["gm"]] / abs(found[keys["channel"]]) if found[keys["channel"]] else 0.0,
            "source_gm_over_id": ((found[keys["gm"]] + found[keys["gmb"]])
                                  / abs(found[keys["channel"]]) if found[keys["channel"]] else 0.0),
        })
    return rows


def split(rows):
    """Current into HOLD and into the midpoint node (M with REF), by device pair."""
    found = {}
    for row in rows:
        for net, value in row["into_pa"].items():
            node = "HOLD" if net == NETS["HOLD"] else "MIDPOINT" if net in (NETS["M"], NETS["REF"]) else None
            if node:
                pairs = found.setdefault(node, {})
                pairs[row["pair"]] = pairs.get(row["pair"], 0.0) + value
    for node in ("HOLD", "MIDPOINT"):
        if node not in found:
            raise LeakageError(f"no traced device reaches {node}")
    return found


# ----------------------------------------------------------------------
# Mismatch of one hold-side finger
# ----------------------------------------------------------------------

def mismatch_deck(kit, process, temp_c, device, bias):
    kind, *_nets, width, length = device
    lines = [f"* hold-side finger leakage over {MISMATCH_SAMPLES} draws",
             sweep_devices.mismatch_library(kit, process),
             f".temp {temp_c:g}",
             f".option seed={MISMATCH_SEED}",
             f"Vdrain drain 0 {bias['drain']:.6f}",
             f"Vsource source 0 {bias['source']:.6f}",
             f"Vgate gate 0 {bias['gate']:.6f}",
             f"Vbulk bulk 0 {bias['bulk']:.6f}"]
    names = []
    for draw in range(MISMATCH_SAMPLES):
        lines += [f"Vd{draw} drain d{draw} 0",
                  f"X{draw} d{draw} gate source bulk {kit.devices[kind]} w={width} l={length}"]
        names.append(f"i(vd{draw})")
    lines.append(spice.control(["set numdgt=10", "op", *[f"print {name}" for name in names]]))
    return "\n".join(lines) + "\n.end\n", names


def log_sigma(output, names):
    """Spread of the natural log of the printed currents."""
    found = spice.values(output, names, where="finger mismatch")
    currents = numpy.array([abs(found[name]) for name in names])
    if numpy.any(currents <= 0):
        raise LeakageError("a finger's leakage is not a current")
    if 2 * len(set(currents.tolist())) < len(currents):
        raise LeakageError("the mismatch draws do not differ")
    return float(numpy.std(numpy.log(currents), ddof=1)), float(numpy.mean(currents))


# ----------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------

def trace(kit, folder, work, condition):
    deck_path, cells_path = bench_files(folder)
    deck_text, cells_text = deck_path.read_text(), cells_path.read_text()
    traced = on_nets(devices(cells_text, kit), (NETS["HOLD"], NETS["M"], NETS["REF"]))

    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(cells_text)
    output = spice.run(kit, work, "trace", trace_deck(deck_text, kit, traced))
    edge = spice.values(output, ["hold_edge"], where="trace")["hold_edge"]
    if abs(edge * 1e9 - HOLD_EDGE_NS) > EDGE_SLACK_NS:
        raise LeakageError(f"the hold edge falls at {edge * 1e9:.2f} ns, not {HOLD_EDGE_NS:g} ns")
    operating = shown(output, traced, kit)
    rows = paths(traced, operating, kit)
    found = levels(work / "nodes.txt", edge)

    # one hold-side finger at its traced bias
    hold_side = [row for row in rows if row["pair"] == "HOLD-M"]
    if not hold_side:
        raise LeakageError("no device joins HOLD and M")
    first = traced[hold_side[0]["device"].lower()]
    trace_levels = found["trace"]
    node_level = {net: trace_levels[name] for name, net in NETS.items()}
    node_level["vss"] = 0.0
    bias = {}
    for terminal, net in zip(("drain", "gate", "source", "bulk"), first[1:5]):
        if net not in node_level:
            raise LeakageError(f"the hold-side finger's {terminal} is on {net}, which the trace does not read")
        bias[terminal] = node_level[net]
    text, names = mismatch_deck(kit, condition["process"], condition["temp_c"], first, bias)
    sigma, mean = log_sigma(spice.run(kit, work, "mismatch", text), names)

    temperature = condition["temp_c"] + 273.15
    units = capacitor_units(cells_text, kit)
    return {
        "kit":          kit.name,
        "generator":    "tools/leakage_paths.py",
        "design":       {"hold_units": units.get(NETS["HOLD"], 0), "reference_units": units.get(NETS["REF"], 0),
                         "hold_side_fingers": len(hold_side)},
        "condition":    dict(condition, input_v=INPUT_V, trace_after_edge_ns=TRACE_AFTER_NS),
        "thermal_v":    BOLTZMANN * temperature / CHARGE,
        "levels_v":     {key: found[key] for key in ("before_edge", "window_start", "trace")},
        "steps_mv":     {name: 1e3 * (found["window_start"][name] - found["before_edge"][name])
                         for name in ("HOLD", "M")},
        "hold_slope_mv_per_window": found["hold_slope_v_s"] * WINDOW_NS * 1e-9 * 1e3,
        "paths":        rows,
        "split_pa":     split(rows),
        "hold_side":    {"fingers": len(hold_side), "w": first[5], "l": first[6],
                         "bias_v": bias, "samples": MISMATCH_SAMPLES, "seed": MISMATCH_SEED,
                         "log_sigma": sigma, "mean_pa": mean * 1e12},
    }


def report(found):
    lines = [f"leakage: {found['kit']} at {found['condition']['corner']}, "
             f"{found['condition']['temp_c']:g} C, IN {found['condition']['input_v']:g} V",
             f"  steps at the hold edge: HOLD {found['steps_mv']['HOLD']:.2f} mV, "
             f"M {found['steps_mv']['M']:.2f} mV",
             f"  HOLD slope over the window: {found['hold_slope_mv_per_window']:.4f} mV"]
    for node, pairs in found["split_pa"].items():
        lines.append(f"  into {node}: " + ", ".join(f"{pair} {value:.2f} pA" for pair, value in pairs.items())
                     + f", total {sum(pairs.values()):.2f} pA")
    side = found["hold_side"]
    implied = sum(found["split_pa"]["HOLD"].values()) * 1e-12 * WINDOW_NS * 1e-9 / (found["hold_slope_mv_per_window"] * 1e-3)
    lines.append(f"  HOLD capacitance implied by the current and the slope: {implied * 1e15:.1f} fF")
    lines.append(f"  hold-side finger: {side['fingers']} of {side['w']}/{side['l']}, "
                 f"log sigma {side['log_sigma']:.4f} over {side['samples']} draws")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trace the leakage out of HOLD on an extracted sampler")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--run", required=True, help="signoff sim folder of the droop bench")
    parser.add_argument("--corner", default="ff_cold_high")
    parser.add_argument("--process", default="ff")
    parser.add_argument("--temp", type=float, default=125.0)
    parser.add_argument("--work", default=str(ROOT / "build" / "leakage_paths"))
    parser.add_argument("--out")
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
        if kit.name not in MODELS:
            raise LeakageError(f"no operating-point names for kit '{kit.name}'")
        found = trace(kit, args.run, pathlib.Path(args.work) / kit.name,
                      {"corner": args.corner, "process": args.process, "temp_c": args.temp})
    except (kits.KitError, spice.SpiceError, LeakageError, OSError, ValueError) as error:
        sys.exit(f"leakage_paths: {error}")
    print(report(found))
    if args.out:
        pathlib.Path(args.out).write_text(json.dumps(found, indent=1) + "\n")
        print(f"leakage_paths: wrote {args.out}")


if __name__ == "__main__":
    main()
