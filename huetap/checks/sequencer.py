# ----------------------------------------------------------------------
# sequencer.py    Strobe sequencer edges and step linearity
# ----------------------------------------------------------------------

import argparse
import bisect
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys
import time

PROJECT = pathlib.Path(__file__).resolve().parent.parent.parent

STEP_BITS = 9
SIGNALS   = ("trig", "track", *(f"step{bit}" for bit in range(STEP_BITS)))

# Edges of the two simulators must agree within this
EDGE_TOLERANCE_PS = 1.0

# Each step of the delay line and its span from code 0 to the top code
STEP_PS            = 100.0
STEP_TOLERANCE_PS  = 2.0
SPAN_TOLERANCE     = 0.005

# ngspice truncates its VCD times to the femtosecond, so a time can read
# up to 1 fs early. Differences are judged to that resolution.
RESOLUTION_PS = 0.001

BENCHES   = ("sequencer_n1", "sequencer_n3")
LINEARITY = "sequencer_n1"
TIMEOUT_S = 600

# Faults of one kind listed before the rest are counted
SHOWN = 5


class SequencerError(Exception):
    pass


def _shown(items):
    listed = ", ".join(str(item) for item in items[:SHOWN])
    return listed + (f" and {len(items) - SHOWN} more" if len(items) > SHOWN else "")


# ----------------------------------------------------------------------
# VCD files
# ----------------------------------------------------------------------

FEMTOSECONDS = {"s": 10 ** 15, "ms": 10 ** 12, "us": 10 ** 9, "ns": 10 ** 6, "ps": 10 ** 3, "fs": 1}

TIMESCALE = re.compile(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)")
REFERENCE = re.compile(r"([A-Za-z_][\w$]*)(\[(\d+)(?::(\d+))?\])?")
SCALAR    = re.compile(r"([01xXzZ])(\S+)")
VECTOR    = re.compile(r"[bB]([01xXzZ]+)\s+(\S+)")
REAL      = re.compile(r"[rR]\S+\s+(\S+)")
COMMENT   = re.compile(r"\$comment\b.*\$end")
KEYWORDS  = ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end")


@dataclasses.dataclass
class Variable:
    code:  str
    size:  int
    name:  str
    range: tuple
    scope: str


@dataclasses.dataclass
class Waves:
    """Level changes of each signal, times in ps, initial levels included."""
    path:    pathlib.Path
    changes: dict

    def edges(self, signal):
        """(time_ps, sense) of each change between known levels, +1 rising."""
        found    = []
        previous = None
        for time_ps, level in self.changes[signal]:
            if previous in ("0", "1") and level in ("0", "1") and level != previous:
                found.append((time_ps, 1 if level == "1" else -1))
            previous = level
        return found

    def level(self, signal, time_ps):
        """The level set last before time_ps, None before any."""
        changes = self.changes[signal]
        index   = bisect.bisect_left(changes, time_ps, key=lambda change: change[0]) - 1
        return changes[index][1] if index >= 0 else None


def _header(path, lines):
    """Timescale in fs and variables, with the index of the first body line."""
    tokens = []
    for number, line in enumerate(lines):
        for token in line.split():
            tokens.append((number, token))

    scale     = None
    variables = []
    scopes    = []
    position  = 0
    while position < len(tokens):
        number, keyword = tokens[position]
        where = f"{path}:{number + 1}"
        if not keyword.startswith("$"):
            raise SequencerError(f"{where}: unparsed header text '{keyword}'")
        end = position + 1
        while end < len(tokens) and tokens[end][1] != "$end":
            end += 1
        if end == len(tokens):
            raise SequencerError(f"{where}: {keyword} without $end")
        words    = [token for _, token in tokens[position + 1:end]]
        position = end + 1

        if keyword == "$enddefinitions":
            if scale is None:
                raise SequencerError(f"{path}: no $timescale")
            if position < len(tokens) and tokens[position][0] == tokens[end][0]:
                raise SequencerError(f"{where}: text after $enddefinitions $end")
            return scale, variables, tokens[end][0] + 1
        if keyword == "$timescale":
            match = TIMESCALE.fullmatch(" ".join(words))
            if match is None:
                raise SequencerError(f"{where}: unreadable timescale '{' '.join(words)}'")
            scale = int(match.group(1)) * FEMTOSECONDS[match.group(2)]
        elif keyword == "$scope":
            scopes.append(words[-1] if words else "")
        elif keyword == "$upscope":
            if not scopes:
                raise SequencerError(f"{where}: $upscope outside a scope")
            scopes.pop()
        elif keyword == "$var":
            reference = REFERENCE.fullmatch("".join(words[3:]))
            if len(words) < 4 or not words[1].isdigit() or reference is None:
                raise SequencerError(f"{where}: unreadable $var '{' '.join(words)}'")
            size   = int(words[1])
            bounds = ((int(reference.group(3)), int(reference.group(4) or reference.group(3)))
                      if reference.group(2) else (size - 1, 0))
            variables.append(Variable(words[2], size, reference.group(1), bounds, ".".join(scopes)))
        elif keyword not in ("$date", "$version", "$comment"):
            raise SequencerError(f"{where}: unknown header command {keyword}")
    raise SequencerError(f"{path}: no $enddefinitions")


def _wanted(path, variables):
    """Signal name to (code, bit) for every signal checked, the bit None for a scalar."""
    named = {}
    for variable in variables:
        named.setdefault(variable.name, []).append(variable)

    def one(name):
        found = named.get(name, [])
        if len({variable.code for variable in found}) > 1:
            places = ", ".join(f"{variable.scope}.{name}" for variable in found)
            raise SequencerError(f"{path}: {name} declared more than once ({places})")
        return found[0] if found else None

    mapping = {}
    for name in ("trig", "track"):
        variable = one(name)
        if variable is None:
            raise SequencerError(f"{path}: no signal {name}")
        if variable.size != 1:
            raise SequencerError(f"{path}: {name} has {variable.size} bits, not 1")
        mapping[name] = (variable.code, None)

    bits   = [one(f"step{bit}") for bit in range(STEP_BITS)]
    vector = one("step")
    if all(bits) and vector is None:
        for bit, variable in enumerate(bits):
            if variable.size != 1:
                raise SequencerError(f"{path}: step{bit} has {variable.size} bits, not 1")
            mapping[f"step{bit}"] = (variable.code, None)
    elif vector is not None and not any(bits):
        if vector.size != STEP_BITS or vector.range != (STEP_BITS - 1, 0):
            raise SequencerError(f"{path}: step is [{vector.range[0]}:{vector.range[1]}] of "
                                 f"{vector.size} bits, not [{STEP_BITS - 1}:0]")
        for bit in range(STEP_BITS):
            mapping[f"step{bit}"] = (vector.code, bit)
    elif vector is not None:
        raise SequencerError(f"{path}: both a vector step and scalar step bits")
    else:
        missing = [f"step{bit}" for bit, variable in enumerate(bits) if variable is None]
        raise SequencerError(f"{path}: no signal {_shown(missing)} and no vector step")
    return mapping


def _extended(value, size):
    """A vector value left-extended to size bits, as VCD writes it short."""
    if len(value) > size:
        raise ValueError
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (size - len(value)) + value


def read(path):
    """Waves of trig, track and step0 to step8 from an ngspice or Icarus VCD file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SequencerError(f"{path} does not exist")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise SequencerError(f"{path}: not a text file ({error.reason})") from None

    scale, variables, first = _header(path, lines)
    declared = {variable.code: variable for variable in variables}
    mapping  = _wanted(path, variables)
    readers  = {}
    for signal, (code, bit) in mapping.items():
        readers.setdefault(code, []).append((signal, bit))

    changes = {signal: [] for signal in SIGNALS}
    ticks   = 0
    for number, line in enumerate(lines[first:], start=first + 1):
        where = f"{path}:{number}"
        text  = line.strip()
        if not text or text in KEYWORDS or COMMENT.fullmatch(text):
            continue

        if text.startswith("#"):
            if not text[1:].isdigit():
                raise SequencerError(f"{where}: unparsed time '{text}'")
            if int(text[1:]) < ticks:
                raise SequencerError(f"{where}: time runs backwards to {text}")
            ticks = int(text[1:])
            continue

        scalar = SCALAR.fullmatch(text)
        vector = VECTOR.fullmatch(text)
        real   = REAL.fullmatch(text)
        if scalar:
            value, code = scalar.group(1).lower(), scalar.group(2)
        elif vector:
            value, code = vector.group(1).lower(), vector.group(2)
        elif real:
            value, code = None, real.group(1)
        else:
            raise SequencerError(f"{where}: unparsed line '{text}'")

        if code not in declared:
            raise SequencerError(f"{where}: identifier {code} is not declared")
        if code not in readers:
            continue
        if value is None:
            raise SequencerError(f"{where}: a real value for a logic signal: '{text}'")
        try:
            value = _extended(value, declared[code].size)
        except ValueError:
            raise SequencerError(f"{where}: {len(value)} bits for a {declared[code].size}-bit "
                                 f"signal: '{text}'") from None

        # Integer femtoseconds first, so the one division rounds once
        time_ps = ticks * scale / 1000
        for signal, bit in readers[code]:
            level = value[-1] if bit is None else value[declared[code].size - 1 - bit]
            changes[signal].append((time_ps, level))

    return Waves(path, changes)


# ----------------------------------------------------------------------
# Edge comparison
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Comparison:
    first:      pathlib.Path
    second:     pathlib.Path
    counts:     dict
    largest_ps: float
    largest_at: str
    faults:     list

    @property
    def passed(self):
        return not self.faults


def _edge(edge):
    time_ps, sense = edge
    return f"{'rise' if sense > 0 else 'fall'} at {time_ps:.3f} ps"


def compare(first, second, tolerance_ps=EDGE_TOLERANCE_PS):
    """Edges of two waves matched in order on every signal."""
    counts     = {}
    faults     = []
    largest_ps = 0.0
    largest_at = "no edges"
    for signal in SIGNALS:
        ours   = first.edges(signal)
        theirs = second.edges(signal)
        counts[signal] = (len(ours), len(theirs))

        parted = None
        for index, (one, other) in enumerate(zip(ours, theirs)):
            difference = abs(one[0] - other[0])
            if one[1] != other[1] or difference > tolerance_ps + RESOLUTION_PS:
                parted = index
                break
            if difference > largest_ps or largest_at == "no edges":
                largest_ps = difference
                largest_at = f"{signal} {_edge(one)}"

        if parted is not None:
            faults.append(f"{signal}: edge {parted + 1} is a {_edge(ours[parted])} in "
                          f"{first.path.name} and a {_edge(theirs[parted])} in {second.path.name}")
        elif len(ours) != len(theirs):
            common = min(len(ours), len(theirs))
            longer, name = ((ours, first.path.name) if len(ours) > len(theirs)
                            else (theirs, second.path.name))
            faults.append(f"{signal}: {len(ours)} edges in {first.path.name}, {len(theirs)} in "
                          f"{second.path.name}, unmatched from the {_edge(longer[common])} "
                          f"in {name} on")
    return Comparison(first.path, second.path, counts, largest_ps, largest_at, faults)


# ----------------------------------------------------------------------
# Step linearity
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Linearity:
    delays:     dict
    t0_ps:      float
    step_error: tuple
    span_ps:    float
    span_error: float
    faults:     list

    @property
    def passed(self):
        return not self.faults


def code_at(waves, time_ps):
    """The step code set before time_ps, None while a bit is unknown."""
    code = 0
    for bit in range(STEP_BITS):
        level = waves.level(f"step{bit}", time_ps)
        if level not in ("0", "1"):
            return None
        code |= (level == "1") << bit
    return code


def periods(waves, start_ps=0.0):
    """(TRIG rise, TRACK falls before the next rise) of each period from start_ps."""
    rises = [time_ps for time_ps, sense in waves.edges("trig") if sense > 0]
    falls = [time_ps for time_ps, sense in waves.edges("track") if sense < 0]
    rises = [time_ps for time_ps in rises if time_ps >= start_ps]
    falls = [time_ps for time_ps in falls if time_ps >= start_ps]
    if not rises:
        raise SequencerError(f"{waves.path}: no TRIG rise from {start_ps:.3f} ps on")
    if falls and falls[0] < rises[0]:
        raise SequencerError(f"{waves.path}: TRACK falls at {falls[0]:.3f} ps, before the "
                             f"first TRIG rise at {rises[0]:.3f} ps")
    found = []
    for index, rise in enumerate(rises):
        stop = rises[index + 1] if index + 1 < len(rises) else float("inf")
        found.append((rise, [fall for fall in falls if rise <= fall < stop]))
    return found


def linearity(waves, top=511, start_ps=0.0):
    """Delay from TRIG's rise to TRACK's fall at each code from 0 to top."""
    faults  = []
    delays  = {}
    crowded = []
    unknown = []
    order   = []
    above   = []
    changed = []
    previous = None
    for rise, falls in periods(waves, start_ps):
        if len(falls) != 1:
            crowded.append(f"{len(falls)} at {rise / 1000:.3f} ns")
            previous = None
            continue
        fall = falls[0]
        code = code_at(waves, fall)
        if code is None:
            unknown.append(f"{fall / 1000:.3f} ns")
            previous = None
            continue
        if code > top:
            above.append(f"{code} at {fall / 1000:.3f} ns")
        if previous is not None and code not in (previous, previous + 1) \
                and not (previous == top and code == 0):
            order.append(f"{previous} to {code} at {fall / 1000:.3f} ns")
        previous = code

        delay = fall - rise
        if code not in delays:
            delays[code] = delay
        elif abs(delay - delays[code]) > EDGE_TOLERANCE_PS + RESOLUTION_PS:
            changed.append(f"{code} ({delays[code]:.3f} ps, then {delay:.3f} ps)")

    if crowded:
        faults.append(f"periods without exactly one TRACK fall: {_shown(crowded)}")
    if unknown:
        faults.append(f"step code unknown at the TRACK fall at {_shown(unknown)}")
    if above:
        faults.append(f"codes above the top code {top}: {_shown(above)}")
    if order:
        faults.append(f"codes out of order: {_shown(order)}")
    if changed:
        faults.append(f"codes repeated with another delay: {_shown(changed)}")
    missing = [code for code in range(top + 1) if code not in delays]
    if missing:
        faults.append(f"codes never measured: {_shown(missing)}")

    # Largest step error, the first of equals
    step_error = None
    wide       = []
    for code in range(1, top + 1):
        if code in delays and code - 1 in delays:
            error = delays[code] - delays[code - 1] - STEP_PS
            if step_error is None or abs(error) > abs(step_error[0]):
                step_error = (error, code)
            if abs(error) > STEP_TOLERANCE_PS + RESOLUTION_PS:
                wide.append(f"{code} ({STEP_PS + error:.3f} ps)")
    if wide:
        faults.append(f"steps outside {STEP_PS:g} +- {STEP_TOLERANCE_PS:g} ps at code "
                      f"{_shown(wide)}")

    span_ps = span_error = None
    if 0 in delays and top in delays and top > 0:
        span_ps    = delays[top] - delays[0]
        span_error = span_ps / (top * STEP_PS) - 1
        if abs(span_error) > SPAN_TOLERANCE:
            faults.append(f"span from code 0 to {top} is {span_ps:.3f} ps, {span_error:+.3%} "
                          f"from {top * STEP_PS:g} ps, outside {SPAN_TOLERANCE:.1%}")
    return Linearity(delays, delays.get(0), step_error, span_ps, span_error, faults)


# ----------------------------------------------------------------------
# Benches and stimulus
# ----------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)[a-zA-Z]*")


@dataclasses.dataclass
class Bench:
    name:     str
    deck:     pathlib.Path
    stimulus: pathlib.Path
    vcd:      str
    includes: list
    top:      int
    trials:   int
    stop_ps:  int


@dataclasses.dataclass
class Stimulus:
    period_ps: int
    rises:     int
    start_ps:  int
    end_ps:    int


def _seconds(text, where):
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        raise SequencerError(f"{where}: '{text}' is not a time")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def read_bench(root, name):
    """Stimulus file, VCD name, top code, trials and stop time of one deck."""
    deck = pathlib.Path(root) / "benches" / f"{name}.sp"
    if not deck.is_file():
        raise SequencerError(f"{deck} does not exist")
    lines = []
    for line in deck.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    def single(pattern, what):
        found = [match for line in lines if (match := re.search(pattern, line, re.IGNORECASE))]
        if len(found) != 1:
            raise SequencerError(f"{deck}: {len(found)} {what}, not one")
        return found[0]

    source   = single(r"^\.model\s+\S+\s+d_source\s*\(\s*input_file\s*=\s*\"([^\"]+)\"",
                      "d_source files")
    instance = single(r"^X\S*\s.*\bsequencer\b(.*)$", "sequencer instances")
    tran     = single(r"^\s*tran\s+(\S+)\s+(\S+)", "tran lines")
    vcd      = single(r"^\s*eprvcd\s.*>\s*(\S+)\s*$", "eprvcd lines")

    parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", instance.group(1)))
    for key in ("top", "trials"):
        if not parameters.get(key, "").isdigit():
            raise SequencerError(f"{deck}: the sequencer instance gives no whole {key}")
    includes = [match.group(1) for line in lines
                if (match := re.match(r"\.inc\w*\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE))]
    stop_ps  = round(_seconds(tran.group(2), deck) * 1e12)
    return Bench(name, deck, deck.parent / source.group(1), vcd.group(1), includes,
                 int(parameters["top"]), int(parameters["trials"]), stop_ps)


def read_stimulus(path):
    """Period, CLK rises, RESET's fall and the end of the last period of a d_source file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SequencerError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 3 or words[1] not in ("0s", "1s") or words[2] not in ("0s", "1s"):
            raise SequencerError(f"{path}:{number}: unparsed line '{line.strip()}'")
        time_ps = _seconds(words[0], f"{path}:{number}") * 1e12
        if rows and time_ps <= rows[-1][0]:
            raise SequencerError(f"{path}:{number}: time does not rise")
        rows.append((time_ps, words[1], words[2]))
    if not rows:
        raise SequencerError(f"{path}: no rows")

    rises = [time_ps for index, (time_ps, clock, _) in enumerate(rows)
             if clock == "1s" and (index == 0 or rows[index - 1][1] == "0s")]
    if len(rises) < 2:
        raise SequencerError(f"{path}: fewer than two CLK rises")
    period = rises[1] - rises[0]
    if any(abs(later - earlier - period) > RESOLUTION_PS
           for earlier, later in zip(rises, rises[1:])):
        raise SequencerError(f"{path}: CLK rises are not evenly spaced")
    falls = [time_ps for index, (time_ps, _, reset) in enumerate(rows)
             if reset == "0s" and (index == 0 or rows[index - 1][2] == "1s")]
    if rows[0][2] != "1s" or len(falls) != 1 or not any(abs(falls[0] - rise) < RESOLUTION_PS
                                                          for rise in rises):
        raise SequencerError(f"{path}: RESET must start high and fall once, at a CLK rise")
    return Stimulus(round(period), len(rises), round(falls[0]), round(rises[-1] + period))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

FAILED = re.compile(r"error|fatal|cannot open|could not", re.IGNORECASE)


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SequencerError(f"{name} is not on PATH")
    return path


def _run(command, folder, log, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SequencerError(f"{what} ran past {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SequencerError(f"{what} exited with {result.returncode}; see {log}")
    failed = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if FAILED.search(line)]
    if failed:
        raise SequencerError(f"{what} reported '{failed[0]}'; see {log}")


def simulate(bench, vvp, folder):
    """XSPICE and Icarus VCD paths of one bench."""
    xspice = folder / bench.vcd
    icarus = folder / f"{bench.name}_icarus.vcd"

    # Stale files go first, so a run that writes none is caught
    xspice.unlink(missing_ok=True)
    icarus.unlink(missing_ok=True)

    # ngspice looks for a relative .include in its working folder before
    # the deck's own, though for the d_source file the deck's folder comes
    # first. The VCD is written into the working folder.
    for include in bench.includes:
        shadow = folder / include
        if shadow.exists() and shadow.resolve() != (bench.deck.parent / include).resolve():
            raise SequencerError(f"{shadow} would be read in place of the include "
                                 f"{bench.deck.parent / include}")
    (folder / ".spiceinit").write_text("* no initialisation for the sequencer runs\n")
    _run([_tool("ngspice"), "-b", str(bench.deck.resolve())], folder,
         folder / f"{bench.name}_xspice.log", f"ngspice on {bench.deck}")
    _run([_tool("vvp"), "-n", str(vvp), f"+stimulus={bench.stimulus.resolve()}",
          f"+vcd={icarus.resolve()}", f"+top={bench.top}", f"+trials={bench.trials}",
          f"+stop={bench.stop_ps}"], folder, folder / f"{bench.name}_icarus.log",
         f"vvp {vvp} on {bench.stimulus}")
    return xspice, icarus


@dataclasses.dataclass
class Report:
    comparisons: dict
    linearity:   Linearity
    seconds:     float

    @property
    def faults(self):
        found = [f"{name}: {fault}" for name, comparison in self.comparisons.items()
                 for fault in comparison.faults]
        return found + [f"{LINEARITY} linearity: {fault}" for fault in self.linearity.faults]

    def lines(self):
        width = max(len(name) for name in self.comparisons)
        lines = [f"{'bench':<{width}}  " + "  ".join(f"{signal:>6}" for signal in SIGNALS)
                 + "  largest_ps"]
        for name, comparison in self.comparisons.items():
            counts = [f"{ours}" if ours == theirs else f"{ours}/{theirs}"
                      for ours, theirs in comparison.counts.values()]
            lines.append(f"{name:<{width}}  " + "  ".join(f"{count:>6}" for count in counts)
                         + f"  {comparison.largest_ps:10.3f}")
        result = self.linearity
        if result.t0_ps is not None:
            lines.append(f"t0_ps                 = {result.t0_ps:.3f}")
        if result.step_error is not None:
            lines.append(f"largest_step_error_ps = {result.step_error[0]:+.3f} "
                         f"(code {result.step_error[1]})")
        if result.span_error is not None:
            lines.append(f"span_ps               = {result.span_ps:.3f}")
            lines.append(f"span_error_percent    = {result.span_error * 100:+.4f}")
        lines.append(f"run_s                 = {self.seconds:.1f}")
        return lines


def check(root, vvp, folder):
    started = time.monotonic()
    root    = pathlib.Path(root)
    vvp     = pathlib.Path(vvp).resolve()
    folder  = pathlib.Path(folder)
    if not vvp.is_file():
        raise SequencerError(f"{vvp} does not exist; build it with "
                             f"make build/sequencer/sequencer.vvp")
    folder.mkdir(parents=True, exist_ok=True)

    # Every deck and stimulus is read before the first run
    benches = [read_bench(root, name) for name in BENCHES]
    stimuli = [read_stimulus(bench.stimulus) for bench in benches]
    for bench, stimulus in zip(benches, stimuli):
        if bench.stop_ps < stimulus.end_ps:
            raise SequencerError(f"{bench.deck}: tran stops at {bench.stop_ps / 1000:g} ns, "
                                 f"before the stimulus ends at {stimulus.end_ps / 1000:g} ns")

    comparisons = {}
    result      = None
    for name, bench, stimulus in zip(BENCHES, benches, stimuli):
        xspice, icarus = simulate(bench, vvp, folder)
        spice_waves    = read(xspice)
        comparisons[name] = compare(spice_waves, read(icarus))
        if name == LINEARITY:
            result = linearity(spice_waves, bench.top, stimulus.start_ps)
    return Report(comparisons, result, time.monotonic() - started)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

DESCRIPTION = """\
Run the sequencer benches in XSPICE and the Verilog copy of the sequencer
in Icarus on the same stimulus, and fail a missing or extra edge on TRIG,
TRACK or a step bit, or matched edges more than 1 ps apart. From the
one-trial run, each code's delay from TRIG's rise to TRACK's fall must
step by 100 ps within 2 ps, and the span from code 0 to code 511 must be
51.1 ns within 0.5 %.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.checks.sequencer",
                                     description=DESCRIPTION)
    parser.add_argument("--root", default=str(PROJECT),
                        help="tree whose benches are run, the project unless given")
    parser.add_argument("--vvp", default=str(PROJECT / "build" / "sequencer" / "sequencer.vvp"),
                        help="compiled Icarus testbench, the project's unless given")
    parser.add_argument("--folder", help="run folder, build/sequencer of the tree unless given")
    args = parser.parse_args(argv)

    folder = args.folder or pathlib.Path(args.root) / "build" / "sequencer"
    try:
        report = check(args.root, args.vvp, folder)
    except SequencerError as error:
        print(f"sequencer: FAIL: {error}", file=sys.stderr)
        return 1

    for line in report.lines():
        print(line)
    sys.stdout.flush()
    for fault in report.faults:
        print(f"sequencer: FAIL: {fault}", file=sys.stderr)
    sys.stderr.flush()
    if report.faults:
        print(f"sequencer: failed ({len(report.faults)} faults)")
        return 1
    print("sequencer: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
