# ----------------------------------------------------------------------
# test_measure.py    Multitone, linearity and droop measurements
# ----------------------------------------------------------------------

import math
import pathlib
import re
import shutil

import numpy
import pytest

from huetap import kits, spice
from huetap.measure import linearity, multitone, waveform
from huetap.measure.waveform import MeasureError
from toolbox import load_tool

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
TRACK  = ROOT / "benches" / "track.sp"
DROOP  = ROOT / "benches" / "droop.sp"

TONES     = [tone * 1e6 for tone in multitone.TONES_MHZ]
REFERENCE = multitone.REFERENCE_MHZ * 1e6
AMPLITUDE = multitone.AMPLITUDE_V

# the track bench's window: 100 ns from 150 ns on a 10 ps grid
WINDOW = numpy.linspace(150e-9, 250e-9, 10001)


def single_pole(pole, time=WINDOW, amplitude=AMPLITUDE, frequencies=TONES):
    """IN and HOLD of an ideal single pole in steady state, with an offset."""
    input = numpy.zeros_like(time)
    output = numpy.full_like(time, 0.8)
    for frequency in frequencies:
        response = 1.0 / (1.0 + 1j * frequency / pole)
        input += amplitude * numpy.sin(2 * math.pi * frequency * time)
        output += amplitude * abs(response) * numpy.sin(2 * math.pi * frequency * time + numpy.angle(response))
    return input, output


def write(path, time, input, output):
    lines = ["time v(in) v(hold)"]
    lines += [f"{t:.12e} {a:.10e} {b:.10e}" for t, a, b in zip(time, input, output)]
    path.write_text("\n".join(lines) + "\n")


def bandwidth(time, input, output, frequencies=TONES, reference=REFERENCE):
    return multitone.bandwidth(time, input, output, frequencies, reference, AMPLITUDE)[0]


# ----------------------------------------------------------------------
# Multitone: ideal single pole
# ----------------------------------------------------------------------

@pytest.mark.parametrize("pole", [300e6, 600e6, 1200e6])
def test_single_pole_recovered(pole):
    assert bandwidth(WINDOW, *single_pole(pole)) == pytest.approx(pole, rel=0.01)


def test_pole_just_below_highest_tone_measured():
    assert bandwidth(WINDOW, *single_pole(2.90e9)) == pytest.approx(2.90e9, rel=0.01)


def test_pole_just_above_highest_tone_fails():
    with pytest.raises(MeasureError, match="above the highest tone"):
        bandwidth(WINDOW, *single_pole(3.05e9))


def test_pole_far_above_highest_tone_fails():
    with pytest.raises(MeasureError, match="above the highest tone"):
        bandwidth(WINDOW, *single_pole(5e9))


def test_pole_just_above_lowest_tone_measured():
    # Referenced to the 10 MHz tone, the crossing of a 10.5 MHz pole is at
    # the square root of 10.5 squared plus 200, in MHz.
    found = bandwidth(WINDOW, *single_pole(10.5e6))
    assert 10e6 < found < 40e6


@pytest.mark.parametrize("pole", [9.5e6, 5e6])
def test_pole_below_lowest_tone_fails(pole):
    with pytest.raises(MeasureError, match="below the lowest tone"):
        bandwidth(WINDOW, *single_pole(pole))


# ----------------------------------------------------------------------
# Multitone: crossing and reference
# ----------------------------------------------------------------------

def test_crossing_interpolated_between_tones():
    found = multitone.corner_frequency([10e6, 40e6, 100e6], [0.0, -2.0, -4.0])
    assert found == pytest.approx(70e6)


def test_crossing_on_a_tone():
    found = multitone.corner_frequency([10e6, 40e6, 100e6, 190e6], [0.0, -1.0, -3.0, -5.0])
    assert found == pytest.approx(100e6)


def test_first_of_two_crossings_taken():
    found = multitone.corner_frequency([10e6, 40e6, 100e6, 190e6, 280e6], [0.0, -1.0, -5.0, -1.0, -5.0])
    assert found == pytest.approx(40e6 + 60e6 * 0.5)


def test_crossing_just_missed_fails():
    with pytest.raises(MeasureError, match="above the highest tone"):
        multitone.corner_frequency([10e6, 40e6, 100e6], [0.0, -1.0, -2.999])


def test_rising_reference_is_flat():
    assert multitone.reference_pole([10e6, 40e6], [0.0, 0.05]) == math.inf


def test_single_pole_through_two_tones():
    relative = [0.0, -10 * math.log10((1 + 4.0 ** 2) / (1 + 1.0 ** 2))]
    assert multitone.reference_pole([10e6, 40e6], relative) == pytest.approx(10e6)


def test_reference_not_lowest_fails():
    with pytest.raises(MeasureError, match="not the lowest tone"):
        multitone.check_tones(TONES, 40e6)


def test_unsorted_tones_fail():
    with pytest.raises(MeasureError, match="do not rise"):
        multitone.check_tones([10e6, 100e6, 40e6], 10e6)


@pytest.mark.parametrize("frequencies, message", [
    ([10e6],            "too few"),
    ([0.0, 10e6, 40e6], "not positive"),
])
def test_unusable_tone_list_fails(frequencies, message):
    with pytest.raises(MeasureError, match=message):
        multitone.check_tones(frequencies, frequencies[0])


def test_measurement_with_reference_not_lowest_fails():
    with pytest.raises(MeasureError, match="not the lowest tone"):
        bandwidth(WINDOW, *single_pole(600e6), reference=40e6)


def test_bench_tones_match_table():
    found = [float(match) for match in re.findall(r"(?m)^VT\d+\s.*SIN\(0 \{tone_amplitude\} (\d+)meg\)", TRACK.read_text())]
    assert found == list(multitone.TONES_MHZ)


def test_tones_avoid_second_order_products():
    steps = [tone // 10 for tone in multitone.TONES_MHZ]
    assert all(tone % 10 == 0 for tone in multitone.TONES_MHZ)
    products = {a + b for a in steps for b in steps} | {a - b for a in steps for b in steps}
    assert not products & set(steps)


# ----------------------------------------------------------------------
# Multitone: input and window
# ----------------------------------------------------------------------

def test_input_just_inside_spread_measured():
    input, output = single_pole(600e6, amplitude=AMPLITUDE * 1.015)
    assert bandwidth(WINDOW, input, output) == pytest.approx(600e6, rel=0.01)


@pytest.mark.parametrize("scale", [1.025, 0.975])
def test_input_just_past_spread_fails(scale):
    with pytest.raises(MeasureError, match="input tone at 10 MHz"):
        bandwidth(WINDOW, *single_pole(600e6, amplitude=AMPLITUDE * scale))


def test_missing_tone_fails():
    input, output = single_pole(600e6, frequencies=TONES[:-1])
    with pytest.raises(MeasureError, match="input tone at 2980 MHz"):
        bandwidth(WINDOW, input, output)


def test_non_whole_cycles_fail():
    time = numpy.linspace(150e-9, 245e-9, 9501)
    with pytest.raises(MeasureError, match="not a whole number"):
        bandwidth(time, *single_pole(600e6, time=time))


def test_too_few_samples_fail():
    time = numpy.linspace(150e-9, 250e-9, 2001)
    with pytest.raises(MeasureError, match="fewer than"):
        bandwidth(time, *single_pole(600e6, time=time))


def test_cycles_just_inside_tolerance_whole():
    assert waveform.whole_cycles((1 + 0.5 * waveform.CYCLE_TOLERANCE) / 10e6, 10e6) == 1


def test_cycles_just_past_tolerance_fail():
    with pytest.raises(MeasureError, match="not a whole number"):
        waveform.whole_cycles((1 + 1.5 * waveform.CYCLE_TOLERANCE) / 10e6, 10e6)


def test_samples_at_limit_accepted():
    time = numpy.linspace(0.0, 100e-9, 1000)
    assert waveform.window(time, 0.0, 100e-9, 1e9) == slice(0, 1000)


def test_samples_just_under_limit_fail():
    time = numpy.linspace(0.0, 100e-9, 999)
    with pytest.raises(MeasureError, match="fewer than 1000"):
        waveform.window(time, 0.0, 100e-9, 1e9)


def test_window_off_samples_fails():
    with pytest.raises(MeasureError, match="does not start and end on samples"):
        waveform.window(WINDOW, 150.005e-9, 250e-9, 2.98e9)


# ----------------------------------------------------------------------
# Files and the command
# ----------------------------------------------------------------------

def test_command_prints_bandwidth(tmp_path, capsys):
    write(tmp_path / multitone.FILE, WINDOW, *single_pole(600e6))
    assert multitone.main(["--folder", str(tmp_path)]) == 0
    printed = re.search(r"(?m)^bandwidth_mhz = (\S+)$", capsys.readouterr().out)
    assert float(printed.group(1)) == pytest.approx(600, rel=0.01)


def test_command_reads_signoff_folder(tmp_path, monkeypatch):
    write(tmp_path / multitone.FILE, WINDOW, *single_pole(600e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert multitone.main([]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert multitone.main(["--folder", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert multitone.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("",                                                  "is empty"),
    ("time v(in)\n1e-9 0\n2e-9 0\n",                      "no column v\\(hold\\)"),
    ("time v(in) v(hold)\n1e-9 0 0\n2e-9 0\n",            "2 values"),
    ("time v(in) v(hold)\n1e-9 0 0\n2e-9 0 0.8x\n",       "not a number"),
    ("time v(in) v(hold)\n1e-9 0 0\n2e-9 0 nan\n",        "not finite"),
    ("time v(in) v(hold)\n2e-9 0 0\n1e-9 0 0\n",          "do not rise"),
    ("time v(in) v(hold)\n1e-9 0 0\n",                    "too few"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / multitone.FILE
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        waveform.read(path, [multitone.INPUT, multitone.OUTPUT])


def test_garbled_file_fails_command(tmp_path):
    time = WINDOW
    write(tmp_path / multitone.FILE, time, *single_pole(600e6))
    text = (tmp_path / multitone.FILE).read_text().splitlines()
    text[5000] = text[5000].replace("e", "x", 1)
    (tmp_path / multitone.FILE).write_text("\n".join(text) + "\n")
    assert multitone.main(["--folder", str(tmp_path)]) == 1


# ----------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------

SEGMENTS = [(amplitude * 1e-3, start * 1e-9) for amplitude, start in linearity.SEGMENTS]


def segmented(gains, amplitudes=None):
    time = numpy.linspace(80e-9, 660e-9, 29001)
    input = numpy.zeros_like(time)
    output = numpy.full_like(time, 0.8)
    for (amplitude, start), gain, given in zip(SEGMENTS, gains, amplitudes or [a for a, _ in SEGMENTS]):
        inside = (time >= start - 20e-9) & (time <= start + 100e-9)
        wave = numpy.sin(2 * math.pi * linearity.FREQUENCY_HZ * time)
        input[inside] = given * wave[inside]
        output[inside] = 0.8 + gain * given * wave[inside]
    return time, input, output


def test_linearity_gains_recovered():
    gains = [0.90, 0.90, 0.899, 0.898, 0.895]
    found = linearity.segment_gains(*segmented(gains), SEGMENTS, linearity.FREQUENCY_HZ, linearity.CYCLES)
    assert found == pytest.approx(gains, rel=1e-6)


@pytest.mark.parametrize("gains", [[0.90, 0.895], [0.895, 0.90], [0.9, 0.897, 0.895, 0.899]])
def test_deviation_either_order(gains):
    assert linearity.deviation_db(gains) == pytest.approx(20 * math.log10(0.90 / 0.895))


def test_deviation_of_one_gain_fails():
    with pytest.raises(MeasureError, match="too few"):
        linearity.deviation_db([0.9])


def test_segment_input_past_spread_fails():
    amplitudes = [a for a, _ in SEGMENTS]
    amplitudes[3] *= 1.025
    with pytest.raises(MeasureError, match="input from 440 ns"):
        linearity.segment_gains(*segmented([0.9] * 5, amplitudes), SEGMENTS,
                                linearity.FREQUENCY_HZ, linearity.CYCLES)


def test_segment_outside_waveform_fails():
    time, input, output = segmented([0.9] * 5)
    keep = time <= 600e-9
    with pytest.raises(MeasureError, match="does not start and end on samples"):
        linearity.segment_gains(time[keep], input[keep], output[keep], SEGMENTS,
                                linearity.FREQUENCY_HZ, linearity.CYCLES)


def test_linearity_command(tmp_path, capsys):
    write(tmp_path / linearity.FILE, *segmented([0.90, 0.90, 0.899, 0.898, 0.895]))
    assert linearity.main(["--folder", str(tmp_path)]) == 0
    printed = re.search(r"(?m)^gain_deviation_db = (\S+)$", capsys.readouterr().out)
    assert float(printed.group(1)) == pytest.approx(20 * math.log10(0.90 / 0.895), rel=1e-4)


def test_linearity_missing_file_fails(tmp_path, capsys):
    assert linearity.main(["--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "does not exist" in printed.err and printed.out == ""


def test_linearity_garbled_file_fails(tmp_path, capsys):
    (tmp_path / linearity.FILE).write_text("time v(in) v(hold)\n1e-9 0 zero\n2e-9 0 0\n")
    assert linearity.main(["--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "not a number" in printed.err and printed.out == ""


def test_bench_segments_match_table():
    text = (ROOT / "benches" / "linearity.sp").read_text()
    steps = re.findall(r"(?m)^VA\d+\s+\S+\s+\S+\s+SIN\(0 (\d+)m\s+100meg (\d+)n\)", text)
    amplitudes = numpy.cumsum([int(step) for step, _ in steps])
    starts = [int(start) + 20 for _, start in steps]
    assert list(zip(amplitudes, starts)) == list(linearity.SEGMENTS)


# ----------------------------------------------------------------------
# Bisection tool
# ----------------------------------------------------------------------

def test_bisection_finds_single_pole():
    tool = load_tool("bandwidth_bisection")
    found, trials = tool.bisect(lambda f: -10 * math.log10(1 + (f / 700e6) ** 2), 100e6, 3e9, 10)
    assert found == pytest.approx(700e6, rel=0.005)
    assert len(trials) == 10


@pytest.mark.parametrize("pole", [50e6, 5e9])
def test_bisection_outside_bracket_fails(pole):
    tool = load_tool("bandwidth_bisection")
    with pytest.raises(tool.BisectionError, match="outside"):
        tool.bisect(lambda f: -10 * math.log10(1 + (f / pole) ** 2), 100e6, 3e9, 10)


# ----------------------------------------------------------------------
# ngspice: ideal RC and the droop guard
# ----------------------------------------------------------------------

def run(tmp_path, case, text=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH; the bench cases cannot run"
    deck = text if text is not None else (CASES / case).read_text()
    return spice.run(kits.load("sky130"), tmp_path, case.removesuffix(".sp"), deck)


def test_rc_case_uses_track_tones_and_window():
    case = (CASES / "bench_multitone_rc.sp").read_text()
    track = TRACK.read_text()
    tones = r"(?m)^VT\d+\s.*$"
    assert re.findall(tones, case) == re.findall(tones, track)
    for line in ("tran 10p 250n 150n", "linearize v(in) v(hold)", "wrdata multitone.txt v(in) v(hold)"):
        assert line in case and line in track


def test_rc_bandwidth_within_two_percent(tmp_path, capsys):
    run(tmp_path, "bench_multitone_rc.sp")
    assert multitone.main(["--folder", str(tmp_path)]) == 0
    printed = re.search(r"(?m)^bandwidth_mhz = (\S+)$", capsys.readouterr().out)
    pole = 1 / (2 * math.pi * 1e3 * 265e-15)
    assert float(printed.group(1)) * 1e6 == pytest.approx(pole, rel=0.02)


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def test_droop_case_uses_bench_measures():
    assert control((CASES / "bench_droop_retrack.sp").read_text()) == control(DROOP.read_text())


def droop_figures(tmp_path, retrack):
    text = (CASES / "bench_droop_retrack.sp").read_text()
    text = re.sub(r"(?m)^\.param  retrack = \S+$", f".param  retrack = {retrack}", text)
    output = run(tmp_path, "bench_droop_retrack.sp", text)
    return output, re.findall(r"(?m)^droop_mv = (\S+)\s*$", output)


@pytest.mark.parametrize("retrack", ["200n", "201.9n"])
def test_retrack_inside_window_gives_no_droop(tmp_path, retrack):
    output, figures = droop_figures(tmp_path, retrack)
    assert figures == []
    assert len(re.findall(r"(?m)^ meas tran window_end .* failed!$", output)) == 3


@pytest.mark.parametrize("retrack", ["202.1n", "240n"])
def test_retrack_after_window_gives_droop(tmp_path, retrack):
    output, figures = droop_figures(tmp_path, retrack)
    expected = 160 * (1 - math.exp(-200e-9 / (1e9 * 250e-15)))
    assert [float(figure) for figure in figures] == pytest.approx([expected, 0.0, expected], rel=1e-3, abs=1e-6)
    largest = re.findall(r"(?m)^droop_largest_mv = (\S+)\s*$", output)
    assert [float(figure) for figure in largest] == pytest.approx([expected], rel=1e-3)


def test_retrack_inside_window_gives_a_negative_largest_droop(tmp_path):
    output, _ = droop_figures(tmp_path, "200n")
    largest = re.findall(r"(?m)^droop_largest_mv = (\S+)\s*$", output)
    assert [float(figure) for figure in largest] == [-1.0]


# ----------------------------------------------------------------------
# Linearity: distortion of one segment
# ----------------------------------------------------------------------

DISTORTION_TIME = numpy.linspace(560e-9, 660e-9, 5001)


def harmonics(levels, offset=0.7, time=DISTORTION_TIME, frequency=100e6):
    """A 160 mV sine on an offset with harmonics at the given relative levels."""
    output = offset + 0.16 * numpy.sin(2 * math.pi * frequency * time)
    for order, level in levels.items():
        output += 0.16 * level * numpy.sin(2 * math.pi * order * frequency * time + 0.3 * order)
    return output


def test_distortion_of_known_harmonics():
    found = linearity.distortion_db(DISTORTION_TIME, harmonics({2: 0.01, 3: 0.005}), 100e6)
    assert found == pytest.approx(10 * math.log10(0.01 ** 2 + 0.005 ** 2), abs=0.01)


def test_distortion_matches_a_fourier_sum():
    output = harmonics({2: 0.003, 5: 0.002, 7: 0.001}, offset=-0.2)
    spectrum = numpy.fft.rfft(output[:-1]) / (len(output) - 1)
    power = 2 * numpy.abs(spectrum) ** 2
    expected = 10 * math.log10(power[11:].sum() / power[10])
    assert linearity.distortion_db(DISTORTION_TIME, output, 100e6) == pytest.approx(expected, abs=0.01)


def test_distortion_without_fundamental_fails():
    with pytest.raises(MeasureError, match="no fundamental"):
        linearity.distortion_db(DISTORTION_TIME, numpy.zeros_like(DISTORTION_TIME), 100e6)


def test_distortion_over_part_cycles_fails():
    time = DISTORTION_TIME[:-700]
    with pytest.raises(MeasureError, match="whole number"):
        linearity.distortion_db(time, harmonics({2: 0.01}, time=time), 100e6)


# ----------------------------------------------------------------------
# Linearity: distortion about its limit
# ----------------------------------------------------------------------

def split(level_db, orders):
    """Harmonic levels summing to exactly level_db, in power shares of 2 : 1 : 1 ..."""
    shares = [2.0] + [1.0] * (len(orders) - 1)
    total = 10 ** (level_db / 10)
    return {order: math.sqrt(total * share / sum(shares)) for order, share in zip(orders, shares)}


@pytest.mark.parametrize("orders", [(2,), (3,), (2, 3), (3, 2), (2, 3, 5)])
@pytest.mark.parametrize("level", [-39.9, -40.1])
def test_distortion_about_the_limit(level, orders):
    found = linearity.distortion_db(DISTORTION_TIME, harmonics(split(level, orders)), 100e6)
    assert found == pytest.approx(level, abs=1e-4)
    assert (found > -40) == (level > -40)


def test_second_and_third_of_equal_power_read_the_same():
    second = linearity.distortion_db(DISTORTION_TIME, harmonics({2: 0.0101}), 100e6)
    third  = linearity.distortion_db(DISTORTION_TIME, harmonics({3: 0.0101}), 100e6)
    assert second == pytest.approx(third, abs=1e-6)
    assert second == pytest.approx(20 * math.log10(0.0101), abs=1e-4)


def distorted(level, order, gain=0.9):
    """The linearity waveform with one harmonic on its 160 mV segment."""
    time, input, output = segmented([gain] * 5)
    inside = time >= 540e-9
    phase = 2 * math.pi * order * linearity.FREQUENCY_HZ * time + 0.4
    output[inside] += gain * 0.16 * 10 ** (level / 20) * numpy.sin(phase[inside])
    return time, input, output


@pytest.mark.parametrize("order", [2, 3])
@pytest.mark.parametrize("level", [-39.9, -40.1])
def test_linearity_command_prints_distortion(tmp_path, capsys, level, order):
    write(tmp_path / linearity.FILE, *distorted(level, order))
    assert linearity.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    distortion = float(re.search(r"(?m)^distortion_db = (\S+)$", printed).group(1))
    deviation = float(re.search(r"(?m)^gain_deviation_db = (\S+)$", printed).group(1))
    assert distortion == pytest.approx(level, abs=1e-3)
    assert (distortion > -40) == (level > -40)
    assert deviation == pytest.approx(0, abs=1e-6)


def test_linearity_command_cut_in_distortion_window_fails(tmp_path, capsys):
    time, input, output = distorted(-45, 2)
    keep = time <= 640e-9
    write(tmp_path / linearity.FILE, time[keep], input[keep], output[keep])
    assert linearity.main(["--folder", str(tmp_path)]) == 1
    assert "distortion_db" not in capsys.readouterr().out


# ----------------------------------------------------------------------
# ngspice: the linearity segments through a square law
# ----------------------------------------------------------------------

SQUARE = "bench_linearity_square.sp"


def test_square_case_uses_bench_segments_and_control():
    case = (CASES / SQUARE).read_text()
    bench = (ROOT / "benches" / "linearity.sp").read_text()
    sources = r"(?m)^VA\d+\s.*$"
    assert re.findall(sources, case) == re.findall(sources, bench)
    assert control(case) == control(bench)


@pytest.mark.parametrize("level", [-39.9, -40.1])
def test_square_law_distortion_by_hand(tmp_path, capsys, level):
    # hold = in + square * in^2 gives a second harmonic of square * A / 2
    square = 2 * 10 ** (level / 20) / 0.16
    text = (CASES / SQUARE).read_text()
    text, count = re.subn(r"(?m)^\.param  square = \S+$", f".param  square = {square:.8g}", text)
    assert count == 1
    run(tmp_path, SQUARE, text)
    assert linearity.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    distortion = float(re.search(r"(?m)^distortion_db = (\S+)$", printed).group(1))
    assert distortion == pytest.approx(level, abs=0.01)
    assert (distortion > -40) == (level > -40)
