# ----------------------------------------------------------------------
# rebuild.py    Equivalent-time rebuild fitted to the tracked reference
# ----------------------------------------------------------------------

import argparse
import math
import sys

import numpy

from huetap.measure import waveform
from huetap.measure.waveform import MeasureError

# ----------------------------------------------------------------------
# Bench and limits
# ----------------------------------------------------------------------

FILE     = "rebuild_waveform.txt"
POINTS   = "rebuild_points.csv"
SUPPLY   = "v(vdd)"
TRIG     = "v(trig)"
TRACK    = "v(track)"
HOLD     = "v(hold)"
FOLLOWER = "v(follower)"

STEPS   = 64
CLOCKED = 2
QUIET_S = 1.4e-9
READ_S  = 5e-9

STEP_S           = 100e-12
STEP_TOLERANCE_S = 10e-12
REFERENCE_V      = 2e-3
SPREAD_V         = 10e-3

# delay search: a grid over the bounds, then grids of REFINE_POINTS
# across two spacings of the best point, REFINEMENTS times
SEARCH_S      = 1e-9
GRID_S        = 1e-12
REFINE_POINTS = 41
REFINEMENTS   = 4


def ns(seconds):
    return f"{seconds * 1e9:.6g} ns"


# ----------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which signal crosses level, interpolated linearly.

    level may be one value or one per sample. A sample on the level
    counts as above it.
    """
    above_by = numpy.asarray(signal, dtype=float) - level
    above = above_by >= 0
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    before, after = above_by[index], above_by[index + 1]
    return time[index] + before / (before - after) * (time[index + 1] - time[index])


def periods(trig_rises, track_falls, steps):
    """The reference period and the step periods.

    Returns the index of the reference period among the TRIG rises, and
    the TRIG rise and the TRACK fall of each step period.
    """
    trig_rises = numpy.asarray(trig_rises, dtype=float)
    track_falls = numpy.asarray(track_falls, dtype=float)
    if len(trig_rises) == 0:
        raise MeasureError("TRIG never rises")
    if len(track_falls) and track_falls[0] < trig_rises[0]:
        raise MeasureError(f"TRACK falls at {ns(track_falls[0])}, before the first TRIG rise "
                           f"at {ns(trig_rises[0])}")

    owner = numpy.searchsorted(trig_rises, track_falls, side="right") - 1
    counts = numpy.bincount(owner, minlength=len(trig_rises))
    empty = numpy.nonzero(counts == 0)[0]
    if len(empty) == 0:
        raise MeasureError(f"TRACK falls in each of the {len(trig_rises)} periods: no reference period")
    if len(empty) > 1:
        starts = ", ".join(ns(trig_rises[index]) for index in empty)
        raise MeasureError(f"{len(empty)} periods have no TRACK fall, not one (from {starts})")

    reference = int(empty[0])
    if reference < CLOCKED:
        raise MeasureError(f"the reference period from {ns(trig_rises[reference])} follows "
                           f"{reference} clocked periods, fewer than {CLOCKED}")
    following = counts[reference + 1:]
    if len(following) != steps:
        raise MeasureError(f"{len(following)} periods follow the reference period, not {steps} steps")
    several = numpy.nonzero(following != 1)[0]
    if len(several):
        step = int(several[0])
        raise MeasureError(f"TRACK falls {following[step]} times in step {step}, "
                           f"the period from {ns(trig_rises[reference + 1 + step])}")

    rises = trig_rises[reference + 1:]
    falls = track_falls[owner > reference]
    return reference, rises, falls


# ----------------------------------------------------------------------
# Strobes, held values and reference
# ----------------------------------------------------------------------

def step_error(delays, step=STEP_S, tolerance=STEP_TOLERANCE_S):
    """Largest deviation of the strobe delay's steps from step."""
    delays = numpy.asarray(delays, dtype=float)
    if len(delays) < 2:
        raise MeasureError(f"{len(delays)} strobe delays, too few for a step")
    steps = numpy.diff(delays)
    deviation = numpy.abs(steps - step)
    worst = int(numpy.argmax(deviation))
    if deviation[worst] > tolerance:
        raise MeasureError(f"the strobe delay steps by {steps[worst] * 1e12:.4g} ps from step {worst} "
                           f"to {worst + 1}, outside {step * 1e12:g} +- {tolerance * 1e12:g} ps")
    return deviation[worst]


def held_values(time, hold, track, level, falls, read):
    """HOLD at read after each TRACK fall, failing where TRACK rises first."""
    falls = numpy.asarray(falls, dtype=float)
    instants = falls + read
    if len(instants) and instants[-1] > time[-1]:
        raise MeasureError(f"the last read, at {ns(instants[-1])}, is past the waveform's end "
                           f"at {ns(time[-1])}")
    rises = crossings(time, track, level, rising=True)
    for step, (fall, instant) in enumerate(zip(falls, instants)):
        early = rises[(rises > fall) & (rises <= instant)]
        if len(early):
            raise MeasureError(f"TRACK rises {ns(early[0] - fall)} after its fall in step {step}, "
                               f"before the read at {ns(read)}")
    return numpy.interp(instants, time, hold)


def reference_trace(time, value, start, stop):
    """value from start to stop against the time since start, both ends included."""
    inside = (time > start) & (time < stop)
    instants = numpy.concatenate([[start], time[inside], [stop]])
    return instants - start, numpy.interp(instants, time, value)


def check_tracking(time, track, level, start, stop):
    """Fail unless TRACK stays high over the reference period."""
    inside = (time >= start) & (time <= stop)
    low = numpy.nonzero(inside & (track < level))[0]
    if len(low):
        raise MeasureError(f"TRACK is low at {ns(time[low[0]])}, in the reference period "
                           f"from {ns(start)}")


def reference_error(time, hold, follower, start, stop, quiet):
    """HOLD less the follower output at quiet after the reference TRIG."""
    if not 0 <= quiet <= stop - start:
        raise MeasureError(f"the quiet time {ns(quiet)} is outside the reference period, "
                           f"{ns(stop - start)} long")
    instant = start + quiet
    return float(numpy.interp(instant, time, hold) - numpy.interp(instant, time, follower))


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def least_squares(reference_time, reference_value, delays, held, candidates):
    """Offset, gain and mean squared residual for each candidate delay."""
    values = numpy.interp(delays[None, :] + candidates[:, None], reference_time, reference_value)
    mean = values.mean(axis=1)
    centred = values - mean[:, None]
    spread = numpy.sum(centred ** 2, axis=1)
    covariance = centred @ (held - held.mean())
    gain = numpy.divide(covariance, spread, out=numpy.zeros_like(spread), where=spread > 0)
    offset = held.mean() - gain * mean
    residual = held[None, :] - offset[:, None] - gain[:, None] * values
    return offset, gain, numpy.mean(residual ** 2, axis=1)


def check_spread(reference_time, reference_value, instants):
    values = numpy.interp(instants, reference_time, reference_value)
    spread = numpy.ptp(values)
    if spread < SPREAD_V:
        raise MeasureError(f"the reference spans {spread * 1e3:.4g} mV at the strobe instants, "
                           f"under {SPREAD_V * 1e3:g} mV: the gain is undetermined")


def fit(reference_time, reference_value, delays, held, search=SEARCH_S):
    """Fit held = offset + gain * reference(delays + delay) by least squares.

    The delay is positive when the sampler holds a value that the
    reference reaches after the strobe. It is searched within +-search,
    narrowed so that every instant stays inside the reference trace, and
    a best delay on a bound of that range fails. Returns offset, gain,
    delay and the rms residual.
    """
    reference_time = numpy.asarray(reference_time, dtype=float)
    reference_value = numpy.asarray(reference_value, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    held = numpy.asarray(held, dtype=float)
    if len(delays) != len(held):
        raise MeasureError(f"{len(held)} held values for {len(delays)} strobe delays")
    if len(delays) < 3:
        raise MeasureError(f"{len(delays)} steps, too few to fit an offset, a gain and a delay")
    if len(reference_time) < 2 or not numpy.all(numpy.diff(reference_time) > 0):
        raise MeasureError("the reference trace does not rise strictly in time")
    if delays.min() < reference_time[0] or delays.max() > reference_time[-1]:
        raise MeasureError(f"strobe delays from {ns(delays.min())} to {ns(delays.max())} leave the reference "
                           f"period, {ns(reference_time[0])} to {ns(reference_time[-1])}")
    check_spread(reference_time, reference_value, delays)

    # bounds that keep every instant inside the reference
    lower = max(-search, reference_time[0] - delays.min())
    upper = min(search, reference_time[-1] - delays.max())
    count = math.ceil((upper - lower) / GRID_S) + 1
    candidates = numpy.linspace(lower, upper, count)
    squares = least_squares(reference_time, reference_value, delays, held, candidates)[2]
    best = int(numpy.argmin(squares))
    if best in (0, count - 1):
        raise MeasureError(f"the best delay is on the search bound, {candidates[best] * 1e12:.4g} ps "
                           f"(searched {lower * 1e12:.4g} ps to {upper * 1e12:.4g} ps)")

    # refinement
    delay = candidates[best]
    spacing = candidates[1] - candidates[0]
    for _ in range(REFINEMENTS):
        candidates = numpy.clip(numpy.linspace(delay - spacing, delay + spacing, REFINE_POINTS), lower, upper)
        squares = least_squares(reference_time, reference_value, delays, held, candidates)[2]
        delay = candidates[int(numpy.argmin(squares))]
        spacing = candidates[1] - candidates[0]

    check_spread(reference_time, reference_value, delays + delay)
    offset, gain, squares = least_squares(reference_time, reference_value, delays, held, numpy.array([delay]))
    return float(offset[0]), float(gain[0]), float(delay), math.sqrt(squares[0])


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def rebuild(columns, steps=STEPS, quiet=QUIET_S, read=READ_S):
    """Figures and datasheet points of one rebuild waveform."""
    if steps < 3:
        raise MeasureError(f"{steps} steps, too few to fit an offset, a gain and a delay")
    if not read > 0:
        raise MeasureError(f"the read time {ns(read)} is not after the strobe")
    time  = columns["time"]
    level = columns[SUPPLY] / 2.0

    # periods
    trig_rises  = crossings(time, columns[TRIG], level, rising=True)
    track_falls = crossings(time, columns[TRACK], level, rising=False)
    reference, rises, falls = periods(trig_rises, track_falls, steps)
    start, stop = trig_rises[reference], trig_rises[reference + 1]

    # reference
    check_tracking(time, columns[TRACK], level, start, stop)
    mismatch = reference_error(time, columns[HOLD], columns[FOLLOWER], start, stop, quiet)
    if abs(mismatch) > REFERENCE_V:
        raise MeasureError(f"HOLD is {mismatch * 1e3:.4g} mV off the follower output {ns(quiet)} into "
                           f"the reference period, more than {REFERENCE_V * 1e3:g} mV: the tracked "
                           f"HOLD is not the follower output")
    reference_time, reference_value = reference_trace(time, columns[HOLD], start, stop)

    # steps
    delays = falls - rises
    error  = step_error(delays)
    held   = held_values(time, columns[HOLD], columns[TRACK], level, falls, read)

    offset, gain, delay, residual = fit(reference_time, reference_value, delays, held)
    at_strobe = numpy.interp(delays, reference_time, reference_value)
    fitted = offset + gain * numpy.interp(delays + delay, reference_time, reference_value)

    figures = {
        "rebuild_step_error_ps": error * 1e12,
        "rebuild_reference_mv":  abs(mismatch) * 1e3,
        "rebuild_residual_mv":   residual * 1e3,
        "rebuild_gain":          gain,
        "rebuild_delay_ps":      delay * 1e12,
        "rebuild_offset_mv":     offset * 1e3,
        "rebuild_pedestal_mv":   (offset + (gain - 1.0) * at_strobe[0]) * 1e3,
        "rebuild_t0_ps":         delays[0] * 1e12,
    }
    points = list(zip(range(steps), delays, held, at_strobe, fitted))
    return figures, points


def write_points(path, points):
    lines = ["step,strobe_delay_ps,held_v,reference_v,fitted_v"]
    lines += [f"{step},{delay * 1e12:.4f},{held:.7f},{reference:.7f},{fitted:.7f}"
              for step, delay, held, reference, fitted in points]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.measure.rebuild",
                                     description="Aperture delay and gain from the rebuild bench's waveform")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--quiet", type=float, default=QUIET_S,
                        help=f"reference check after the reference TRIG, seconds (default {QUIET_S:g})")
    parser.add_argument("--read", type=float, default=READ_S,
                        help=f"HOLD read after each TRACK fall, seconds (default {READ_S:g})")
    parser.add_argument("--steps", type=int, default=STEPS, help=f"step periods (default {STEPS})")
    args = parser.parse_args(argv)

    try:
        folder  = waveform.folder(args.folder)
        columns = waveform.read(folder / FILE, [SUPPLY, TRIG, TRACK, HOLD, FOLLOWER])
        figures, points = rebuild(columns, args.steps, args.quiet, args.read)
        write_points(folder / POINTS, points)
    except (MeasureError, OSError) as error:
        print(f"rebuild: FAIL: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
