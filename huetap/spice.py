# ----------------------------------------------------------------------
# spice.py    Batch ngspice runs and their printed values
# ----------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess

PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def library(kit, process):
    """The .lib line of a process corner, with the kit library checked."""
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set; the kit models cannot be found")
    path = pathlib.Path(os.path.expandvars(kit.simulation["library"]))
    if not path.is_file():
        raise SpiceError(f"kit model library {path} does not exist")
    sections = kit.simulation["sections"]
    if process not in sections:
        raise SpiceError(f"kit {kit.name} has no model section for process '{process}'")
    return f".lib {kit.simulation['library']} {sections[process]}"


def passive_library(kit, skew):
    """The .lib line of the kit's passives at one skew, where the process
    library does not hold them already; None otherwise."""
    passives = kit.simulation.get("passives")
    if passives is None:
        return None
    path = pathlib.Path(os.path.expandvars(passives["library"]))
    if not path.is_file():
        raise SpiceError(f"kit passive library {path} does not exist")
    if skew not in passives["sections"]:
        raise SpiceError(f"kit {kit.name} has no passive section for skew '{skew}'")
    return f".lib {passives['library']} {passives['sections'][skew]}"


def control(lines):
    """A control block that runs on one thread."""
    return "\n".join([".control", "set num_threads=1", *lines, ".endc"])


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def run(kit, folder, name, deck):
    """Run one deck in batch ngspice inside folder and return its output.

    The kit's .spiceinit, if it has one, and its init lines go into a
    .spiceinit beside the deck, because ngspice reads that file from its
    working folder before the deck.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ""
    if kit.simulation["spiceinit"]:
        source = pathlib.Path(os.path.expandvars(kit.simulation["spiceinit"]))
        if not source.is_file():
            raise SpiceError(f"kit .spiceinit {source} does not exist")
        init = source.read_text() + "\n"
    (folder / ".spiceinit").write_text(init + "\n".join(kit.simulation["init"]) + "\n")
    environment = dict(os.environ, **kit.simulation["environment"])
    deck_path = folder / f"{name}.cir"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    result = subprocess.run([executable, "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck_path}; see {log_path}")
    return result.stdout


def values(output, names, where="ngspice output"):
    """Printed 'name = value' figures, every one of names required."""
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue

    result = {}
    missing = []
    for name in names:
        value = found.get(name.lower())
        if value is None:
            missing.append(name)
        elif not math.isfinite(value):
            raise SpiceError(f"{where}: {name} is not finite ({value})")
        else:
            result[name] = value
    if missing:
        shown = ", ".join(missing[:5])
        raise SpiceError(f"{where}: {len(missing)} figures not printed, first {shown}")
    return result
