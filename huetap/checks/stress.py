# ----------------------------------------------------------------------
# stress.py    Device terminal voltages over clocked transients
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy

from huetap import kits, spice
from huetap.corners import CORNERS

TOP          = "sampler"
INSTANCE     = "XDUT"
TOP_NETS     = ("in", "hold", "track", "ibias", "vdd", "vss", "vss")
GROUND       = ("0", "gnd")

# The main switch is the one device whose gate-to-bulk voltage may pass
# the supply, and only while its channel is inverted and where the kit
# states no gate-to-bulk limit. A T-switch draws it as two series
# devices, MS1 and MS2, which share the exception.
SWITCH       = "switch"
MAIN_SWITCH  = ("xms", "xms1", "xms2")

PAIRS = {
    "gs": ("g", "s"),
    "gd": ("g", "d"),
    "gb": ("g", "b"),
    "ds": ("d", "s"),
    "db": ("d", "b"),
    "sb": ("s", "b"),
}

FORWARD_LIMIT_V = 0.3

# Stated limits on the model cards, else the highest supply
LIMIT_KEYS      = {pair: f"v{pair}_max" for pair in PAIRS}
SUPPLY_LIMIT    = "vdd_high"

# Figures are judged at the 1 mV to which they are printed. A node held
# at a rail sits within a microvolt or so of it in ngspice, and judging
# it exactly would fail every device with a terminal on both rails.
RESOLUTION_V = 1e-3

# Clock in ns: hold first, then two whole cycles of track and hold.
DELAY_NS       = 1.0
TRACK_NS       = 20.0
HOLD_NS        = 40.0
CYCLES         = 2
EDGE_PS        = 100
REFERENCE_UA   = 20

# The largest time step is set from the clock edge, because a coarser
# step cuts the top off the overshoot that the edges kick into the
# switch driver.
STEPS_PER_EDGE = 20

# Times are printed to nine digits, so a step at the limit can read a
# femtosecond long. Steps are judged to this fraction of the limit.
STEP_TOLERANCE = 0.01


class StressError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    corner:   str
    input_mv: int

    @property
    def name(self):
        return f"{self.corner}_in{self.input_mv:+d}mv"

    @property
    def process(self):
        return CORNERS[self.corner]["process"]

    @property
    def temperature_c(self):
        return CORNERS[self.corner]["temperature_c"]

    def vdd(self, kit):
        return kit.supply[CORNERS[self.corner]["supply"]]


CASES = tuple(Case(corner, mv) for corner in ("ff_cold_high", "ff_hot_high")
              for mv in (-160, 0, 160)) + (Case("ss_hot_low", 160),)


@dataclasses.dataclass
class Device:
    name:        str
    kind:        str
    nets:        tuple
    main_switch: bool = False

    def terminals(self, waves):
        return {terminal: waves[net] for terminal, net in zip("dgsb", self.nets)}


@dataclasses.dataclass
class Peak:
    value: float
    time:  float
    case:  str = ""

    def place(self):
        return f"{self.case} at {self.time * 1e9:.3f} ns"


@dataclasses.dataclass(frozen=True)
class Limit:
    value:  float
    source: str
    stated: bool = False


@dataclasses.dataclass
class Stress:
    pairs:     dict
    forward:   Peak
    exception: Peak = None


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Element:
    name:  str
    nets:  list
    model: str
    where: str


@dataclasses.dataclass
class Subcircuit:
    name:     str
    ports:    list
    where:    str
    elements: list = dataclasses.field(default_factory=list)
    text:     list = dataclasses.field(default_factory=list)


def _logical_lines(path):
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise StressError(f"{path}: not a text file ({error.reason})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def _element(text, where):
    tokens = text.split()
    named  = [index for index, token in enumerate(tokens) if "=" in token]
    first  = named[0] if named else len(tokens)
    if any("=" not in token for token in tokens[first:]):
        raise StressError(f"{where}: parameters must follow the model: {text}")
    if first < 3:
        raise StressError(f"{where}: instance without nets or model: {text}")
    return Element(tokens[0], tokens[1:first - 1], tokens[first - 1], where)


def _read(path, subcircuits, seen):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such netlist file")
    resolved = path.resolve()
    if resolved in seen:
        return
    seen.add(resolved)

    current = None
    for number, text in _logical_lines(path):
        where   = f"{path}:{number}"
        tokens  = text.split()
        keyword = tokens[0].lower()

        if keyword == ".end":
            break
        if keyword in (".include", ".inc"):
            if current is not None or len(tokens) != 2:
                raise StressError(f"{where}: unreadable include line: {text}")
            _read(path.parent / tokens[1].strip("\"'"), subcircuits, seen)
            continue

        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{where}: .subckt inside subcircuit {current.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise StressError(f"{where}: subcircuit line without a name or with "
                                  f"parameters, which the check does not read: {text}")
            name = tokens[1].lower()
            if name in subcircuits:
                raise StressError(f"{where}: subcircuit {tokens[1]} defined again, first at "
                                  f"{subcircuits[name].where}")
            current = Subcircuit(tokens[1], [token.lower() for token in tokens[2:]], where)
            current.text.append(text)
            continue

        if current is None:
            raise StressError(f"{where}: line outside a subcircuit: {text}")
        current.text.append(text)

        if keyword == ".ends":
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise StressError(f"{where}: .ends {tokens[1]} closes subcircuit {current.name}")
            subcircuits[current.name.lower()] = current
            current = None
        elif keyword.startswith("x"):
            current.elements.append(_element(text, where))
        else:
            raise StressError(f"{where}: only X instances are read inside a subcircuit: {text}")

    if current is not None:
        raise StressError(f"{current.where}: subcircuit {current.name} has no .ends")


def read_netlists(paths):
    """Subcircuits of the netlist files and of the files they include."""
    if not paths:
        raise StressError("no netlist file given")
    subcircuits = {}
    seen        = set()
    for path in paths:
        _read(path, subcircuits, seen)
    return subcircuits


def _net(net, ports, prefix):
    net = net.lower()
    if net in GROUND:
        return "0"
    if net in ports:
        return ports[net]
    return f"{prefix}.{net}"


def flatten(kit, subcircuits, top=TOP, instance=INSTANCE, top_nets=TOP_NETS):
    """Every MOS device under the top instance, with its nets as ngspice names them.

    The names of the subcircuits reached, outermost first, are returned
    with the devices.
    """
    kinds = {kit.devices["pmos"].lower(): "pmos", kit.devices["nmos"].lower(): "nmos"}
    mim   = kit.devices["mim"].lower()
    if top.lower() not in subcircuits:
        raise StressError(f"no subcircuit named {top} in the netlists")

    devices = []
    reached = []

    def descend(name, path, nets, stack):
        subcircuit = subcircuits[name]
        if len(nets) != len(subcircuit.ports):
            raise StressError(f"{path}: {len(nets)} nets for subcircuit {subcircuit.name} "
                              f"of {len(subcircuit.ports)} ports")
        if name not in reached:
            reached.append(name)
        ports  = dict(zip(subcircuit.ports, nets))
        prefix = path.lower()
        for element in subcircuit.elements:
            model  = element.model.lower()
            child  = f"{path}.{element.name}"
            mapped = tuple(_net(net, ports, prefix) for net in element.nets)
            if model in kinds:
                if len(mapped) != 4:
                    raise StressError(f"{element.where}: {element.name} has {len(mapped)} nets, "
                                      f"a MOS device needs drain gate source bulk")
                main = name == SWITCH and element.name.lower() in MAIN_SWITCH
                devices.append(Device(child, kinds[model], mapped, main))
            elif model == mim:
                if len(mapped) != 2:
                    raise StressError(f"{element.where}: {element.name} has {len(mapped)} nets, "
                                      f"a MIM capacitor needs top and bottom")
            elif model in subcircuits:
                if model in stack:
                    raise StressError(f"{element.where}: subcircuit {element.model} "
                                      f"instantiates itself")
                descend(model, child, mapped, stack + (model,))
            else:
                raise StressError(f"{element.where}: {element.name} has unknown model "
                                  f"'{element.model}', neither a kit MOS or MIM device nor "
                                  f"a subcircuit of the netlists given")

    descend(top.lower(), instance, tuple(top_nets), (top.lower(),))
    if not devices:
        raise StressError(f"subcircuit {top} holds no MOS device")
    return devices, [subcircuits[name] for name in reached]


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

MODEL     = re.compile(r"\.model\s+(\S+)\s+([A-Za-z_]\w*)(.*)", re.IGNORECASE)
PARAMETER = re.compile(r"""\s*([A-Za-z_][\w.]*)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s=()'"{}]+)""")
NUMBER    = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _parameters(text, where):
    """Parameters of a .model card after its name and type, by lower-case name."""
    text = text.strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    found    = {}
    position = 0
    while text[position:].strip():
        match = PARAMETER.match(text, position)
        if match is None:
            raise StressError(f"{where}: unreadable model parameters at "
                              f"'{text[position:].strip()[:40]}'")
        name = match.group(1).lower()
        if name in found and name in LIMIT_KEYS.values():
            raise StressError(f"{where}: {match.group(1)} given twice")
        found[name] = match.group(2)
        position = match.end()
    return found


def _model_cards(paths, names):
    """Parameters of the named .model cards in the model files."""
    cards  = {}
    places = {}
    wanted = {name.lower() for name in names}
    for path in paths:
        if not path.is_file():
            raise StressError(f"{path}: no such model file")
        for number, text in _logical_lines(path):
            if text.split()[0].lower() != ".model":
                continue
            where = f"{path}:{number}"
            card  = MODEL.fullmatch(text)
            if card is None:
                raise StressError(f"{where}: model card without a name or type: {text[:60]}")
            name = card.group(1).lower()
            if name in places:
                raise StressError(f"{where}: model {card.group(1)} defined again, first at "
                                  f"{places[name]}")
            places[name] = where
            if name in wanted:
                cards[name] = (where, _parameters(card.group(3), where))
    return cards


def _limit_value(text, key, where):
    value = text.strip()
    if value[:1] + value[-1:] in ("''", '""', "{}"):
        value = value[1:-1].strip()
    if not NUMBER.fullmatch(value):
        raise StressError(f"{where}: {key.upper()} = {text} is not a plain number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise StressError(f"{where}: {key.upper()} = {text} is not a positive limit")
    return value


def _expand(path):
    if "$PDK_ROOT" in path and "PDK_ROOT" not in os.environ:
        raise StressError(f"PDK_ROOT is not set, so the model file {path} cannot be found")
    return pathlib.Path(os.path.expandvars(path))


def read_limits(kit):
    """Each device kind's limit per terminal pair.

    A pair that the kit's model cards state takes the card's value, and
    any other pair takes the kit's highest supply.
    """
    supply = {pair: Limit(kit.supply[SUPPLY_LIMIT], SUPPLY_LIMIT) for pair in PAIRS}
    table  = kit.safe_operating_area
    if table is None:
        return {kind: dict(supply) for kind in ("nmos", "pmos")}

    files  = table.get("files") if isinstance(table, dict) else None
    models = table.get("models") if isinstance(table, dict) else None
    if (not files or not isinstance(models, dict) or set(models) != {"nmos", "pmos"}
            or not all(models[kind] for kind in models)):
        raise StressError(f"kit {kit.name} SAFE_OPERATING_AREA needs model files and "
                          f"model names for nmos and pmos")

    names  = [name for kind in models for name in models[kind]]
    cards  = _model_cards([_expand(path) for path in files], names)
    limits = {}
    for kind, family in models.items():
        stated = {}
        for name in family:
            if name.lower() not in cards:
                raise StressError(f"kit {kit.name}: no .model card {name} in "
                                  f"{', '.join(files)}")
            where, parameters = cards[name.lower()]
            keys = [key for key in LIMIT_KEYS.values() if key in parameters]
            if not keys:
                raise StressError(f"{where}: model {name} states none of "
                                  f"{', '.join(key.upper() for key in LIMIT_KEYS.values())}")
            for pair, key in LIMIT_KEYS.items():
                if key in parameters:
                    value = _limit_value(parameters[key], key, where)
                    stated.setdefault(pair, []).append((value, name))

        # Cards of one device, such as its plain and RF models, may state
        # different limits. The least of each pair holds on every card.
        limits[kind] = dict(supply)
        for pair, values in stated.items():
            least = min(value for value, _ in values)
            sources = " ".join(name for value, name in values if value == least)
            limits[kind][pair] = Limit(least, f"{LIMIT_KEYS[pair].upper()} of {sources}", True)
    return limits


def excepted(device, limits):
    """Whether a device takes the main switch's gate-to-bulk exception."""
    return device.main_switch and not limits[device.kind]["gb"].stated


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def stop_seconds():
    return (DELAY_NS + CYCLES * (TRACK_NS + HOLD_NS)) * 1e-9


def largest_step_ps():
    return EDGE_PS / STEPS_PER_EDGE


def least_rows(stop):
    """Fewest rows of a whole run to stop at the largest step."""
    return math.ceil(stop / (largest_step_ps() * 1e-12) * (1 - 1e-9)) + 1


def threshold_vector(kit, device):
    """The model's own threshold voltage of a device at each time point."""
    if not kit.sweep or "instance" not in kit.sweep or "vth" not in kit.sweep.get("outputs", {}):
        raise StressError(f"kit {kit.name} names no operating-point instance or vth output")
    tag      = device.name.lower()[1:]
    instance = kit.sweep["instance"].format(tag=tag, device=kit.devices[device.kind])
    return f"{instance}[{kit.sweep['outputs']['vth']}]"


def columns(kit, devices, limits):
    nets = []
    for device in devices:
        for net in device.nets:
            if net != "0" and net not in nets:
                nets.append(net)
    vectors = [f"v({net})" for net in nets]
    vectors += [threshold_vector(kit, device) for device in devices
                if excepted(device, limits)]
    return vectors


def deck(kit, case, netlist_path, vectors):
    vdd    = case.vdd(kit)
    period = TRACK_NS + HOLD_NS
    step   = largest_step_ps()
    clock  = (f"PULSE(0 {vdd} {DELAY_NS}n {EDGE_PS}p {EDGE_PS}p "
              f"{TRACK_NS - EDGE_PS / 1000}n {period}n)")
    lines = [
        f"* stress case {case.name}",
        spice.library(kit, case.process),
        spice.passive_library(kit, kit.passives[case.corner]),
        f".include {netlist_path}",
        f".temp {case.temperature_c}",
        f"VDD    vdd   0 {vdd}",
        "VSS    vss   0 0",
        f"VIN    in    0 {case.input_mv}m",
        f"IREF   ibias 0 {REFERENCE_UA}u",
        f"VTRACK track 0 {clock}",
        f"{INSTANCE} {' '.join(TOP_NETS)} {TOP}",
        spice.control([
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(vectors),
            f"tran {step:g}p {stop_seconds() * 1e9:g}n 0 {step:g}p",
            f"wrdata {case.name}.dat " + " ".join(vectors),
        ]),
        ".end",
    ]
    return "\n".join(line for line in lines if line is not None) + "\n"


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def read_waves(path, vectors, stop):
    """Time and the named vectors of a wrdata file written with one time column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no waveform file")
    rows = path.read_text().splitlines()
    if not rows:
        raise StressError(f"{path}: empty waveform file")

    header = [name.lower() for name in rows[0].split()]
    if not header or header[0] != "time":
        raise StressError(f"{path}: no header line of vector names")
    missing = [vector for vector in vectors if vector.lower() not in header]
    if missing:
        shown = ", ".join(missing[:5])
        raise StressError(f"{path}: {len(missing)} vectors missing from the output, first {shown}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise StressError(f"{path}:{number}: {len(fields)} columns, the header names "
                              f"{len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise StressError(f"{path}:{number}: unreadable number in '{row.strip()}'") from None
    table = numpy.array(values, dtype=float).reshape(-1, len(header))

    # A run cut short writes fewer rows than the largest step allows.
    rows = least_rows(stop)
    if len(table) < rows:
        raise StressError(f"{path}: {len(table)} points, fewer than {rows}")
    if not numpy.all(numpy.isfinite(table)):
        raise StressError(f"{path}: values that are not finite")
    time  = table[:, 0]
    steps = numpy.diff(time)
    if numpy.any(steps < 0):
        raise StressError(f"{path}: time runs backwards")

    step  = largest_step_ps() * 1e-12
    index = int(numpy.argmax(steps))
    if steps[index] > step * (1 + STEP_TOLERANCE):
        raise StressError(f"{path}: a time step of {steps[index] * 1e12:.3f} ps at "
                          f"{time[index] * 1e9:.3f} ns, longer than the largest step of "
                          f"{step * 1e12:g} ps")
    if time[-1] < stop * (1 - 1e-6):
        raise StressError(f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, "
                          f"before {stop * 1e9:.3f} ns")

    waves = {"0": numpy.zeros_like(time)}
    for vector in vectors:
        column = table[:, header.index(vector.lower())]
        key = vector.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        waves[key] = column
    return time, waves


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------

def peak(time, values, case=""):
    """The largest value and its time; None over no points."""
    if len(values) == 0:
        return None
    index = int(numpy.argmax(values))
    return Peak(float(values[index]), float(time[index]), case)


def worst(peaks):
    """The largest of several peaks, the first of equals."""
    found = None
    for candidate in peaks:
        if candidate is not None and (found is None or candidate.value > found.value):
            found = candidate
    return found


def pair_peaks(time, terminals, case=""):
    return {pair: peak(time, numpy.abs(terminals[a] - terminals[b]), case)
            for pair, (a, b) in PAIRS.items()}


def forward_peak(kind, time, terminals, case=""):
    """Largest forward bias of a source or drain junction to the bulk."""
    drain, source, bulk = terminals["d"], terminals["s"], terminals["b"]
    if kind == "nmos":
        bias = numpy.maximum(bulk - drain, bulk - source)
    else:
        bias = numpy.maximum(drain - bulk, source - bulk)
    return peak(time, bias, case)


def inverted(terminals, vth):
    """Points where the gate is above drain and source by more than vth."""
    return terminals["g"] - numpy.maximum(terminals["d"], terminals["s"]) > vth


def measure(device, time, terminals, limits, vth=None, case=""):
    pairs   = pair_peaks(time, terminals, case)
    forward = forward_peak(device.kind, time, terminals, case)
    if not excepted(device, limits):
        return Stress(pairs, forward)

    if vth is None:
        raise StressError(f"{device.name}: no threshold voltage for the main switch")
    channel = inverted(terminals, vth)
    bulk    = numpy.abs(terminals["g"] - terminals["b"])
    pairs["gb"] = peak(time[~channel], bulk[~channel], case)
    return Stress(pairs, forward, peak(time[channel], bulk[channel], case))


def merge(stresses):
    """The worst of each figure over several cases."""
    return Stress({pair: worst(stress.pairs[pair] for stress in stresses) for pair in PAIRS},
                  worst(stress.forward for stress in stresses),
                  worst(stress.exception for stress in stresses))


def faults(device, stress, limits):
    found = []
    for pair in PAIRS:
        figure = stress.pairs[pair]
        limit  = limits[device.kind][pair].value
        if figure is not None and figure.value > limit + RESOLUTION_V / 2:
            found.append(f"{device.name} {pair} {figure.value:.3f} V above {limit:.3f} V, "
                         f"{figure.place()}")
    if stress.forward is not None and stress.forward.value > FORWARD_LIMIT_V + RESOLUTION_V / 2:
        found.append(f"{device.name} junction forward-biased by {stress.forward.value:.3f} V, "
                     f"above {FORWARD_LIMIT_V:.3f} V, {stress.forward.place()}")
    return found


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Report:
    devices:  list
    stresses: list
    limits:   dict
    faults:   list

    @property
    def passed(self):
        return not self.faults

    def exceptions(self):
        lines = []
        for device, stress in zip(self.devices, self.stresses):
            if excepted(device, self.limits) and stress.exception is not None:
                lines.append(f"{device.name} gb {stress.exception.value:.3f} V while inverted, "
                             f"{stress.exception.place()}; the kit states no gate-to-bulk "
                             f"limit, so it is reported and not judged")
        return lines

    def limit_lines(self):
        lines = ["kind  pair  limit_v  from"]
        for kind, pairs in self.limits.items():
            for pair, limit in pairs.items():
                lines.append(f"{kind}  {pair:<4}  {limit.value:7.3f}  {limit.source}")
        return lines

    def lines(self):
        width  = max(len("device"), *(len(device.name) for device in self.devices))
        places = [stress.forward.case for stress in self.stresses]
        places += [figure.case for stress in self.stresses for figure in stress.pairs.values()
                   if figure is not None]
        cases  = max(len("case"), *(len(case) for case in places))
        title  = (f"{'device':<{width}}  type  pair  worst_v  limit_v  {'case':<{cases}}  "
                  f"time_ns  forward_v  {'case':<{cases}}  time_ns  nets (d g s b)")
        lines  = [title]
        for device, stress in zip(self.devices, self.stresses):
            # The pair named is the one nearest its own limit
            limits = self.limits[device.kind]
            pair, figure = max(((pair, figure) for pair, figure in stress.pairs.items()
                                if figure is not None),
                               key=lambda item: item[1].value - limits[item[0]].value)
            forward = stress.forward
            lines.append(f"{device.name:<{width}}  {device.kind}  {pair:<4}  "
                         f"{figure.value:7.3f}  {limits[pair].value:7.3f}  "
                         f"{figure.case:<{cases}}  {figure.time * 1e9:7.3f}  "
                         f"{forward.value:9.3f}  {forward.case:<{cases}}  "
                         f"{forward.time * 1e9:7.3f}  {' '.join(device.nets)}")
        return lines


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def _run(kit, case, folder, netlist_path, vectors, devices, limits):
    folder = pathlib.Path(folder) / case.name
    data   = folder / f"{case.name}.dat"

    # Remove the last run's waveforms first, so that a run that writes
    # none is caught and not judged on stale data.
    data.unlink(missing_ok=True)
    spice.run(kit, folder, case.name, deck(kit, case, netlist_path, vectors))
    time, waves = read_waves(data, vectors, stop_seconds())

    stresses = []
    for device in devices:
        vth = waves[threshold_vector(kit, device).lower()] if excepted(device, limits) else None
        stresses.append(measure(device, time, device.terminals(waves), limits, vth, case.name))
    return stresses


def check(kit, netlists, folder, cases=CASES, jobs=1):
    limits      = read_limits(kit)
    subcircuits = read_netlists(netlists)
    devices, reached = flatten(kit, subcircuits)
    vectors = columns(kit, devices, limits)

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = (folder / "netlist.spice").resolve()
    netlist_path.write_text("\n\n".join("\n".join(subcircuit.text)
                                        for subcircuit in reversed(reached)) + "\n")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = [pool.submit(_run, kit, case, folder, netlist_path, vectors, devices, limits)
                for case in cases]
        results = [run.result() for run in runs]

    stresses = [merge([result[index] for result in results]) for index in range(len(devices))]
    found    = []
    for device, stress in zip(devices, stresses):
        found += faults(device, stress, limits)
    return Report(devices, stresses, limits, found)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

DESCRIPTION = """\
Run clocked transients of the sampler at the stress corners and fail any
device terminal pair above its limit, or any junction forward-biased by
more than 0.3 V. A pair's limit is the maximum that the kit's model cards
state for the device kind (VGS_MAX to VSB_MAX, the least over the cards
of one device), and the kit's highest supply where they state none. Where
the kit states no gate-to-bulk limit, the main switch's gate-to-bulk
voltage while its channel is inverted (gate above drain and source by
more than the model's own vth at that point) is reported and not judged.
Figures are judged at the 1 mV to which they are printed.
"""

NETLIST_HELP = """\
netlist files holding the sampler subcircuit and every subcircuit it
instantiates; give several files, or .include the others (paths relative
to the including file)
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.checks.stress",
                                     description=DESCRIPTION)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", required=True, nargs="+", help=NETLIST_HELP)
    parser.add_argument("--folder", help="run folder, build/stress/<kit> unless given")
    parser.add_argument("--jobs", type=int, default=1,
                        help="ngspice runs at once, each on one thread")
    args = parser.parse_args(argv)

    try:
        kit    = kits.load(args.kit)
        folder = args.folder or f"build/stress/{kit.name}"
        report = check(kit, args.netlist, folder, jobs=args.jobs)
    except (kits.KitError, StressError, spice.SpiceError) as error:
        print(f"stress: FAIL: {error}", file=sys.stderr)
        return 1

    for line in report.lines():
        print(line)
    for line in report.limit_lines():
        print(line)
    for line in report.exceptions():
        print(f"stress: reported: {line}")
    sys.stdout.flush()
    for fault in report.faults:
        print(f"stress: FAIL: {fault}", file=sys.stderr)
    sys.stderr.flush()
    if report.passed:
        print("stress: passed")
        return 0
    print(f"stress: failed ({len(report.faults)} pairs)")
    return 1


if __name__ == "__main__":
    sys.exit(main())
