# ----------------------------------------------------------------------
# linearity.py    Track gain spread over the input amplitudes
# ----------------------------------------------------------------------

import argparse
import sys

import numpy

from huetap.measure import waveform
from huetap.measure.waveform import MeasureError

# ----------------------------------------------------------------------
# Segments of benches/linearity.sp
# ----------------------------------------------------------------------

FREQUENCY_HZ     = 100e6
CYCLES           = 10
AMPLITUDE_SPREAD = 0.02

# amplitude (mV) and start of the ten measured cycles (ns)
SEGMENTS = (
    (10,   80),
    (20,  200),
    (40,  320),
    (80,  440),
    (160, 560),
)

FILE   = "linearity.txt"
INPUT  = "v(in)"
OUTPUT = "v(hold)"


# ----------------------------------------------------------------------
# Gains
# ----------------------------------------------------------------------

def segment_gains(time, input, output, segments, frequency, cycles):
    """Fundamental gain, HOLD over IN, over the whole cycles of each segment.

    Each segment's input must be within AMPLITUDE_SPREAD of its amplitude,
    so a deck whose segments differ from the table fails here.
    """
    if not segments:
        raise MeasureError("no segments")
    gains = []
    for amplitude, start in segments:
        span = waveform.window(time, start, start + cycles / frequency, frequency)
        given = waveform.phasor(time[span], input[span], frequency)
        if abs(abs(given) / amplitude - 1) > AMPLITUDE_SPREAD:
            raise MeasureError(f"input from {start * 1e9:g} ns is {abs(given) * 1e3:.4g} mV, "
                               f"not {amplitude * 1e3:g} mV")
        gains.append(abs(waveform.phasor(time[span], output[span], frequency) / given))
    return numpy.array(gains)


def deviation_db(gains):
    """Highest gain less lowest gain, in dB."""
    gains = numpy.asarray(gains, dtype=float)
    if len(gains) < 2:
        raise MeasureError(f"{len(gains)} gains, too few for a spread")
    if not numpy.all(gains > 0):
        raise MeasureError("a segment's gain is zero")
    return 20.0 * numpy.log10(gains.max() / gains.min())


def distortion_db(time, output, frequency):
    """Everything at HOLD but DC and the fundamental, in dB of the fundamental.

    The window must hold whole cycles on an even grid, as for phasor.
    """
    fundamental = waveform.phasor(time, output, frequency)
    if abs(fundamental) == 0:
        raise MeasureError("the segment holds no fundamental")
    span  = time[-1] - time[0]
    mean  = numpy.sum((output[1:] + output[:-1]) * numpy.diff(time)) / (2.0 * span)
    rest  = output - mean - numpy.real(fundamental * numpy.exp(2j * numpy.pi * frequency * time))
    power = numpy.sum((rest[1:] ** 2 + rest[:-1] ** 2) * numpy.diff(time)) / (2.0 * span)
    if power <= 0:
        raise MeasureError("the segment holds nothing but its fundamental")
    return 10.0 * numpy.log10(power / (abs(fundamental) ** 2 / 2.0))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.measure.linearity",
                                     description="Gain spread from the linearity bench's waveform")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    segments = [(amplitude * 1e-3, start * 1e-9) for amplitude, start in SEGMENTS]
    try:
        path      = waveform.folder(args.folder) / FILE
        columns   = waveform.read(path, [INPUT, OUTPUT])
        gains     = segment_gains(columns["time"], columns[INPUT], columns[OUTPUT],
                                  segments, FREQUENCY_HZ, CYCLES)
        deviation = deviation_db(gains)
        amplitude, start = max(segments)
        span = waveform.window(columns["time"], start, start + CYCLES / FREQUENCY_HZ, FREQUENCY_HZ)
        distortion = distortion_db(columns["time"][span], columns[OUTPUT][span], FREQUENCY_HZ)
    except MeasureError as error:
        print(f"linearity: FAIL: {error}", file=sys.stderr)
        return 1

    for (amplitude, _), gain in zip(SEGMENTS, gains):
        print(f"  {amplitude:4g} mV  {20.0 * numpy.log10(gain):8.4f} dB")
    print(f"gain_deviation_db = {deviation:.6g}")
    print(f"distortion_db = {distortion:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
