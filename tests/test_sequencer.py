# ----------------------------------------------------------------------
# test_sequencer.py    Sequencer edges, step linearity and runs
# ----------------------------------------------------------------------

import pathlib
import re
import shlex
import shutil
import subprocess

import pytest

from huetap.checks import sequencer
from huetap.checks.sequencer import SequencerError
from toolbox import load_tool

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "sequencer"
BENCHES = ROOT / "benches"
VVP     = ROOT / "build" / "sequencer" / "sequencer.vvp"
FAULT   = ROOT / "tests" / "faults" / "sequencer_stage_swap.patch"


def case(name):
    return sequencer.read(CASES / name)


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return sequencer.read(path)


def moved(tmp_path, old, new, name="xspice.vcd"):
    """A case with one timestamp line replaced."""
    text = (CASES / name).read_text()
    assert text.count(f"\n{old}\n") == 1
    return written(tmp_path, f"moved_{name}", text.replace(f"\n{old}\n", f"\n{new}\n"))


# ----------------------------------------------------------------------
# Reading both flavours
# ----------------------------------------------------------------------

def test_both_flavours_give_the_same_edges():
    xspice = case("xspice.vcd")
    icarus = case("icarus.vcd")
    for signal in sequencer.SIGNALS:
        ours   = xspice.edges(signal)
        theirs = icarus.edges(signal)
        assert [sense for _, sense in ours] == [sense for _, sense in theirs]
        assert [time for time, _ in ours] == pytest.approx([time for time, _ in theirs], abs=0.002)


def test_edges_read_by_hand():
    xspice = case("xspice.vcd")
    assert xspice.edges("track") == [(2299.999, -1), (3299.999, 1), (4399.999, -1), (5399.999, 1),
                                     (6500.0, -1), (7500.0, 1), (8599.999, -1), (9599.999, 1)]
    assert xspice.edges("step1") == [(5420.0, 1), (9620.0, -1)]
    assert xspice.edges("step2") == []


def test_unknown_to_known_is_no_edge():
    icarus = case("icarus.vcd")
    # TRIG and TRACK leave x at 10 ps and 310 ps, the step bits at 20 ps
    assert icarus.edges("trig")[0] == (1000.0, -1)
    assert icarus.edges("track")[0] == (2300.0, -1)
    assert icarus.edges("step0")[0] == (3320.0, 1)


def test_known_to_unknown_and_back_is_no_edge(tmp_path):
    text = (CASES / "xspice.vcd").read_text().replace("#5000000\n0!\n", "#5000000\nx!\n")
    waves = written(tmp_path, "unknown.vcd", text)
    assert (5000.0, -1) not in waves.edges("trig")
    assert (6000.0, 1) not in waves.edges("trig")
    assert len(waves.edges("trig")) == len(case("xspice.vcd").edges("trig")) - 2


def test_vector_bits_split_with_the_right_order():
    icarus = case("icarus_sense.vcd")
    assert icarus.edges("step3") == [(9620.0, -1)]
    assert icarus.edges("step0") == case("icarus.vcd").edges("step0")


# ----------------------------------------------------------------------
# Edge comparison
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("xspice.vcd", "icarus.vcd"), ("icarus.vcd", "xspice.vcd")])
def test_matching_files_pass(first, second):
    comparison = sequencer.compare(case(first), case(second))
    assert comparison.passed
    assert comparison.largest_ps == pytest.approx(0.001, abs=1e-6)
    assert comparison.counts["track"] == (8, 8)


@pytest.mark.parametrize("new, passes", [
    ("#4400500",  True),
    ("#4400900",  True),
    ("#4401100",  False),
    ("#4402000",  False),
    ("#4398000",  False),
])
@pytest.mark.parametrize("order", ["xspice first", "icarus first"])
def test_moved_edge(tmp_path, new, passes, order):
    shifted = moved(tmp_path, "#4399999", new)
    pair    = (shifted, case("icarus.vcd"))
    if order == "icarus first":
        pair = pair[::-1]
    comparison = sequencer.compare(*pair)
    assert comparison.passed == passes
    if passes:
        assert comparison.largest_ps == pytest.approx(abs(int(new[1:]) / 1000 - 4400))
    else:
        assert comparison.faults[0].startswith("track: edge 3 is a fall")


def test_edge_moved_two_ps_in_icarus_fails(tmp_path):
    shifted = moved(tmp_path, "#8600", "#8602", name="icarus.vcd")
    comparison = sequencer.compare(case("xspice.vcd"), shifted)
    assert len(comparison.faults) == 1
    assert "fall at 8599.999 ps" in comparison.faults[0] and "fall at 8602.000 ps" in comparison.faults[0]


@pytest.mark.parametrize("order", ["first", "second"])
def test_largest_difference_either_order(tmp_path, order):
    # TRACK's fall 0.6 ps late and step0's rise 0.3 ps late, then the reverse
    text  = (CASES / "xspice.vcd").read_text()
    moves = {"#4399999": "#4400600", "#3320000": "#3320300"}
    if order == "second":
        moves = {"#4399999": "#4400300", "#3320000": "#3320600"}
    for old, new in moves.items():
        text = text.replace(f"\n{old}\n", f"\n{new}\n")
    comparison = sequencer.compare(written(tmp_path, "two.vcd", text), case("icarus.vcd"))
    assert comparison.passed
    assert comparison.largest_ps == pytest.approx(0.6)
    assert comparison.largest_at.startswith("track" if order == "first" else "step0")


@pytest.mark.parametrize("extra, other, signal", [
    ("icarus_extra_edge.vcd", "xspice.vcd", "step2"),
    ("xspice_extra_edge.vcd", "icarus.vcd", "step3"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_extra_edge_fails(extra, other, signal, reverse):
    pair = (case(extra), case(other))
    if reverse:
        pair = pair[::-1]
    comparison = sequencer.compare(*pair)
    assert len(comparison.faults) == 1
    assert comparison.faults[0].startswith(f"{signal}: ")
    assert f"rise at 9620.000 ps in {extra}" in comparison.faults[0]
    assert comparison.counts[signal] == ((1, 0) if not reverse else (0, 1))


@pytest.mark.parametrize("reverse", [False, True])
def test_edge_of_other_sense_fails(reverse):
    pair = (case("xspice_extra_edge.vcd"), case("icarus_sense.vcd"))
    if reverse:
        pair = pair[::-1]
    comparison = sequencer.compare(*pair)
    assert comparison.counts["step3"] == (1, 1)
    assert len(comparison.faults) == 1
    assert re.match(r"step3: edge 1 is a (rise|fall) at 9620.000 ps", comparison.faults[0])


# ----------------------------------------------------------------------
# Unreadable files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.vcd",        "does not exist"),
    ("garbled.vcd",       r"\$var without \$end"),
    ("unparsed_line.vcd", "unparsed line 'track falls here'"),
    ("no_step8.vcd",      "no signal step8"),
])
def test_unreadable_file_fails(name, message):
    with pytest.raises(SequencerError, match=message):
        case(name)


@pytest.mark.parametrize("text, message", [
    ("",                                                              r"no \$enddefinitions"),
    ("$var wire 1 ! trig $end\n$enddefinitions $end\n",               r"no \$timescale"),
    ("$timescale 3 ps $end\n$enddefinitions $end\n",                  "unreadable timescale"),
    ("$timescale 1 ps $end\n$enddefinitions $end\n",                  "no signal trig"),
])
def test_unreadable_header_fails(tmp_path, text, message):
    with pytest.raises(SequencerError, match=message):
        written(tmp_path, "header.vcd", text)


@pytest.mark.parametrize("old, new, message", [
    ("#6000000\n", "#5999999\n#6000000\n#5000000\n", "time runs backwards"),
    ("#6000000\n", "#6000000\n1,\n",                 "identifier , is not declared"),
    ("#6000000\n", "#6e6\n",                         "unparsed time"),
    ("#6000000\n", "#6000000\nr1.5 !\n",             "a real value"),
])
def test_unreadable_body_fails(tmp_path, old, new, message):
    text = (CASES / "xspice.vcd").read_text().replace(old, new, 1)
    with pytest.raises(SequencerError, match=message):
        written(tmp_path, "body.vcd", text)


def test_vector_of_other_width_fails(tmp_path):
    text = (CASES / "icarus.vcd").read_text().replace("$var wire 9 # step [8:0] $end",
                                                       "$var wire 8 # step [7:0] $end")
    with pytest.raises(SequencerError, match=r"step is \[7:0\] of 8 bits"):
        written(tmp_path, "narrow.vcd", text)


def test_signal_declared_twice_fails(tmp_path):
    text = (CASES / "icarus.vcd").read_text().replace(
        "$var wire 1 ! trig $end", "$var wire 1 ! trig $end\n$var wire 1 $ trig $end", 1)
    with pytest.raises(SequencerError, match="trig declared more than once"):
        written(tmp_path, "twice.vcd", text)


# ----------------------------------------------------------------------
# Step linearity
# ----------------------------------------------------------------------

# linearity.vcd: TRIG rises at 1000 + 2500 p ps in period p, codes 0 to 7
# and then 0, each TRACK fall 300 + 100 x code ps after its rise.
TOP    = 7
CODES  = [0, 1, 2, 3, 4, 5, 6, 7, 0]
RISES  = [1000 + 2500 * period for period in range(len(CODES))]


def with_delays(tmp_path, delays, text=None):
    """The linearity case with each code's TRACK fall moved to its delay."""
    text  = text if text is not None else (CASES / "linearity.vcd").read_text()
    falls = re.findall(r'(?m)^#(\d+)\n0"$', text)
    assert len(falls) == len(CODES)
    for fall, rise, code in zip(falls, RISES, CODES):
        femtoseconds = round((rise + delays[code]) * 1000)
        text = text.replace(f'#{fall}\n0"', f'#{femtoseconds}\n0"', 1)
    return written(tmp_path, "delays.vcd", text)


def steps(*values):
    """Delays from code 0 at 300 ps for the given steps, 100 ps elsewhere."""
    delays = [300.0]
    for code in range(1, TOP + 1):
        delays.append(delays[-1] + (values[code - 1] if code - 1 < len(values) else 100.0))
    return delays


def test_even_steps_pass():
    result = sequencer.linearity(case("linearity.vcd"), top=TOP)
    assert result.passed
    assert result.t0_ps == 300.0
    assert result.delays == {code: 300.0 + 100 * code for code in range(TOP + 1)}
    assert result.span_ps == 700.0 and result.span_error == 0.0


@pytest.mark.parametrize("step, passes", [(102.5, False), (97.5, False), (101.5, True),
                                          (102.1, False), (101.9, True), (98.1, True)])
def test_one_step(tmp_path, step, passes):
    result = sequencer.linearity(with_delays(tmp_path, steps(100, 100, step)), top=TOP)
    assert result.passed == passes
    assert result.step_error == (pytest.approx(step - 100), 3)
    if not passes:
        assert result.faults == [f"steps outside 100 +- 2 ps at code 3 ({step:.3f} ps)"]


@pytest.mark.parametrize("span, passes", [(703.4, True), (703.6, False), (696.6, True), (696.4, False)])
def test_span(tmp_path, span, passes):
    delays = [300.0 + span * code / TOP for code in range(TOP + 1)]
    result = sequencer.linearity(with_delays(tmp_path, delays), top=TOP)
    assert result.span_ps == pytest.approx(span, abs=0.002)
    assert result.passed == passes
    if not passes:
        assert len(result.faults) == 1 and result.faults[0].startswith("span from code 0 to 7")


@pytest.mark.parametrize("values, largest", [
    ((100, 101.5, 100, 100, 98.2), (-1.8, 5)),
    ((100, 98.2, 100, 100, 101.5), (-1.8, 2)),
    ((100, 101.5, 100, 100, 98.5), (1.5, 2)),
])
def test_largest_step_error_either_order(tmp_path, values, largest):
    result = sequencer.linearity(with_delays(tmp_path, steps(*values)), top=TOP)
    assert result.passed
    assert result.step_error == (pytest.approx(largest[0]), largest[1])


def test_missing_code_fails(tmp_path):
    text = (CASES / "linearity.vcd").read_text()
    cut  = written(tmp_path, "cut.vcd", text[:text.index("\n#18500000\n") + 1])
    result = sequencer.linearity(cut, top=TOP)
    assert result.faults == ["codes never measured: 7"]
    assert result.span_ps is None


def test_repeated_code_with_another_delay_fails(tmp_path):
    text = (CASES / "linearity.vcd").read_text().replace('#21300000\n0"', '#21302000\n0"')
    result = sequencer.linearity(written(tmp_path, "repeat.vcd", text), top=TOP)
    assert result.faults == ["codes repeated with another delay: 0 (300.000 ps, then 302.000 ps)"]


def test_code_out_of_order_fails(tmp_path):
    # code 5 where code 4 belongs
    text = (CASES / "linearity.vcd").read_text().replace("#10020000\n0#\n", "#10020000\n", 1)
    result = sequencer.linearity(written(tmp_path, "order.vcd", text), top=TOP)
    assert "codes out of order: 3 to 5 at 11.700 ns" in result.faults
    assert "codes never measured: 4" in result.faults


def test_code_above_top_fails():
    result = sequencer.linearity(case("linearity.vcd"), top=5)
    assert any(fault.startswith("codes above the top code 5: 6") for fault in result.faults)


def test_second_track_fall_in_a_period_fails(tmp_path):
    text = (CASES / "linearity.vcd").read_text().replace("#7250000\n0!\n",
                                                          '#7250000\n0!\n#7300000\n1"\n#7400000\n0"\n')
    result = sequencer.linearity(written(tmp_path, "glitch.vcd", text), top=TOP)
    assert "periods without exactly one TRACK fall: 2 at 6.000 ns" in result.faults
    assert "codes never measured: 2" in result.faults


def test_periods_before_start_are_left_out(tmp_path):
    # the first period's fall moved far off, then skipped as a reset period
    text   = (CASES / "linearity.vcd").read_text().replace('#1300000\n0"', '#1900000\n0"')
    waves  = written(tmp_path, "reset.vcd", text)
    assert not sequencer.linearity(waves, top=TOP).passed
    result = sequencer.linearity(waves, top=TOP, start_ps=3500)
    assert result.passed and result.delays[0] == 300.0


# ----------------------------------------------------------------------
# Stimulus and benches
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sequencer_n1", "sequencer_n3"])
def test_committed_stimulus_matches_its_generator(tmp_path, name):
    tool    = load_tool("sequencer_stimulus")
    path    = BENCHES / f"{name}.stim"
    command = path.read_text().splitlines()[0]
    words   = shlex.split(command.split(": ", 1)[1])
    assert words[:2] == ["python", "tools/sequencer_stimulus.py"]
    arguments = words[2:]
    assert arguments[arguments.index("--out") + 1] == f"benches/{name}.stim"
    arguments[arguments.index("--out") + 1] = str(tmp_path / "out.stim")
    assert tool.main(arguments) == 0
    expected = path.read_text().replace(f"--out benches/{name}.stim",
                                        f"--out {tmp_path / 'out.stim'}", 1)
    assert (tmp_path / "out.stim").read_text() == expected


@pytest.mark.parametrize("name, period, periods, top, trials", [
    ("sequencer_n1", 70000, 520, 511, 1),
    ("sequencer_n3", 35000, 480, 150, 3),
])
def test_bench_and_stimulus_agree(name, period, periods, top, trials):
    bench    = sequencer.read_bench(ROOT, name)
    stimulus = sequencer.read_stimulus(bench.stimulus)
    assert (bench.top, bench.trials) == (top, trials)
    assert stimulus.period_ps == period and stimulus.rises == periods + 2
    assert stimulus.start_ps == 2 * period
    assert bench.stop_ps >= stimulus.end_ps == (periods + 2) * period


def test_stimulus_writer_rows():
    tool = load_tool("sequencer_stimulus")
    assert tool.lines(35, 1, 1) == ["0e-12            1s  1s", "17500e-12        0s  1s",
                                    "35000e-12        1s  0s", "52500e-12        0s  0s"]


@pytest.mark.parametrize("period", [35.001, 0, 0.001])
def test_stimulus_writer_refuses_odd_periods(period):
    tool = load_tool("sequencer_stimulus")
    with pytest.raises(tool.StimulusError):
        tool.lines(period, 4, 2)


@pytest.mark.parametrize("old, new, message", [
    ("70000e-12        1s  1s", "70000e-12        1s  1x", "unparsed line"),
    ("140000e-12       1s  0s", "140000e-12       1s  1s", "fall once, at a CLK rise"),
    ("105000e-12       0s  1s", "105000e-12       0s  0s", "fall once, at a CLK rise"),
    ("70000e-12        1s  1s", "70000e-12        1s  1s\n60000e-12 0s 1s", "time does not rise"),
])
def test_unreadable_stimulus_fails(tmp_path, old, new, message):
    text = (BENCHES / "sequencer_n1.stim").read_text()
    assert old in text
    (tmp_path / "bad.stim").write_text(text.replace(old, new, 1))
    with pytest.raises(SequencerError, match=message):
        sequencer.read_stimulus(tmp_path / "bad.stim")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def tree(tmp_path):
    """A copy of the benches in a tree of its own."""
    root = tmp_path / "tree"
    shutil.copytree(BENCHES, root / "benches")
    return root


def test_missing_vvp_fails(tmp_path, capsys):
    assert sequencer.main(["--vvp", str(tmp_path / "absent.vvp"), "--folder", str(tmp_path)]) == 1
    assert "absent.vvp does not exist" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "fake.vvp").write_text("")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sequencer.main(["--vvp", str(tmp_path / "fake.vvp"), "--folder", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_short_tran_stop_fails(tmp_path, capsys):
    root = tree(tmp_path)
    deck = root / "benches" / "sequencer_n1.sp"
    deck.write_text(deck.read_text().replace("tran 1n 36540n", "tran 1n 36500n"))
    (tmp_path / "fake.vvp").write_text("")
    assert sequencer.main(["--root", str(root), "--vvp", str(tmp_path / "fake.vvp")]) == 1
    assert "before the stimulus ends at 36540 ns" in capsys.readouterr().err


def test_failed_ngspice_run_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "benches" / "sequencer.cir").unlink()
    (tmp_path / "fake.vvp").write_text("")
    assert sequencer.main(["--root", str(root), "--vvp", str(tmp_path / "fake.vvp")]) == 1
    assert re.search(r"ngspice on \S+sequencer_n1.sp exited with 1", capsys.readouterr().err)


def test_failed_vvp_run_fails(tmp_path, capsys):
    (tmp_path / "garbled.vvp").write_text("not a compiled design\n")
    assert sequencer.main(["--vvp", str(tmp_path / "garbled.vvp"), "--folder", str(tmp_path)]) == 1
    assert re.search(r"vvp \S+garbled.vvp on \S+ exited with 1", capsys.readouterr().err)


def test_include_shadowed_in_run_folder_fails(tmp_path, capsys):
    (tmp_path / "fake.vvp").write_text("")
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "sequencer.cir").write_text("* another sequencer\n")
    arguments = ["--vvp", str(tmp_path / "fake.vvp"), "--folder", str(tmp_path / "runs")]
    assert sequencer.main(arguments) == 1
    assert "sequencer.cir would be read in place of the include" in capsys.readouterr().err


def test_missing_stimulus_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "benches" / "sequencer_n3.stim").unlink()
    (tmp_path / "fake.vvp").write_text("")
    assert sequencer.main(["--root", str(root), "--vvp", str(tmp_path / "fake.vvp")]) == 1
    assert "sequencer_n3.stim does not exist" in capsys.readouterr().err


def test_n1_delays_by_hand(tmp_path):
    # 30 gates of 10 ps before code 0, then 100 ps a code
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["ngspice", "-b", str(BENCHES / "sequencer_n1.sp")], cwd=tmp_path,
                   capture_output=True, check=True, timeout=sequencer.TIMEOUT_S)
    waves  = sequencer.read(tmp_path / "sequencer_n1_xspice.vcd")
    result = sequencer.linearity(waves, top=511, start_ps=140000)
    assert result.t0_ps == pytest.approx(30 * 10, abs=2)
    assert result.delays[300] == pytest.approx(result.delays[0] + 300 * 100, abs=2)


# ----------------------------------------------------------------------
# The real tree and the stage swap fault
# ----------------------------------------------------------------------

def test_real_tree_passes(tmp_path):
    assert VVP.is_file(), f"{VVP} is missing; build it with make build/sequencer/sequencer.vvp"
    report = sequencer.check(ROOT, VVP, tmp_path)
    assert report.faults == []


def test_stage_swap_fails_both_checks(tmp_path):
    assert VVP.is_file(), f"{VVP} is missing; build it with make build/sequencer/sequencer.vvp"
    root = tree(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, check=True, capture_output=True)
    report = sequencer.check(root, VVP, tmp_path / "runs")
    assert report.comparisons["sequencer_n1"].faults
    assert any(fault.startswith("steps outside") for fault in report.linearity.faults)
