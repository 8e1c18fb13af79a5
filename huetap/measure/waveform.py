# ----------------------------------------------------------------------
# waveform.py    Written waveforms and their Fourier components
# ----------------------------------------------------------------------

import math
import os
import pathlib

import numpy

# A window may miss a whole number of cycles by this fraction of a cycle,
# which covers the rounding of wrdata's printed times.
CYCLE_TOLERANCE = 1e-3

# Fewest samples in each cycle of the highest frequency taken.
SAMPLES_PER_CYCLE = 10


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def folder(given=None):
    """The run folder: the one given, else signoff's $SIGNOFF_DIR."""
    path = given or os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
    return pathlib.Path(path)


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for time and each of names, and fails on a file
    that is missing, empty, short of a column, or holds anything but
    finite numbers under strictly rising times.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = [word.lower() for word in lines[0].split()]
    wanted = ["time", *(name.lower() for name in names)]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header '{lines[0].strip()}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} samples, too few for a waveform")

    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    time = table[:, header.index("time")]
    if not numpy.all(numpy.diff(time) > 0):
        raise MeasureError(f"{path}: times do not rise strictly")
    return {name: table[:, header.index(name)] for name in wanted}


# ----------------------------------------------------------------------
# Fourier components
# ----------------------------------------------------------------------

def window(time, start, stop, highest_hz):
    """Index slice of the samples from start to stop, both on samples.

    The window's ends must fall on samples, within CYCLE_TOLERANCE of a
    cycle of highest_hz, and it must hold SAMPLES_PER_CYCLE samples for
    each of those cycles.
    """
    if not stop > start:
        raise MeasureError(f"window from {start:.6g} s to {stop:.6g} s is empty")
    slack = CYCLE_TOLERANCE / highest_hz
    first = int(numpy.searchsorted(time, start - slack))
    last  = int(numpy.searchsorted(time, stop + slack)) - 1
    if first >= len(time) or last < 0 or abs(time[first] - start) > slack or abs(time[last] - stop) > slack:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s does not start and end on samples "
                           f"of the waveform, {time[0]:.6g} s to {time[-1]:.6g} s")
    needed = SAMPLES_PER_CYCLE * (stop - start) * highest_hz
    if last - first + 1 < needed:
        raise MeasureError(f"{last - first + 1} samples from {start:.6g} s to {stop:.6g} s, "
                           f"fewer than {math.ceil(needed)} for {highest_hz / 1e6:g} MHz")
    return slice(first, last + 1)


def whole_cycles(span, frequency):
    """Cycles of frequency in span, failing unless they are whole."""
    cycles = span * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
        raise MeasureError(f"{span * 1e9:.6g} ns holds {cycles:.6g} cycles of "
                           f"{frequency / 1e6:g} MHz, not a whole number")
    return round(cycles)


def phasor(time, signal, frequency):
    """Complex amplitude of frequency in signal, over whole cycles.

    The trapezoid rule over a whole number of cycles on an even grid is
    the discrete Fourier sum, exact for tones below half the sample rate.
    """
    whole_cycles(time[-1] - time[0], frequency)
    product = signal * numpy.exp(-2j * math.pi * frequency * time)
    area = numpy.sum((product[1:] + product[:-1]) * numpy.diff(time)) / 2.0
    return 2.0 * area / (time[-1] - time[0])
