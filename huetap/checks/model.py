# ----------------------------------------------------------------------
# model.py    Sampler model against the extracted sampler
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import io
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from huetap.netlist import SAMPLER_PORTS
from huetap.views import veriloga

# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------

# A tolerance in % is taken against the extracted figure, which is the
# reference, so it is not symmetric in model and extracted. The others
# are differences and are symmetric.
TOLERANCES = {
    "track_bandwidth":   (0.03, "%"),
    "small_signal_gain": (0.05, "dB"),
    "hold_feedthrough":  (0.5,  "dB"),
    "hold_droop":        (0.10, "%"),
    "pedestal":          (0.5,  "mV"),
}

# ----------------------------------------------------------------------
# Benches and figures
# ----------------------------------------------------------------------

INPUTS_MV = (-160, 0, 160)

BENCHES = {
    "track":    "benches/track.sp",
    "hold":     "benches/hold.sp",
    "droop":    "benches/droop.sp",
    "pedestal": "benches/pedestal.sp",
}
# Figures of each bench as the row, the printed name, and the input of
# each printed value in the order of printing. The hold and droop benches
# print one name once for each input.
PRINTED = {
    "track":    [("small_signal_gain", "gain_db", (None,))],
    "hold":     [("hold_feedthrough", "feedthrough_db", INPUTS_MV)],
    "droop":    [("hold_droop", "droop_mv", INPUTS_MV)],
    "pedestal": [("pedestal", "pedestal_low_mv", (-160,)),
                 ("pedestal", "pedestal_mv", (0,)),
                 ("pedestal", "pedestal_high_mv", (160,))],
}
POST = {"track": ("huetap.measure.multitone", "track_bandwidth", "bandwidth_mhz")}

# Rows of the sign-off run's values.csv, with their units and inputs.
ROWS = {
    "track_bandwidth":   ("MHz", (None,)),
    "small_signal_gain": ("dB",  (None,)),
    "hold_feedthrough":  ("dB",  INPUTS_MV),
    "hold_droop":        ("mV",  INPUTS_MV),
}
UNITS = {row: unit for row, (unit, _) in ROWS.items()} | {"pedestal": "mV"}
ORDER = ["track_bandwidth", "small_signal_gain", "hold_feedthrough", "hold_droop", "pedestal"]

CORNER       = "tt"
DROOP_FIGURE = "droop.droop_mv"
NETLIST      = "layout"
TIMEOUT_S    = 1800

# Lines of an ngspice log that void its figures. The model's own decks
# must also reach each operating point without gmin or source stepping,
# which the extracted SG13G2 sampler needs at some benches.
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|undefined parameter|"
                   r"unable to open|could not open|singular matrix|failed!|unknown (model|device|subckt)",
                   re.IGNORECASE)
STEPPING = re.compile(r"stepping failed", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class ModelError(Exception):
    pass


def label(figure):
    row, level = figure
    if level is None:
        return row
    return f"{row} {level:+d} mV" if level else f"{row} 0 mV"


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{what} {path} does not exist")
    return path.read_text(errors="replace")


def read_limits(text):
    """vdd and temp of the tt corner, and the droop row's temperature."""
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"the limits file is not TOML: {error}") from None
    corners = [corner for corner in limits.get("corner", []) if corner.get("name") == CORNER]
    if len(corners) != 1:
        raise ModelError(f"the limits file has {len(corners)} corners named {CORNER}")
    rows = [row for row in limits.get("spec", []) if row.get("figure") == DROOP_FIGURE]
    if len(rows) != 1:
        raise ModelError(f"the limits file has {len(rows)} rows of figure {DROOP_FIGURE}")
    found = {"vdd": corners[0].get("vdd"), "temp": corners[0].get("temp"),
             "droop_temp": rows[0].get("at", {}).get("temp")}
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the limits file gives no number for {name}: {value!r}")
    return found


def read_values_csv(text, droop_temp):
    """Extracted figures at tt from a sign-off run's values.csv.

    Every line must read, and each row must hold exactly one line for
    each of its inputs at its tt corner, in the unit of the row and on
    the layout netlist.
    """
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ModelError("values.csv does not start with its header row,where,value,unit,netlist")
    wanted = {row: f"{CORNER} temp={droop_temp:g}" if row == "hold_droop" else CORNER for row in ROWS}
    found = {row: [] for row in ROWS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise ModelError(f"values.csv line {number} has {len(fields)} fields, not 5: {','.join(fields)}")
        row, where, value, unit, netlist = fields
        if not NUMBER.fullmatch(value.strip()):
            raise ModelError(f"values.csv line {number} holds no number: '{value}'")
        if row in ROWS and where == wanted[row]:
            if unit != ROWS[row][0] or netlist != NETLIST:
                raise ModelError(f"values.csv line {number}: {row} is in {unit} on the {netlist} netlist, "
                                 f"not in {ROWS[row][0]} on the {NETLIST} netlist")
            found[row].append(float(value))

    figures = {}
    for row, (_, inputs) in ROWS.items():
        if len(found[row]) != len(inputs):
            raise ModelError(f"values.csv holds {len(found[row])} lines of {row} at '{wanted[row]}', "
                             f"not {len(inputs)}")
        figures.update({(row, level): value for level, value in zip(inputs, found[row])})
    return figures


def log_errors(text, model=False):
    """Lines that void a log's figures; model adds a failed stepping."""
    return [line.strip()[:200] for line in text.splitlines()
            if ERROR.search(line) or (model and STEPPING.search(line))]


def printed(text, name, count):
    """The values printed as 'name = value', exactly count of them."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.IGNORECASE)
    values = []
    for line in text.splitlines():
        found = pattern.match(line)
        if not found:
            continue
        word = found.group(1).strip()
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise ModelError(f"{name} is printed as '{word}', not a number")
        values.append(float(word))
    if len(values) != count:
        raise ModelError(f"{name} is printed {len(values)} times, not {count}")
    return values


def read_pedestal_run(folder):
    """Extracted pedestal at each input from a finished signoff sim run."""
    text = read_text(pathlib.Path(folder) / "spec" / "pedestal" / CORNER / "run.log", "the pedestal log")
    errors = log_errors(text)
    if errors:
        raise ModelError(f"the pedestal run failed: {errors[0]}")
    return bench_figures("pedestal", text)


def bench_figures(bench, text):
    figures = {}
    for row, name, inputs in PRINTED[bench]:
        figures.update({(row, level): value
                        for level, value in zip(inputs, printed(text, name, len(inputs)))})
    return figures


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def deck(bench_text, osdi, parameters, vdd, temp):
    """A bench deck with the model in place of the sampler subcircuit."""
    lines = bench_text.rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise ModelError("the bench deck does not end with .end")
    header = [
        lines[0],
        "* bench with the Verilog-A model of the sampler, from huetap.checks.model",
        ".control",
        f"pre_osdi '{pathlib.Path(osdi).resolve()}'",
        ".endc",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f'.include "{pathlib.Path(parameters).resolve()}"',
        f".model sampler_view {veriloga.MODULE}",
        f".subckt sampler {' '.join(SAMPLER_PORTS)}",
        f"Nmodel {' '.join(SAMPLER_PORTS)} sampler_view",
        ".ends sampler",
    ]
    return "\n".join(header + lines[1:]) + "\n"


def run_bench(bench, deck_text, folder, timeout=TIMEOUT_S):
    """Run one deck in its own folder; its figures, or a ModelError."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise ModelError("ngspice is not on PATH")
    folder = pathlib.Path(folder) / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # A .spiceinit of its own, so that none from HOME is read.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{bench}: ngspice timed out after {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = log_errors(log, model=True)
    if done.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit code {done.returncode}"
        raise ModelError(f"{bench}: ngspice failed: {shown}; see {folder / 'run.log'}")
    figures = bench_figures(bench, done.stdout)

    if bench in POST:
        module, row, name = POST[bench]
        environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
        try:
            done = subprocess.run([sys.executable, "-m", module], capture_output=True, text=True,
                                  env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{bench}: {module} timed out after {timeout} s") from None
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ModelError(f"{bench}: {module} failed: {done.stderr.strip()[:200]}")
        figures[(row, None)] = printed(done.stdout, name, 1)[0]
    return figures


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def judge(row, model, extracted):
    """Difference, in the unit of the row's tolerance, and whether it is inside."""
    tolerance, unit = TOLERANCES[row]
    if not (math.isfinite(model) and math.isfinite(extracted)):
        return math.nan, False
    if unit == "%":
        if extracted == 0:
            return math.nan, False
        difference = (model - extracted) / abs(extracted)
    else:
        difference = model - extracted
    return difference, abs(difference) <= tolerance


def compare(model, extracted):
    """One line of the table for each extracted figure, in row order.

    A figure that either side lacks fails. A model figure with no
    extracted one is an error of the caller.
    """
    unknown = set(model) - set(extracted)
    if unknown:
        names = ", ".join(map(label, sorted(unknown, key=str)))
        raise ModelError(f"model figures with no extracted figure: {names}")
    lines = []
    for figure in sorted(extracted, key=lambda figure: (ORDER.index(figure[0]), figure[1] or 0)):
        row = figure[0]
        if figure in model:
            difference, passed = judge(row, model[figure], extracted[figure])
        else:
            difference, passed = math.nan, False
        lines.append({"figure": figure, "model": model.get(figure), "extracted": extracted[figure],
                      "difference": difference, "passed": passed})
    return lines


def _tolerance_text(row, value):
    tolerance, unit = TOLERANCES[row]
    if unit == "%":
        return f"{value * 100:+.3g} %" if value is not None else f"{tolerance * 100:g} %"
    return f"{value:+.4g} {unit}" if value is not None else f"{tolerance:g} {unit}"


def table(lines):
    rows = [("figure", "model", "extracted", "difference", "tolerance", "verdict")]
    for line in lines:
        row = line["figure"][0]
        unit = UNITS[row]
        model = "missing" if line["model"] is None else f"{line['model']:.6g} {unit}"
        difference = "-" if math.isnan(line["difference"]) else _tolerance_text(row, line["difference"])
        rows.append((label(line["figure"]), model, f"{line['extracted']:.6g} {unit}", difference,
                     _tolerance_text(row, None), "pass" if line["passed"] else "FAIL"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def inputs(args):
    """Everything the comparison reads, read and checked before any run."""
    try:
        values = veriloga.read(args.values)
    except veriloga.ValuesError as error:
        raise ModelError(f"values file: {error}") from None
    if values["kit"] != args.kit:
        raise ModelError(f"the values file is of kit {values['kit']}, not {args.kit}")
    if tuple(values["inputs_mv"]) != INPUTS_MV:
        raise ModelError(f"the values file's inputs {values['inputs_mv']} are not the benches' {list(INPUTS_MV)}")

    limits = read_limits(read_text(args.limits or f"signoff/sampler_{args.kit}.limits.toml", "limits file"))
    parameters = args.parameters or f"build/{args.kit}/bench.spice"
    read_text(parameters, "bench parameters")
    read_text(args.osdi, "compiled model")
    benches = {bench: read_text(path, "bench") for bench, path in BENCHES.items()}

    csv_text = read_text(pathlib.Path(args.run) / "spec" / "values.csv", "values.csv of the sign-off run")
    extracted = read_values_csv(csv_text, limits["droop_temp"])
    if args.pedestal:
        extracted.update(read_pedestal_run(args.pedestal))
        source = f"pedestal from {args.pedestal}"
    else:
        extracted.update({("pedestal", level): value for level, value in zip(INPUTS_MV, values["pedestal_mv"])})
        source = "pedestal from the values file"

    decks = {}
    for bench, text in benches.items():
        temp = limits["droop_temp"] if bench == "droop" else limits["temp"]
        decks[bench] = deck(text, args.osdi, parameters, limits["vdd"], temp)
    return decks, extracted, source


def simulate(decks, folder, jobs):
    """Model figures of every bench, and the failures of those that failed."""
    model, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        running = {bench: pool.submit(run_bench, bench, text, folder) for bench, text in decks.items()}
        for bench, future in running.items():
            try:
                model.update(future.result())
            except ModelError as error:
                failures.append(str(error))
    return model, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.checks.model",
                                     description="Compare the sampler's Verilog-A model with "
                                                 "the extracted sampler at tt")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--values", required=True, help="views/KIT/values.json")
    parser.add_argument("--osdi", required=True, help="compiled model")
    parser.add_argument("--run", required=True, help="folder of a finished sign-off run")
    parser.add_argument("--pedestal", help="folder of a finished 'signoff sim ... pedestal --corner tt "
                                           "--samples 0' run; the values file's pedestal unless given")
    parser.add_argument("--folder", help="run folder, build/model/KIT unless given")
    parser.add_argument("--limits", help="signoff/sampler_KIT.limits.toml unless given")
    parser.add_argument("--parameters", help="bench parameters, build/KIT/bench.spice unless given")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, each on one thread")
    args = parser.parse_args(argv)

    try:
        decks, extracted, source = inputs(args)
        model, failures = simulate(decks, args.folder or f"build/model/{args.kit}", args.jobs)
        lines = compare(model, extracted)
    except ModelError as error:
        print(f"model: cannot run: {error}")
        return 2

    print(f"model of {args.kit} against the extracted sampler at {CORNER}, {source}")
    for line in table(lines):
        print(line)
    for failure in failures:
        print(f"model: FAIL: {failure}")
    failed = sum(not line["passed"] for line in lines)
    if failed or failures:
        print(f"model: failed ({failed} figures)")
        return 1
    print("model: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
