# ----------------------------------------------------------------------
# multitone.py    Track bandwidth from one multitone transient
# ----------------------------------------------------------------------

import argparse
import math
import sys

import numpy

from huetap.measure import waveform
from huetap.measure.waveform import MeasureError

# ----------------------------------------------------------------------
# Tones of benches/track.sp
# ----------------------------------------------------------------------

# Every tone is 10 MHz times a whole number one above a multiple of three:
# a window of 100 ns holds whole cycles of each, and no sum or difference
# of two tones lands on a tone, so the follower's second-order products
# stay off the measured bins. The deck's tones are checked at IN.
TONES_MHZ = (10, 40, 100, 190, 280, 370, 430, 490, 550, 610, 670, 730, 790, 850,
             910, 970, 1030, 1090, 1150, 1210, 1300, 1420, 1510, 1750, 2020, 2500, 2980)
REFERENCE_MHZ    = 10
AMPLITUDE_V      = 2e-3
AMPLITUDE_SPREAD = 0.02

FILE      = "multitone.txt"
INPUT     = "v(in)"
OUTPUT    = "v(hold)"
CORNER_DB = -3.0


# ----------------------------------------------------------------------
# Tones and gains
# ----------------------------------------------------------------------

def check_tones(frequencies, reference):
    """Fail unless the tones rise strictly and the reference is the lowest."""
    if len(frequencies) < 2:
        raise MeasureError(f"{len(frequencies)} tones, too few to bracket a -3 dB point")
    if any(frequency <= 0 for frequency in frequencies):
        raise MeasureError("a tone frequency is not positive")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasureError("tone frequencies do not rise strictly")
    if reference != frequencies[0]:
        raise MeasureError(f"reference tone {reference / 1e6:g} MHz is not the lowest tone, "
                           f"{frequencies[0] / 1e6:g} MHz")


def tone_gains(time, input, output, frequencies, amplitude):
    """Gain of each tone, HOLD over IN, each taken over whole cycles.

    Each tone at IN must be within AMPLITUDE_SPREAD of amplitude, so a
    deck whose tones differ from the table fails here.
    """
    gains = []
    for frequency in frequencies:
        given = waveform.phasor(time, input, frequency)
        if abs(abs(given) / amplitude - 1) > AMPLITUDE_SPREAD:
            raise MeasureError(f"input tone at {frequency / 1e6:g} MHz is {abs(given) * 1e3:.4g} mV, "
                               f"not {amplitude * 1e3:g} mV")
        gains.append(abs(waveform.phasor(time, output, frequency) / given))
    return numpy.array(gains)


def relative_db(gains):
    """Gains in dB against the first, the reference tone."""
    gains = numpy.asarray(gains, dtype=float)
    if not numpy.all(gains > 0):
        raise MeasureError("a tone's gain is zero")
    return 20.0 * numpy.log10(gains / gains[0])


# ----------------------------------------------------------------------
# -3 dB point
# ----------------------------------------------------------------------

def reference_pole(frequencies, relative):
    """Single pole through the two lowest tones, infinite where they do not fall.

    Zero where they fall faster than any single pole.
    """
    power = 10.0 ** (relative[1] / 10.0)
    if power >= 1.0:
        return math.inf
    spread = (frequencies[1] / frequencies[0]) ** 2
    if spread * power <= 1.0:
        return 0.0
    return frequencies[0] * math.sqrt((spread * power - 1.0) / (1.0 - power))


def corner_frequency(frequencies, relative):
    """First -3 dB crossing, interpolated linearly in frequency between tones.

    Linear in frequency rather than in its logarithm, because for a single
    pole from 300 MHz up that errs by under 0.3 % on TONES_MHZ. A reference
    on the slope would hide a low pole, so the two lowest tones must not
    fall as a pole below the lowest tone.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    relative = numpy.asarray(relative, dtype=float)
    if len(frequencies) != len(relative) or len(frequencies) < 2:
        raise MeasureError(f"{len(relative)} gains for {len(frequencies)} tones")

    pole = reference_pole(frequencies, relative)
    if pole < frequencies[0]:
        raise MeasureError(f"the {frequencies[1] / 1e6:g} MHz tone is {relative[1]:.3g} dB from the reference, "
                           f"a pole at {pole / 1e6:.3g} MHz: the -3 dB point lies below the lowest tone, "
                           f"{frequencies[0] / 1e6:g} MHz")

    below = numpy.nonzero(relative <= CORNER_DB)[0]
    if len(below) == 0:
        raise MeasureError(f"no tone is {CORNER_DB:g} dB down: the -3 dB point lies above the highest tone, "
                           f"{frequencies[-1] / 1e6:g} MHz at {relative[-1]:.3g} dB")
    index = below[0]
    low, high = frequencies[index - 1], frequencies[index]
    step = (CORNER_DB - relative[index - 1]) / (relative[index] - relative[index - 1])
    return low + (high - low) * step


def bandwidth(time, input, output, frequencies, reference, amplitude):
    """-3 dB frequency of HOLD against IN, and the tones' relative gains."""
    check_tones(frequencies, reference)
    span = waveform.window(time, time[0], time[-1], frequencies[-1])
    time, input, output = time[span], input[span], output[span]
    relative = relative_db(tone_gains(time, input, output, frequencies, amplitude))
    return corner_frequency(frequencies, relative), relative


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.measure.multitone",
                                     description="Track bandwidth from the track bench's multitone waveform")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    frequencies = [tone * 1e6 for tone in TONES_MHZ]
    try:
        path    = waveform.folder(args.folder) / FILE
        columns = waveform.read(path, [INPUT, OUTPUT])
        corner, relative = bandwidth(columns["time"], columns[INPUT], columns[OUTPUT],
                                     frequencies, REFERENCE_MHZ * 1e6, AMPLITUDE_V)
    except MeasureError as error:
        print(f"multitone: FAIL: {error}", file=sys.stderr)
        return 1

    for frequency, gain in zip(TONES_MHZ, relative):
        print(f"  {frequency:6g} MHz  {gain:8.3f} dB")
    print(f"bandwidth_mhz = {corner / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
