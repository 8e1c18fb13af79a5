# ----------------------------------------------------------------------
# test_sweep_devices.py    Device sweep decks and written constants
# ----------------------------------------------------------------------

import functools
import json
import math
import os
import pathlib
import re
import types

import pytest

from huetap import kits, spice
from huetap.kits import sky130
from toolbox import load_tool

ROOT = pathlib.Path(__file__).resolve().parent.parent

CORNERS = ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_high", "ff_hot_high")
DEVICES = ("pmos_follower", "nmos_switch")
MISMATCH_KEYS = {"current_ua", "w_um", "samples", "seed", "l_um", "vsg_sigma_mv_um"}

# Threshold mismatch of the SKY130 pfet_01v8, as its models state it
SKY130_MODELS = pathlib.Path("sky130A/libs.tech/combined/continuous")
SKY130_MISMATCH = "sw_mm_vth0_sky130_fd_pr__pfet_01v8"
SKY130_TERM = f"{SKY130_MISMATCH}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
SKY130_TOLERANCE = 0.12


sweep_devices = load_tool("sweep_devices")


def _constants(kit):
    return json.loads((ROOT / "huetap" / "kits" / f"{kit}_devices.json").read_text())


def _kit_with(name, **design):
    """A kit with design entries replaced, or dropped where None."""
    kit = kits.load(name)
    kit.design = {key: value for key, value in dict(kit.design, **design).items() if value is not None}
    return kit


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, suffix, vdsat", [
    ("sky130", "",  "@m.xfa0.msky130_fd_pr__pfet_01v8[vdsat]"),
    ("sg13g2", "u", "@n.xfa0.nsg13_lv_pmos[vdss]"),
])
def test_deck_names_devices_and_units(name, suffix, vdsat):
    kit = kits.load(name)
    design = kit.design
    text, prints = sweep_devices.deck(sweep_devices.Plan(kit), "tt")
    sizes = {
        kit.devices["pmos"]: (design["finger_w_um"], design["follower_l_um"]),
        kit.devices["nmos"]: (design["switch"]["w_um"], design["switch"]["l_um"]),
    }
    for device, (width, length) in sizes.items():
        line = rf"^X\S+ \S+ \S+ \S+ \S+ {device} w={width}{suffix} l={length}{suffix}$"
        assert re.search(line, text, re.MULTILINE), device
    width = design["finger_w_um"]
    for index, length in enumerate(design["mirror_lengths_um"]):
        line = rf"^Xm{index}a0 \S+ \S+ \S+ \S+ {kit.devices['pmos']} w={width}{suffix} l={length}{suffix}$"
        assert re.search(line, text, re.MULTILINE), length
    assert vdsat in prints


def test_kit_without_sweep_table_fails():
    table = {key: value for key, value in vars(sky130).items() if key.isupper() and key != "SWEEP"}
    kit = kits.Kit(types.SimpleNamespace(**dict(table, NAME="nokit")))
    with pytest.raises(kits.KitError, match="kit nokit has no SWEEP table"):
        sweep_devices.Plan(kit)


def test_unknown_kit_fails():
    with pytest.raises(SystemExit, match="unknown kit 'nokit'"):
        sweep_devices.main(["--kit", "nokit"])


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_deck_copies_do_not_collide(name):
    text, prints = sweep_devices.deck(sweep_devices.Plan(kits.load(name)), "tt")
    elements = [line.split()[0].lower() for line in text.splitlines() if line[:1] in "XV"]
    assert len(elements) == len(set(elements))
    assert len(prints) == len(set(prints))


@pytest.mark.parametrize("lengths", [[1.0, 0.5], [0.5, 0.5], [0.0, 1.0], [], None])
def test_mirror_lengths_must_rise(lengths):
    kit = _kit_with("sky130", mirror_lengths_um=lengths)
    with pytest.raises(kits.KitError, match="mirror_lengths_um is not a rising list"):
        sweep_devices.Plan(kit)


def test_kit_without_mismatch_sections_fails():
    table = {key: value for key, value in vars(sky130).items() if key.isupper()}
    kit = kits.Kit(types.SimpleNamespace(**dict(table, NAME="nokit")))
    with pytest.raises(kits.KitError, match="kit nokit has no mismatch sections"):
        sweep_devices.Plan(kit)


# ----------------------------------------------------------------------
# Mismatch decks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, corner, section, temperature, suffix", [
    ("sky130", "ss_hot_low",   "ss_mm",           125, ""),
    ("sky130", "ff_cold_high", "ff_mm",           -40, ""),
    ("sg13g2", "tt",           "mos_tt_mismatch",  27, "u"),
    ("sg13g2", "ss_cold_low",  "mos_ss_mismatch", -40, "u"),
])
def test_mismatch_deck(name, corner, section, temperature, suffix):
    kit = kits.load(name)
    plan = sweep_devices.Plan(kit)
    text, prints = sweep_devices.mismatch_deck(plan, corner)
    lines = text.splitlines()
    samples = sweep_devices.MISMATCH_SAMPLES
    assert lines[1] == f".lib {kit.simulation['library']} {section}"
    assert f".temp {temperature}" in lines
    assert f".option seed={sweep_devices.MISMATCH_SEED}" in lines

    fingers = [line.split() for line in lines if line.startswith("X")]
    sources = [line.split() for line in lines if line.startswith("I")]
    lengths = kit.design["mirror_lengths_um"]
    assert len(fingers) == len(sources) == samples * len(lengths)
    assert len({finger[1] for finger in fingers}) == len(fingers)
    for finger in fingers:
        assert finger[1] == finger[2] and finger[3] == finger[4] == "top"
        assert finger[5] == kit.devices["pmos"]
    assert sorted(source[1] for source in sources) == sorted(finger[1] for finger in fingers)
    assert {(source[2], source[3]) for source in sources} == {("0", "20u")}

    for index, length in enumerate(lengths):
        tag = f"m{index}"
        assert len(prints[tag]) == samples
        drawn = [finger for finger in fingers if finger[0].startswith(f"X{tag}_")]
        assert len(drawn) == samples
        assert {finger[7] for finger in drawn} == {f"l={length}{suffix}"}
        assert all(f"print {printed}" in lines for printed in prints[tag])


def test_mismatch_library_without_section_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.endl tt\n.lib tt_mm_extra\n.endl tt_mm_extra\n")
    kit = kits.load("sky130")
    kit.simulation = dict(kit.simulation, library=str(library))
    with pytest.raises(spice.SpiceError, match="has no section tt_mm"):
        sweep_devices.mismatch_library(kit, "tt")
    library.write_text(".lib tt\n.endl tt\n.LIB tt_mm\n.endl tt_mm\n")
    assert sweep_devices.mismatch_library(kit, "tt") == f".lib {library} tt_mm"


# ----------------------------------------------------------------------
# Mismatch reduction
# ----------------------------------------------------------------------

def _printed(values):
    names = [f"v(top,m0_{draw}d)" for draw in range(len(values))]
    text = "\n".join(f"{name} = {value}" for name, value in zip(names, values))
    return "Note: op\n" + text + "\n", names


def test_vsg_sigma_of_a_known_spread():
    # Two draws 2 mV apart: sigma 2 / sqrt(2) mV, times sqrt(5 * 0.8) = 2
    output, names = _printed(["1.0000000000e+00", "1.0020000000e+00"])
    sigma = sweep_devices.vsg_sigma_mv_um(output, names, 5.0, 0.8, "test")
    assert sigma == pytest.approx(2 * 2 / math.sqrt(2), rel=1e-9)

    output, names = _printed(["0.999", "1.001", "0.999", "1.001"])
    sigma = sweep_devices.vsg_sigma_mv_um(output, names, 1.0, 1.0, "test")
    assert sigma == pytest.approx(math.sqrt(4e-6 / 3) * 1e3, rel=1e-9)


@pytest.mark.parametrize("values", [
    ["1.0", "1.00x1e+00", "1.002"],
    ["1.0", "nan", "1.002"],
    ["1.0", "-1.001", "1.002"],
    ["1.0", "0.0", "1.002"],
])
def test_vsg_sigma_refuses_a_bad_value(values):
    output, names = _printed(values)
    with pytest.raises(spice.SpiceError):
        sweep_devices.vsg_sigma_mv_um(output, names, 5.0, 0.5, "test")


def test_vsg_sigma_refuses_a_missing_value():
    output, names = _printed(["1.0", "1.001", "1.002"])
    output = "\n".join(line for line in output.splitlines() if "m0_1d" not in line)
    with pytest.raises(spice.SpiceError, match="not printed"):
        sweep_devices.vsg_sigma_mv_um(output, names, 5.0, 0.5, "test")
    with pytest.raises(spice.SpiceError, match="no spread"):
        sweep_devices.vsg_sigma_mv_um(output, names[:1], 5.0, 0.5, "test")


@pytest.mark.parametrize("values, passes", [
    (["1.0", "1.0"], False),
    (["1.0", "1.0", "1.0", "1.0"], False),
    (["1.0", "1.0", "1.001", "1.001"], True),
    (["1.0", "1.0", "1.0", "1.001", "1.001"], False),
    (["1.001", "1.001", "1.0", "1.0", "1.0"], False),
    (["1.0", "1.0", "1.002", "1.001", "1.001"], True),
])
def test_vsg_sigma_needs_draws_that_differ(values, passes):
    output, names = _printed(values)
    if passes:
        assert sweep_devices.vsg_sigma_mv_um(output, names, 5.0, 0.5, "test") > 0
    else:
        with pytest.raises(spice.SpiceError, match="draws do not differ"):
            sweep_devices.vsg_sigma_mv_um(output, names, 5.0, 0.5, "test")


def _mismatch_run(mode):
    def run(kit, folder, name, deck):
        if mode == "exit":
            raise spice.SpiceError(f"ngspice exited with 1 on {name}.cir")
        names = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")]
        values = [f"{0.9 + 1e-6 * index:.10e}" for index in range(len(names))]
        if mode == "equal":
            values = ["9.0000000000e-01"] * len(names)
        if mode == "garbled":
            values[7] = "9.00000x0000e-01"
        return "".join(f"{name} = {value}\n" for name, value in zip(names, values))
    return run


@pytest.mark.parametrize("mode, message", [
    ("exit",    "ngspice exited"),
    ("equal",   "draws do not differ"),
    ("garbled", "not printed"),
])
def test_failed_mismatch_run_writes_nothing(monkeypatch, tmp_path, mode, message):
    monkeypatch.setattr(sweep_devices, "CORNERS", {"tt": sweep_devices.CORNERS["tt"]})
    monkeypatch.setattr(sweep_devices, "sweep", lambda plan, corner, folder: {})
    monkeypatch.setattr(sweep_devices.spice, "run", _mismatch_run(mode))
    out = tmp_path / "devices.json"
    with pytest.raises(SystemExit, match=message):
        sweep_devices.main(["--kit", "sky130", "--out", str(out), "--work", str(tmp_path / "work")])
    assert not out.exists()


def test_mismatch_run_writes_every_length(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep_devices, "CORNERS", {"tt": sweep_devices.CORNERS["tt"]})
    monkeypatch.setattr(sweep_devices, "sweep", lambda plan, corner, folder: {})
    monkeypatch.setattr(sweep_devices.spice, "run", _mismatch_run("spread"))
    out = tmp_path / "devices.json"
    sweep_devices.main(["--kit", "sky130", "--out", str(out), "--work", str(tmp_path / "work")])
    mismatch = json.loads(out.read_text())["corners"]["tt"]["mirror_mismatch"]
    assert set(mismatch) == MISMATCH_KEYS
    assert mismatch["l_um"] == sky130.DESIGN["mirror_lengths_um"]
    assert all(sigma > 0 for sigma in mismatch["vsg_sigma_mv_um"])


# ----------------------------------------------------------------------
# pmos reduction
# ----------------------------------------------------------------------

def _pmos_found(plan, device, densities):
    found = {}
    for index, density in enumerate(densities):
        source = f"{device['tag']}a{index}"
        drain = f"{device['tag']}d{index}"
        found[f"i(v{source}s)"] = -density * device["w_um"] * 1e-6
        for name, value in zip(sweep_devices.OUTPUT_NAMES, (1e-4 * (index + 1), 1e-6, -0.5, -0.1)):
            found[plan.operating_point("pmos", source, name)] = value
        for terminal in "sgd":
            found[f"imag(i(v{source}{terminal}))"] = 1e-9 * (index + 1)
            found[f"imag(i(v{drain}{terminal}))"] = 2e-9 * (index + 1)
    return found


def _pmos_table(densities):
    plan = sweep_devices.Plan(kits.load("sky130"))
    grid = [0.3 + 0.02 * index for index in range(len(densities))]
    device = {"w_um": 5.0, "l_um": 2.0, "tag": "t", "vsg_v": grid}
    return sweep_devices._pmos_table(plan, device, _pmos_found(plan, device, densities))


CHANNEL = [0.01 * 3 ** index for index in range(9)]


def test_pmos_table_reads_only_the_channel():
    table = _pmos_table([1e-9, 1e-8, 1e-7, *CHANNEL])
    assert table["id_per_w_ua_um"] == sweep_devices.DENSITIES_UA_UM
    assert _pmos_table([1e-7, 1e-7, 1e-7, *CHANNEL]) == table
    assert _pmos_table([4e-4, 4e-4, 4e-4, *CHANNEL]) == table
    assert _pmos_table([1e-7, -1e-7, 0.0, *CHANNEL]) == table


@pytest.mark.parametrize("densities", [
    [6e-4, 6e-4, *CHANNEL],
    [1e-7, 6e-4, 6e-4, *CHANNEL],
    [1e-7, 1e-7, 1e-7],
    [*CHANNEL[:4], CHANNEL[3], *CHANNEL[4:]],
    [*CHANNEL[:4], 1e-7, *CHANNEL[4:]],
    [*CHANNEL[:4], -1.0, *CHANNEL[4:]],
    [*CHANNEL[:-1], CHANNEL[-2]],
])
def test_pmos_table_refuses_a_flat_or_broken_channel(densities):
    with pytest.raises(spice.SpiceError, match="does not rise"):
        _pmos_table(densities)


@pytest.mark.parametrize("densities, passes", [
    ([0.5, *CHANNEL[4:]], True),
    ([0.51, *CHANNEL[4:]], False),
    ([*CHANNEL[:7], 20.0], True),
    ([*CHANNEL[:7], 19.9], False),
])
def test_pmos_table_covers_the_densities(densities, passes):
    if passes:
        assert len(_pmos_table(densities)["vsg_v"]) == len(sweep_devices.DENSITIES_UA_UM)
    else:
        with pytest.raises(spice.SpiceError, match="sweep covers"):
            _pmos_table(densities)


# ----------------------------------------------------------------------
# Written constants
# ----------------------------------------------------------------------

def test_sg13g2_constants_hold_every_corner_and_column():
    constants = _constants("sg13g2")
    reference = _constants("sky130")["corners"]["tt"]
    assert constants["generator"].startswith("generated by tools/sweep_devices.py")
    assert tuple(constants["corners"]) == CORNERS
    for corner in CORNERS:
        data = constants["corners"][corner]
        assert isinstance(data["vdd_v"], float)
        for device in DEVICES:
            assert set(data[device]) == set(reference[device]), (corner, device)
        for table in data["pmos_mirror"]:
            assert set(table) == set(reference["pmos_follower"]), corner
        follower = data["pmos_follower"]
        lengths = {len(value) for value in follower.values() if isinstance(value, list)}
        assert lengths == {len(follower["id_per_w_ua_um"])}


def test_sg13g2_well_substrate():
    well = _constants("sg13g2")["well_substrate"]
    assert well["bias_v"] == 0.6
    assert well["corner"] == "tt"
    assert well["area_af_um2"] > 0
    assert well["perimeter_af_um"] > 0
    assert "well_substrate" not in _constants("sky130")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_constants_hold_every_mirror_length_and_its_mismatch(name):
    design = kits.load(name).design
    lengths = design["mirror_lengths_um"]
    constants = _constants(name)
    assert tuple(constants["corners"]) == CORNERS
    for corner in CORNERS:
        data = constants["corners"][corner]
        tables = data["pmos_mirror"]
        assert [table["l_um"] for table in tables] == lengths, corner
        for table in tables:
            assert table["w_um"] == design["finger_w_um"]
            assert set(table) == set(data["pmos_follower"])
            columns = {len(value) for value in table.values() if isinstance(value, list)}
            assert columns == {len(sweep_devices.DENSITIES_UA_UM)}, (corner, table["l_um"])

        mismatch = data["mirror_mismatch"]
        assert set(mismatch) == MISMATCH_KEYS
        assert mismatch["current_ua"] == 20.0
        assert mismatch["w_um"] == design["finger_w_um"]
        assert mismatch["samples"] == sweep_devices.MISMATCH_SAMPLES == 2000
        assert mismatch["seed"] == sweep_devices.MISMATCH_SEED
        assert mismatch["l_um"] == lengths
        assert len(mismatch["vsg_sigma_mv_um"]) == len(lengths)
        assert all(isinstance(sigma, float) and sigma > 0 for sigma in mismatch["vsg_sigma_mv_um"])


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

@functools.lru_cache
def _sky130_constant(root):
    """The pfet_01v8 threshold mismatch in mV um, with the way the model applies it."""
    folder = pathlib.Path(root) / SKY130_MODELS
    for name in ("models_global.spice", "models_fet.spice"):
        assert (folder / name).is_file(), f"SKY130 model file {folder / name} does not exist"

    found = re.search(rf"^\+\s*{SKY130_MISMATCH}\s*=\s*(\S+)",
                      (folder / "models_global.spice").read_text(), re.MULTILINE)
    assert found, f"{SKY130_MISMATCH} is not set in {folder / 'models_global.spice'}"

    subcircuit = re.search(r"^\.subckt\s+sky130_fd_pr__pfet_01v8\s.*?^\.ends sky130_fd_pr__pfet_01v8\s*$",
                           (folder / "models_fet.spice").read_text(), re.MULTILINE | re.DOTALL)
    assert subcircuit, f"{folder / 'models_fet.spice'} has no sky130_fd_pr__pfet_01v8 subcircuit"
    drawn = [line.replace(" ", "") for line in subcircuit.group(0).splitlines()
             if "agauss" in line.lower() and not line.startswith("*")]
    assert len(drawn) == 1 and SKY130_TERM in drawn[0], drawn
    return float(found.group(1)) * 1e3


def _sky130_points():
    return [pytest.param(corner, length, id=f"{corner}-{length}")
            for corner in CORNERS for length in sky130.DESIGN["mirror_lengths_um"]]


@pytest.mark.parametrize("corner, length", _sky130_points())
def test_sky130_mismatch_matches_the_model_constant(corner, length):
    # The pfet_01v8 threshold moves by the model's constant over sqrt(l w mult)
    # with l and w in um, and nothing else in the model is drawn per device,
    # so |VGS| at a fixed current spreads by about the constant in mV um.
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set; the SKY130 models cannot be read"
    expected = _sky130_constant(os.environ["PDK_ROOT"])
    assert expected == pytest.approx(5.856)

    mismatch = _constants("sky130")["corners"][corner]["mirror_mismatch"]
    assert length in mismatch["l_um"]
    sigma = mismatch["vsg_sigma_mv_um"][mismatch["l_um"].index(length)]
    assert sigma == pytest.approx(expected, rel=SKY130_TOLERANCE)


def test_sky130_constant_fails_without_its_models(tmp_path):
    with pytest.raises(AssertionError, match="does not exist"):
        _sky130_constant(str(tmp_path))

    folder = tmp_path / SKY130_MODELS
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(f".param\n+ {SKY130_MISMATCH}_hvt = 5.500e-03\n")
    (folder / "models_fet.spice").write_text("* no models\n")
    with pytest.raises(AssertionError, match="is not set"):
        _sky130_constant(str(tmp_path))

    (folder / "models_global.spice").write_text(f".param\n+ {SKY130_MISMATCH} = 5.856e-03\n")
    with pytest.raises(AssertionError, match="has no sky130_fd_pr__pfet_01v8 subcircuit"):
        _sky130_constant(str(tmp_path))
