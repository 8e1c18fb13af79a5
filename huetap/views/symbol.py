# ----------------------------------------------------------------------
# symbol.py    Xschem symbol of the sampler
# ----------------------------------------------------------------------

import argparse
import dataclasses
import os
import pathlib
import subprocess
import sys
import tempfile

from huetap import kits, spice
from huetap.netlist import SAMPLER_PORT_KINDS, SAMPLER_PORTS

CELL           = "sampler"
XSCHEM         = "/usr/local/bin/xschem"
XSCHEM_VERSION = "3.4.7"
FILE_VERSION   = "1.2"
TIMEOUT_S      = 30
INSTANCE       = "xprobe"
MARK           = "huetap"

XSCHEM_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}
DIRECTIONS = {port: XSCHEM_DIRECTIONS[direction] for port, (direction, _) in SAMPLER_PORT_KINDS.items()}

# Pin ends in xschem units, y growing downward.
PLACES = {
    "IN":    (-100, -20),
    "TRACK": (-100,   0),
    "IBIAS": (-100,  20),
    "HOLD":  ( 100, -20),
    "VDD":   (   0, -80),
    "VSS":   ( -20,  80),
    "SUB":   (  20,  80),
}

BODY       = (-80, -60, 80, 60)
PIN_HALF   = 2.5
PIN_TEXT   = 0.2
TITLE_TEXT = 0.3


class SymbolError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    name:      str
    direction: str


@dataclasses.dataclass
class Symbol:
    path: pathlib.Path
    type: str
    cell: str
    pins: list

    @property
    def names(self):
        return [pin.name for pin in self.pins]


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def _side(x, y):
    left, top, right, bottom = BODY
    if x < left:
        return "left"
    if x > right:
        return "right"
    return "top" if y < top else "bottom"


def _stub(x, y):
    left, top, right, bottom = BODY
    side = _side(x, y)
    if side == "left":
        return x, y, left, y
    if side == "right":
        return right, y, x, y
    if side == "top":
        return x, y, x, top
    return x, bottom, x, y


def _pin_text(name, x, y):
    left, top, right, bottom = BODY
    side = _side(x, y)
    if side == "left":
        return f"T {{{name}}} {left + 5} {y - 4} 0 0 {PIN_TEXT} {PIN_TEXT} {{}}"
    if side == "right":
        return f"T {{{name}}} {right - 5} {y - 4} 0 1 {PIN_TEXT} {PIN_TEXT} {{}}"
    if side == "top":
        return f"T {{{name}}} {x} {top + 4} 0 0 {PIN_TEXT} {PIN_TEXT} {{hcenter=true}}"
    return f"T {{{name}}} {x} {bottom - 14} 0 0 {PIN_TEXT} {PIN_TEXT} {{hcenter=true}}"


def text(kit):
    """The symbol file of the sampler for a kit."""
    unplaced = [port for port in SAMPLER_PORTS if port not in DIRECTIONS or port not in PLACES]
    if unplaced:
        raise SymbolError(f"no direction or place for port {', '.join(unplaced)}")

    # The banner sits in the version record, whose text after the version
    # xschem keeps when it saves. The sampler has no xschem schematic, so
    # spice_sym_def puts a comment where the netlister would otherwise
    # write an empty sampler subcircuit into the testbench.
    left, top, right, bottom = BODY
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION}",
        "* ----------------------------------------------------------------------",
        f"* {CELL}.sym    Sampler symbol, written by huetap.views.symbol",
        "* ----------------------------------------------------------------------",
        "}",
        "G {}",
        "K {type=subcircuit",
        f"format=\"@name @pinlist {CELL}\"",
        "template=\"name=x1\"",
        f"spice_sym_def=\"* {CELL} subcircuit in netlists/{kit.name}/{CELL}.spice\"",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # Body and pin stubs, each line from its lower coordinates as xschem saves it
    edges = [(left, top, right, top), (right, top, right, bottom),
             (left, bottom, right, bottom), (left, top, left, bottom)]
    for x1, y1, x2, y2 in edges + [_stub(*PLACES[port]) for port in SAMPLER_PORTS]:
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # Pins, in port order so that @pinlist follows the subcircuit
    for port in SAMPLER_PORTS:
        x, y = PLACES[port]
        lines.append(f"B 5 {x - PIN_HALF} {y - PIN_HALF} {x + PIN_HALF} {y + PIN_HALF} "
                     f"{{name={port} dir={DIRECTIONS[port]}}}")

    # Names
    lines.append(f"T {{@name}} {left} {top - 14} 0 0 {PIN_TEXT} {PIN_TEXT} {{}}")
    lines.append(f"T {{{CELL}}} 0 -16 0 0 {TITLE_TEXT} {TITLE_TEXT} {{hcenter=true}}")
    lines.append(f"T {{{kit.name}}} 0 4 0 0 {PIN_TEXT} {PIN_TEXT} {{hcenter=true}}")
    for port in SAMPLER_PORTS:
        lines.append(_pin_text(port, *PLACES[port]))
    return "\n".join(lines) + "\n"


def write(kit, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(kit))
    return path


# ----------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------

# The script asks xschem for the symbol's pins, ties an iopin labelled
# with its own name to each one and netlists the probe. Iopins are used
# because a lone label leaves an undriven net, which xschem counts as a
# netlist error and answers with a non-zero exit.
PROBE_SCRIPT = f"""
set index 0
foreach pin [xschem instance_pins {INSTANCE}] {{
  lassign [xschem instance_pin_coord {INSTANCE} name $pin] - x y
  xschem instance iopin.sym $x $y 0 0 [list name=p[incr index] lab=$pin]
  puts "{MARK} pin $pin [xschem getprop instance_pin {INSTANCE} $pin dir]"
}}
puts "{MARK} type [lindex [xschem instance_list] 2]"
xschem netlist
puts "{MARK} done"
"""

PROBE_SCHEMATIC = """v {{xschem version={version} file_version={file_version}}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
C {{{symbol}}} 0 0 0 0 {{name={instance}}}
"""

NETLIST = "probe.spice"


def _command(folder):
    # No xschemrc is read (-i), so that neither a kit's nor a user's can
    # change the netlister. Runs started together can fail to make their
    # folders in /tmp and exit 1; keeping undo in memory leaves out the
    # undo folder.
    return [XSCHEM, "-i", "-q", "-x", "-r", "-s",
            "-o", str(folder), "--netlist_filename", NETLIST,
            "--tcl", "set undo_type memory",
            "--command", PROBE_SCRIPT,
            str(folder / "probe.sch")]


def _run(folder):
    # Every run gets its own HOME holding an empty .xschem folder. Where
    # HOME has none, xschem can exit 1 without writing a netlist.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    try:
        return subprocess.run(_command(folder), cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SymbolError(f"xschem is not installed at {XSCHEM}") from None
    except PermissionError:
        raise SymbolError(f"xschem at {XSCHEM} can't be run") from None
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem did not finish within {TIMEOUT_S} s") from None


def _tail(run):
    lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    return "; ".join(lines[-4:]) if lines else "no output"


def _answers(path, run):
    pins, kinds, done = [], [], False
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != MARK:
            continue
        if words[1] == "pin" and len(words) in (3, 4):
            pins.append(Pin(words[2], words[3] if len(words) == 4 else ""))
        elif words[1] == "type":
            kinds.append(" ".join(words[2:]))
        elif words[1] == "done":
            done = True
        else:
            raise SymbolError(f"{path}: xschem printed an answer that can't be parsed: {line}")
    return pins, kinds, done


def _instance_line(path, netlist, pins):
    if not netlist.is_file():
        raise SymbolError(f"{path}: xschem wrote no netlist")
    found = [line.split() for line in spice.logical_lines(netlist.read_text())
             if line.split()[:1] == [INSTANCE]]
    if len(found) != 1:
        raise SymbolError(f"{path}: the netlist holds {len(found)} lines of instance {INSTANCE}, "
                          "not one")

    words = found[0]
    names = [pin.name for pin in pins]
    nets = words[1:len(names) + 1]
    if len(words) < len(names) + 2 or sorted(nets) != sorted(names):
        raise SymbolError(f"{path}: instance line '{' '.join(words)}' can't be parsed "
                          f"against the pins {' '.join(names)}")
    return nets, words[len(names) + 1]


def load(path):
    """The symbol's type, the cell its instance calls and its pins in netlist order."""
    path = pathlib.Path(path).resolve()
    if not path.is_file():
        raise SymbolError(f"no symbol file at {path}")

    with tempfile.TemporaryDirectory(prefix="huetap-symbol-") as name:
        folder = pathlib.Path(name)
        (folder / "probe.sch").write_text(PROBE_SCHEMATIC.format(
            version=XSCHEM_VERSION, file_version=FILE_VERSION, symbol=path, instance=INSTANCE))
        run = _run(folder)
        output = [line for line in (run.stdout + run.stderr).splitlines()
                  if not line.startswith(f"{MARK} ")]
        if any("SKIP RECORD" in line or "malformed" in line for line in output):
            raise SymbolError(f"{path}: does not load as a symbol (xschem reports a malformed record)")

        # Two pins of one name share a net, which xschem reports with a
        # non-zero exit; name them before that.
        pins, kinds, done = _answers(path, run)
        names = [pin.name for pin in pins]
        twice = sorted({name for name in names if names.count(name) > 1})
        if done and twice:
            raise SymbolError(f"{path}: pin {', '.join(twice)} appears more than once")
        if run.returncode != 0:
            raise SymbolError(f"{path}: xschem exited with {run.returncode} ({_tail(run)})")
        if not done or len(kinds) != 1:
            raise SymbolError(f"{path}: xschem did not finish the probe script ({_tail(run)})")
        if kinds[0] in ("", "missing"):
            raise SymbolError(f"{path}: does not load as a symbol (no type)")
        if not pins:
            raise SymbolError(f"{path}: the symbol has no pins")

        nets, cell = _instance_line(path, folder / NETLIST, pins)

    directions = {pin.name: pin.direction for pin in pins}
    return Symbol(path, kinds[0], cell, [Pin(net, directions[net]) for net in nets])


# ----------------------------------------------------------------------
# Comparison with the netlist
# ----------------------------------------------------------------------

def read_ports(path, cell=CELL):
    """Ports of the cell's .subckt line in a netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SymbolError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SymbolError(f"netlist {path} can't be read: {error}") from None

    found = []
    for line in spice.logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            found.append(ports)
    if not found:
        raise SymbolError(f"netlist {path} holds no {cell} subcircuit")
    if len(found) > 1:
        raise SymbolError(f"netlist {path} holds {len(found)} {cell} subcircuits")
    if not found[0]:
        raise SymbolError(f"the {cell} subcircuit of {path} has no ports")
    return found[0]


def compare(pins, ports):
    """Faults of a pin list against a port list, by name and order."""
    faults = [f"port {port} has no pin" for port in ports if port not in pins]
    faults += [f"pin {pin} is not a port" for pin in pins if pin not in ports]
    if not faults and list(pins) != list(ports):
        faults.append(f"pins run {' '.join(pins)}, the ports {' '.join(ports)}")
    return faults


def check(symbol_path, netlist_path):
    """Faults of a symbol file against the sampler subcircuit of a netlist."""
    symbol = load(symbol_path)
    ports = read_ports(netlist_path)

    faults = compare(symbol.names, ports)
    if symbol.type != "subcircuit":
        faults.append(f"type is {symbol.type}, not subcircuit")
    if symbol.cell != CELL:
        faults.append(f"an instance calls {symbol.cell}, not {CELL}")
    for pin in symbol.pins:
        expected = DIRECTIONS.get(pin.name)
        if expected is not None and pin.direction != expected:
            faults.append(f"pin {pin.name} is {pin.direction or 'without direction'}, not {expected}")
    return faults


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.views.symbol",
                                     description="Write the sampler's xschem symbol, or check one "
                                                 "against a netlist")
    parser.add_argument("--kit")
    parser.add_argument("--out")
    parser.add_argument("--check", metavar="SYMBOL")
    parser.add_argument("--netlist")
    args = parser.parse_args(argv)

    if args.check is None and (args.kit is None or args.out is None):
        parser.error("give --kit and --out, or --check and --netlist")
    if args.check is not None and args.netlist is None:
        parser.error("--check needs --netlist")

    try:
        if args.check is None:
            write(kits.load(args.kit), args.out)
            return 0
        faults = check(args.check, args.netlist)
    except (kits.KitError, SymbolError, OSError) as error:
        print(f"symbol: FAIL: {error}", file=sys.stderr)
        return 1

    for fault in faults:
        print(f"symbol: FAIL: {args.check}: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"{args.check}: pins match the {CELL} subcircuit of {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
