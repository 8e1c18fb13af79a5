# ----------------------------------------------------------------------
# test_rebuild.py    Rebuild periods, reference check and fit
# ----------------------------------------------------------------------

import re

import numpy
import pytest

from huetap.measure import rebuild
from huetap.measure.waveform import MeasureError

# ----------------------------------------------------------------------
# Synthetic rebuild waveform
# ----------------------------------------------------------------------

SUPPLY_V = 1.8
PERIOD_S = 25e-9
START_S  = 5e-9
EDGE_S   = 100e-12
HIGH_S   = 12.5e-9
HOLD_S   = 10e-9
T0_S     = 1e-9
FILLER_S = 40e-12

# PWL corners of the subpeak in benches/rebuild.sp
DECAY_S   = 2e-9
ONSET_S   = 1.51e-9
PEAK_V    = 0.1
CORNERS_S = (0, 200e-12, 700e-12, 1.2e-9, 1.7e-9, 2.2e-9, 2.7e-9, 3.2e-9, 3.7e-9, 4.2e-9, 4.7e-9,
             5.2e-9, 6.2e-9, 7.2e-9, 8.2e-9, 10.2e-9, 12.2e-9, 14.2e-9, 25e-9)
SHAPE_TIME  = numpy.array(CORNERS_S)
SHAPE_VALUE = numpy.concatenate([[0.0], numpy.exp(-(SHAPE_TIME[1:-2] - 200e-12) / DECAY_S), [0.0, 0.0]])

# follower output and the fitted figures
BASE_V        = 0.8
FOLLOWER_GAIN = 0.95
OFFSET_V      = -7e-3
GAIN          = 0.985
DELAY_S       = 35e-12
PATTERN_V     = 0.3e-3
DROOP         = -1e-3 / 1e-9


def subpeak(time, peak=PEAK_V):
    return peak * numpy.interp(time, SHAPE_TIME, SHAPE_VALUE, left=0.0, right=0.0)


def reference_value(since_trig, peak=PEAK_V, mismatch=0.0):
    """HOLD in the reference period against the time since its TRIG crossing."""
    return BASE_V + mismatch + FOLLOWER_GAIN * subpeak(since_trig + EDGE_S / 2 - ONSET_S, peak)


def bench(offset=OFFSET_V, gain=GAIN, delay=DELAY_S, pattern=PATTERN_V, peak=PEAK_V, mismatch=0.0,
          clocked=2, reference=True, steps=64, skew=None, injected=None):
    """Columns of a rebuild waveform with known held values.

    HOLD follows the follower output except in the hold after each
    strobe, where step k holds offset + gain * reference(d_k + delay)
    plus an alternating pattern and any injected error at the read time,
    and droops at DROOP. Every corner of the piecewise-linear signals is
    a sample, so linear interpolation of the file is exact.
    """
    kinds  = ["clocked"] * clocked + ["reference"] * reference + ["step"] * steps
    starts = START_S + PERIOD_S * numpy.arange(len(kinds))
    end    = starts[-1] + PERIOD_S - 1e-9
    skew     = numpy.zeros(steps) if skew is None else numpy.asarray(skew)
    injected = numpy.zeros(steps) if injected is None else numpy.asarray(injected)

    # strobes
    trig_corners  = [(0.0, 0.0)]
    track_corners = [(0.0, SUPPLY_V)]
    strobes = []
    step = 0
    for kind, start in zip(kinds, starts):
        trig_corners += [(start, 0.0), (start + EDGE_S, SUPPLY_V),
                         (start + HIGH_S, SUPPLY_V), (start + HIGH_S + EDGE_S, 0.0)]
        if kind == "reference":
            continue
        code = step if kind == "step" else 0
        edge = start + T0_S + code * rebuild.STEP_S + (skew[step] if kind == "step" else 0.0)
        track_corners += [(edge, SUPPLY_V), (edge + EDGE_S, 0.0),
                          (edge + HOLD_S, 0.0), (edge + HOLD_S + EDGE_S, SUPPLY_V)]
        strobes.append((kind, start, edge + EDGE_S / 2, step))
        step += kind == "step"

    # samples: an irregular filler and every corner
    corners = [time for time, _ in trig_corners + track_corners]
    corners += [start + ONSET_S + corner for start in starts for corner in CORNERS_S]
    corners += [fall + offset for _, _, fall, _ in strobes for offset in (0.0, 1e-12, HOLD_S)]
    corners = numpy.sort([0.0, end] + [corner for corner in corners if corner <= end])
    filler = numpy.arange(FILLER_S, end, FILLER_S)
    filler = filler + 0.2 * FILLER_S * numpy.sin(1.7 * numpy.arange(len(filler)))
    after = numpy.clip(numpy.searchsorted(corners, filler), 1, len(corners) - 1)
    near = numpy.minimum(filler - corners[after - 1], corners[after] - filler) < 1e-12
    time = numpy.unique(numpy.round(numpy.concatenate([filler[~near], corners]), 16))

    trig  = numpy.interp(time, *zip(*trig_corners))
    track = numpy.interp(time, *zip(*track_corners))
    input = sum(subpeak(time - start - ONSET_S, peak) for start in starts)
    follower = BASE_V + FOLLOWER_GAIN * input

    # hold
    hold = follower.copy()
    if reference:
        start = starts[clocked]
        hold[(time >= start) & (time <= start + PERIOD_S + EDGE_S)] += mismatch
    for kind, start, fall, step in strobes:
        if kind == "step":
            since = fall - (start + EDGE_S / 2)
            value = offset + gain * reference_value(since + delay, peak, mismatch)
            value += pattern * (-1) ** step + injected[step]
        else:
            value = numpy.interp(fall, time, follower)
        held = (time > fall) & (time <= fall + HOLD_S)
        hold[held] = value + DROOP * (time[held] - fall - rebuild.READ_S)

    return {"time": time, "v(vdd)": numpy.full_like(time, SUPPLY_V), "v(trig)": trig, "v(track)": track,
            "v(hold)": hold, "v(follower)": follower, "v(in)": input}


def write(path, columns):
    names = ["time", "v(vdd)", "v(trig)", "v(track)", "v(hold)", "v(follower)", "v(in)"]
    table = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture(scope="module")
def synthetic():
    return bench()


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_crossings_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 0.5, 1.5, 1.5, 0.0])
    assert rebuild.crossings(time, signal, 1.0, rising=True) == pytest.approx([1.5])
    assert rebuild.crossings(time, signal, 1.0, rising=False) == pytest.approx([3 + 1 / 3])


def test_crossing_on_a_sample_counted_once():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    signal = numpy.array([0.0, 1.0, 1.0, 2.0])
    assert rebuild.crossings(time, signal, 1.0, rising=True) == pytest.approx([1.0])


def test_crossings_at_each_samples_level():
    # signal t against half of a supply rising from 0.5 at t = 0 to 1, so t = 0.25 + 0.25 t
    time = numpy.array([0.0, 1.0, 2.0])
    level = numpy.array([0.5, 1.0, 1.0]) / 2
    assert rebuild.crossings(time, numpy.array([0.0, 1.0, 1.0]), level, rising=True) == pytest.approx([1 / 3])


# ----------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------

def trig_and_falls(kinds):
    """TRIG rises each 25 ns and one TRACK fall 1 ns after each, none in 'r'."""
    rises = 25e-9 * numpy.arange(len(kinds))
    falls = [rise + 1e-9 + 1e-9 * repeat for rise, kind in zip(rises, kinds) for repeat in range(kind)]
    return rises, numpy.array(falls)


def test_periods_found():
    rises, falls = trig_and_falls([1, 1, 0] + [1] * 4)
    reference, step_rises, step_falls = rebuild.periods(rises, falls, 4)
    assert reference == 2
    assert step_rises == pytest.approx(rises[3:])
    assert step_falls - step_rises == pytest.approx([1e-9] * 4)


def test_clocked_periods_may_strobe_twice():
    rises, falls = trig_and_falls([2, 1, 0] + [1] * 4)
    assert rebuild.periods(rises, falls, 4)[0] == 2


@pytest.mark.parametrize("kinds, message", [
    ([1, 1, 1] + [1] * 4,     "no reference period"),
    ([1, 1, 0] + [1] * 3 + [0], "2 periods have no TRACK fall"),
    ([1, 0] + [1] * 4,        "follows 1 clocked periods"),
    ([1, 1, 0] + [1] * 3,     "3 periods follow the reference period, not 4"),
    ([1, 1, 0] + [1] * 5,     "5 periods follow the reference period, not 4"),
    ([1, 1, 0, 1, 2, 1, 1],   "TRACK falls 2 times in step 1"),
])
def test_period_pattern_fails(kinds, message):
    rises, falls = trig_and_falls(kinds)
    with pytest.raises(MeasureError, match=message):
        rebuild.periods(rises, falls, 4)


def test_fall_before_first_trig_fails():
    rises, falls = trig_and_falls([1, 1, 0] + [1] * 4)
    with pytest.raises(MeasureError, match="before the first TRIG rise"):
        rebuild.periods(rises, numpy.concatenate([[-1e-9], falls]), 4)


def test_no_trig_fails():
    with pytest.raises(MeasureError, match="TRIG never rises"):
        rebuild.periods([], [1e-9], 4)


def test_file_missing_reference_fails(tmp_path, capsys):
    write(tmp_path / rebuild.FILE, bench(reference=False))
    assert rebuild.main(["--folder", str(tmp_path)]) == 1
    assert "no reference period" in capsys.readouterr().err


def test_file_with_63_steps_fails(tmp_path, capsys):
    write(tmp_path / rebuild.FILE, bench(steps=63))
    assert rebuild.main(["--folder", str(tmp_path)]) == 1
    assert "63 periods follow the reference period, not 64" in capsys.readouterr().err


def test_synthetic_one_clocked_period_fails():
    with pytest.raises(MeasureError, match="fewer than 2"):
        rebuild.rebuild(bench(clocked=1))


def test_track_low_in_reference_period_fails():
    columns = bench()
    start = START_S + 2 * PERIOD_S
    time = columns["time"]
    columns["v(track)"] = numpy.where((time >= start) & (time <= start + 20e-9), 0.0, columns["v(track)"])
    with pytest.raises(MeasureError, match="TRACK is low"):
        rebuild.rebuild(columns)


# ----------------------------------------------------------------------
# Strobe steps and reads
# ----------------------------------------------------------------------

def delays_with(steps_ps):
    return numpy.concatenate([[0.0], numpy.cumsum(steps_ps)]) * 1e-12 + T0_S


@pytest.mark.parametrize("steps_ps", [[100, 108, 100, 95], [100, 95, 100, 108]])
def test_step_error_worst_in_either_order(steps_ps):
    assert rebuild.step_error(delays_with(steps_ps)) == pytest.approx(8e-12)


@pytest.mark.parametrize("steps_ps", [[100, 91, 100, 103], [100, 103, 100, 91]])
def test_step_error_short_step_worst(steps_ps):
    assert rebuild.step_error(delays_with(steps_ps)) == pytest.approx(9e-12)


@pytest.mark.parametrize("step_ps", [109.9, 90.1])
def test_step_just_inside_tolerance_passes(step_ps):
    assert rebuild.step_error(delays_with([100, step_ps, 100])) == pytest.approx(9.9e-12)


@pytest.mark.parametrize("step_ps", [110.1, 89.9])
def test_step_just_outside_tolerance_fails(step_ps):
    with pytest.raises(MeasureError, match="from step 1 to 2"):
        rebuild.step_error(delays_with([100, step_ps, 100]))


def test_synthetic_long_step_fails():
    skew = numpy.zeros(64)
    skew[30:] = 12e-12
    with pytest.raises(MeasureError, match="steps by 112 ps from step 29 to 30"):
        rebuild.rebuild(bench(skew=skew))


def test_read_after_track_rises_fails(synthetic):
    with pytest.raises(MeasureError, match="before the read"):
        rebuild.rebuild(synthetic, read=12e-9)


def test_read_past_the_end_fails(synthetic):
    with pytest.raises(MeasureError, match="past the waveform's end"):
        rebuild.rebuild(synthetic, read=20e-9)


def test_too_few_steps_fail(synthetic):
    with pytest.raises(MeasureError, match="too few"):
        rebuild.rebuild(synthetic, steps=2)


# ----------------------------------------------------------------------
# Reference check
# ----------------------------------------------------------------------

@pytest.mark.parametrize("mismatch", [1.9e-3, -1.9e-3])
def test_reference_just_inside_limit_passes(mismatch):
    figures, _ = rebuild.rebuild(bench(mismatch=mismatch))
    assert figures["rebuild_reference_mv"] == pytest.approx(1.9)


@pytest.mark.parametrize("mismatch", [2.1e-3, -2.1e-3, 3e-3])
def test_uncharged_reference_fails(mismatch):
    with pytest.raises(MeasureError, match="off the follower output"):
        rebuild.rebuild(bench(mismatch=mismatch))


def test_quiet_time_outside_reference_fails(synthetic):
    with pytest.raises(MeasureError, match="outside the reference period"):
        rebuild.rebuild(synthetic, quiet=30e-9)


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

# A reference that is flat to 3 ns and then rises by 10 mV/ns. A delay
# moves its knee against the strobes, so offset and gain cannot absorb it.
RAMP_TIME  = numpy.array([0.0, 3e-9, 25e-9])
SLOPE      = 10e-3 / 1e-9
STROBES    = T0_S + rebuild.STEP_S * numpy.arange(64)


def ramp(time, slope=SLOPE):
    return BASE_V + slope * numpy.maximum(numpy.asarray(time) - 3e-9, 0.0)


@pytest.mark.parametrize("delay", [50e-12, -50e-12])
def test_fit_sense_by_hand(delay):
    held = 0.01 + 0.9 * ramp(STROBES + delay)
    offset, gain, found, residual = rebuild.fit(RAMP_TIME, ramp(RAMP_TIME), STROBES, held)
    assert found == pytest.approx(delay, abs=0.01e-12)
    assert gain == pytest.approx(0.9, abs=1e-6)
    assert offset == pytest.approx(0.01, abs=1e-6)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_fit_spread_just_above_limit_passes():
    # strobes reach 7.3 ns, 4.3 ns past the knee
    slope = 10.1e-3 / 4.3e-9
    held = ramp(STROBES + 50e-12, slope)
    assert rebuild.fit(RAMP_TIME, ramp(RAMP_TIME, slope), STROBES, held)[2] == pytest.approx(50e-12, abs=0.01e-12)


def test_fit_spread_just_below_limit_fails():
    slope = 9.9e-3 / 4.3e-9
    with pytest.raises(MeasureError, match="undetermined"):
        rebuild.fit(RAMP_TIME, ramp(RAMP_TIME, slope), STROBES, ramp(STROBES, slope))


def test_fit_delay_beyond_search_fails():
    held = ramp(STROBES + 1.2e-9)
    with pytest.raises(MeasureError, match="search bound"):
        rebuild.fit(RAMP_TIME, ramp(RAMP_TIME), STROBES, held)


def test_fit_narrows_search_to_reference():
    # strobes from 0.5 ns allow delays from -0.5 ns only
    strobes = 0.5e-9 + rebuild.STEP_S * numpy.arange(64)
    held = ramp(strobes - 0.3e-9)
    assert rebuild.fit(RAMP_TIME, ramp(RAMP_TIME), strobes, held)[2] == pytest.approx(-0.3e-9, abs=0.01e-12)
    with pytest.raises(MeasureError, match="search bound"):
        rebuild.fit(RAMP_TIME, ramp(RAMP_TIME), strobes, ramp(strobes - 0.6e-9))


def test_fit_strobes_outside_reference_fail():
    with pytest.raises(MeasureError, match="leave the reference period"):
        rebuild.fit(RAMP_TIME, ramp(RAMP_TIME), STROBES + 20e-9, ramp(STROBES))


@pytest.mark.parametrize("held, message", [
    (ramp(STROBES)[:-1], "63 held values for 64"),
    (ramp(STROBES[:2]),  "2 held values for 64"),
])
def test_fit_mismatched_lengths_fail(held, message):
    with pytest.raises(MeasureError, match=message):
        rebuild.fit(RAMP_TIME, ramp(RAMP_TIME), STROBES, held)


def test_flat_input_fails():
    with pytest.raises(MeasureError, match="undetermined"):
        rebuild.rebuild(bench(peak=0.0))


@pytest.mark.parametrize("delay", [DELAY_S, -DELAY_S, -120e-12])
def test_synthetic_figures_recovered(delay):
    figures, _ = rebuild.rebuild(bench(delay=delay))
    assert figures["rebuild_delay_ps"] == pytest.approx(delay * 1e12, abs=2.0)
    assert figures["rebuild_gain"] == pytest.approx(GAIN, abs=1e-3)
    assert figures["rebuild_residual_mv"] == pytest.approx(PATTERN_V * 1e3, abs=0.02)


def test_injected_error_at_one_step():
    # Nearly all of a 2 mV error at one step of the decay stays in the
    # residual, whose rms is then 2 mV over the square root of 64.
    injected = numpy.zeros(64)
    injected[40] = 2e-3
    figures, _ = rebuild.rebuild(bench(pattern=0.0, injected=injected))
    assert figures["rebuild_residual_mv"] == pytest.approx(2.0 / 8.0, rel=0.05)
    assert figures["rebuild_delay_ps"] == pytest.approx(DELAY_S * 1e12, abs=2.0)
    clean, _ = rebuild.rebuild(bench(pattern=0.0))
    assert clean["rebuild_residual_mv"] == pytest.approx(0.0, abs=1e-4)


# ----------------------------------------------------------------------
# Files and the command
# ----------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys, synthetic):
    write(tmp_path / rebuild.FILE, synthetic)
    assert rebuild.main(["--folder", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"rebuild_step_error_ps", "rebuild_reference_mv", "rebuild_residual_mv", "rebuild_gain",
                            "rebuild_delay_ps", "rebuild_offset_mv", "rebuild_pedestal_mv", "rebuild_t0_ps"}
    assert figures["rebuild_delay_ps"] == pytest.approx(DELAY_S * 1e12, abs=2.0)
    assert figures["rebuild_gain"] == pytest.approx(GAIN, abs=1e-3)
    assert figures["rebuild_offset_mv"] == pytest.approx(OFFSET_V * 1e3, abs=0.05)
    assert figures["rebuild_pedestal_mv"] == pytest.approx((OFFSET_V + (GAIN - 1) * BASE_V) * 1e3, abs=0.05)
    assert figures["rebuild_residual_mv"] == pytest.approx(PATTERN_V * 1e3, abs=0.02)
    assert figures["rebuild_t0_ps"] == pytest.approx(T0_S * 1e12, abs=0.01)
    assert figures["rebuild_step_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["rebuild_reference_mv"] == pytest.approx(0.0, abs=1e-6)


def test_command_writes_points(tmp_path, synthetic):
    write(tmp_path / rebuild.FILE, synthetic)
    assert rebuild.main(["--folder", str(tmp_path)]) == 0
    lines = (tmp_path / rebuild.POINTS).read_text().splitlines()
    assert lines[0] == "step,strobe_delay_ps,held_v,reference_v,fitted_v"
    rows = numpy.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    assert rows.shape == (64, 5)
    assert rows[:, 0] == pytest.approx(numpy.arange(64))
    assert rows[:, 1] == pytest.approx(T0_S * 1e12 + 100 * numpy.arange(64), abs=0.01)
    assert rows[:, 3] == pytest.approx(reference_value(STROBES), abs=1e-6)
    assert numpy.sqrt(numpy.mean((rows[:, 2] - rows[:, 4]) ** 2)) == pytest.approx(PATTERN_V, abs=0.02e-3)


def test_command_reads_signoff_folder(tmp_path, monkeypatch, synthetic):
    write(tmp_path / rebuild.FILE, synthetic)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rebuild.main([]) == 0


def test_command_options_reach_the_measurement(tmp_path, capsys, synthetic):
    write(tmp_path / rebuild.FILE, synthetic)
    assert rebuild.main(["--folder", str(tmp_path), "--steps", "63"]) == 1
    assert "not 63 steps" in capsys.readouterr().err
    assert rebuild.main(["--folder", str(tmp_path), "--read", "12e-9"]) == 1
    assert "before the read" in capsys.readouterr().err
    assert rebuild.main(["--folder", str(tmp_path), "--quiet", "30e-9"]) == 1
    assert "outside the reference period" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert rebuild.main(["--folder", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / rebuild.POINTS).exists()


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rebuild.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys, synthetic):
    write(tmp_path / rebuild.FILE, synthetic)
    text = (tmp_path / rebuild.FILE).read_text().replace("v(follower)", "v(s)", 1)
    (tmp_path / rebuild.FILE).write_text(text)
    assert rebuild.main(["--folder", str(tmp_path)]) == 1
    assert "no column v(follower)" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda words: words[:3] + ["0.8x"] + words[4:], "not a number"),
    (lambda words: words[:-1],                        "6 values, header has 7"),
])
def test_garbled_file_fails(tmp_path, capsys, synthetic, garble, message):
    write(tmp_path / rebuild.FILE, synthetic)
    lines = (tmp_path / rebuild.FILE).read_text().splitlines()
    lines[5000] = " ".join(garble(lines[5000].split()))
    (tmp_path / rebuild.FILE).write_text("\n".join(lines) + "\n")
    assert rebuild.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
