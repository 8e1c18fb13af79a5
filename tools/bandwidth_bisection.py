# ----------------------------------------------------------------------
# bandwidth_bisection.py    Track bandwidth by bisecting single sines
# ----------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huetap import kits, spice  # noqa: E402
from huetap.measure import multitone, waveform  # noqa: E402
from huetap.measure.waveform import MeasureError  # noqa: E402

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

CORNER       = "tt"
TEMPERATURE  = 27
CELLS        = ("sampler", "follower", "switch", "cap_array")
TRACK_BENCH  = ROOT / "benches" / "track.sp"
WORK         = ROOT / "build" / "bench_work" / "bisection"

REFERENCE_HZ = 10e6
LOW_HZ       = 100e6
HIGH_HZ      = 3e9
STEPS        = 10
AMPLITUDE_V  = 2e-3
CORNER_DB    = -3.0

# The sine window matches the track bench's: from 150 ns, about 100 ns of
# whole cycles, on an even grid that lands on its end.
START_S      = 150e-9
WINDOW_S     = 100e-9
SAMPLES      = 10000

FILE         = "sine.txt"


class BisectionError(Exception):
    pass


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def header(kit, netlists, parameters):
    lines = [spice.library(kit, CORNER), f".temp {TEMPERATURE}",
             f".param vdd={kit.supply['vdd_nominal']}"]
    for path in [*netlists, parameters]:
        if not pathlib.Path(path).is_file():
            raise BisectionError(f"{path} does not exist")
        lines.append(f".include {pathlib.Path(path).resolve()}")
    return "\n".join(lines)


def circuit(bench_text):
    """The track bench less its title, input sources and control block."""
    kept = []
    dropping = control = False
    for line in bench_text.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if not line.startswith("+"):
            dropping = bool(re.fullmatch(r"vstep|vt\d+|\.end", word))
        if not dropping:
            kept.append(line)
    if not any(re.match(r"(?i)xdut\s", line) for line in kept):
        raise BisectionError(f"{TRACK_BENCH} has no XDUT line")
    return "\n".join(kept)


def sine_deck(head, body, frequency):
    cycles = max(1, round(frequency * WINDOW_S))
    stop = START_S + cycles / frequency
    step = (stop - START_S) / SAMPLES
    return "\n".join([
        f"single sine at {frequency / 1e6:.6g} MHz",
        head,
        body,
        f"VIN     in      0       SIN(0 {AMPLITUDE_V} {frequency!r})",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step!r} {stop!r} {START_S!r}",
        "linearize v(in) v(hold)",
        f"wrdata {FILE} v(in) v(hold)",
        ".endc",
        ".end",
    ]) + "\n"


def track_deck(head, bench_text):
    lines = bench_text.splitlines()
    return "\n".join([lines[0], head, *lines[1:]]) + "\n"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def sine_gain(kit, head, body, folder, frequency):
    run = folder / f"sine_{frequency / 1e6:.6f}mhz"
    spice.run(kit, run, "sine", sine_deck(head, body, frequency))
    columns = waveform.read(run / FILE, [multitone.INPUT, multitone.OUTPUT])
    time = columns["time"]
    span = waveform.window(time, time[0], time[-1], frequency)
    given = waveform.phasor(time[span], columns[multitone.INPUT][span], frequency)
    return abs(waveform.phasor(time[span], columns[multitone.OUTPUT][span], frequency) / given)


def bisect(gain_db, low, high, steps):
    """-3 dB frequency by bisection in log frequency, with each trial.

    Fails when the search ends at either end of its bracket, since the
    crossing then lies outside it.
    """
    trials = []
    bottom, top = low, high
    for _ in range(steps):
        middle = math.sqrt(bottom * top)
        relative = gain_db(middle)
        trials.append((middle, relative))
        if relative > CORNER_DB:
            bottom = middle
        else:
            top = middle
    if bottom == low or top == high:
        edge = low if bottom == low else high
        raise BisectionError(f"the search ended at the bracket's edge, {edge / 1e6:g} MHz: "
                             f"the -3 dB point lies outside {low / 1e6:g} to {high / 1e6:g} MHz")
    return math.sqrt(bottom * top), trials


def multitone_bandwidth(kit, head, bench_text, folder):
    run = folder / "multitone"
    spice.run(kit, run, "track", track_deck(head, bench_text))
    columns = waveform.read(run / multitone.FILE, [multitone.INPUT, multitone.OUTPUT])
    corner, _ = multitone.bandwidth(columns["time"], columns[multitone.INPUT], columns[multitone.OUTPUT],
                                    [tone * 1e6 for tone in multitone.TONES_MHZ],
                                    multitone.REFERENCE_MHZ * 1e6, multitone.AMPLITUDE_V)
    return corner


def compare(kit, netlists, parameters, folder, steps=STEPS, report=print):
    """Bisected and multitone -3 dB frequencies of the track bench at tt."""
    head = header(kit, netlists, parameters)
    bench_text = TRACK_BENCH.read_text()
    body = circuit(bench_text)
    folder = pathlib.Path(folder)

    reference = sine_gain(kit, head, body, folder, REFERENCE_HZ)
    report(f"  {REFERENCE_HZ / 1e6:9.3f} MHz  {20 * math.log10(reference):8.3f} dB  reference")

    def relative_db(frequency):
        relative = 20 * math.log10(sine_gain(kit, head, body, folder, frequency) / reference)
        report(f"  {frequency / 1e6:9.3f} MHz  {relative:8.3f} dB")
        return relative

    bisected, _ = bisect(relative_db, LOW_HZ, HIGH_HZ, steps)
    return bisected, multitone_bandwidth(kit, head, bench_text, folder)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisect the track bandwidth with single sines at tt "
                                                 "and compare it with the multitone figure")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--netlist", nargs="+", help="schematic files, default netlists/KIT/CELL.spice")
    parser.add_argument("--parameters", help="bench parameters, default build/KIT/bench.spice")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--work")
    args = parser.parse_args(argv)

    try:
        kit        = kits.load(args.kit)
        netlists   = args.netlist or [ROOT / "netlists" / kit.name / f"{cell}.spice" for cell in CELLS]
        parameters = args.parameters or ROOT / "build" / kit.name / "bench.spice"
        work       = pathlib.Path(args.work or WORK / kit.name)
        bisected, multitoned = compare(kit, netlists, parameters, work, args.steps)
    except (kits.KitError, spice.SpiceError, MeasureError, BisectionError) as error:
        sys.exit(f"bandwidth_bisection: FAIL: {error}")

    print(f"bisection_mhz  = {bisected / 1e6:.6g}")
    print(f"multitone_mhz  = {multitoned / 1e6:.6g}")
    print(f"difference_pct = {100 * (multitoned / bisected - 1):.3g}")


if __name__ == "__main__":
    main()
