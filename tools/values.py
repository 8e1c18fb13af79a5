# ----------------------------------------------------------------------
# values.py    Datasheet and model values from one run
# ----------------------------------------------------------------------

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from huetap.measure import multitone, waveform  # noqa: E402
from huetap.measure.waveform import MeasureError  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from characterise import CharacteriseError, printed  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

TYPICAL    = "tt"
INPUTS_MV  = (-160, 0, 160)
DROOP_TEMP = 125

PEDESTAL_NAMES = ("pedestal_low_mv", "pedestal_mv", "pedestal_high_mv")

# Points of the held waveform kept for the datasheet's plot
WAVEFORM_POINTS = 600

# ----------------------------------------------------------------------
# Tolerances of the committed figures
# ----------------------------------------------------------------------

# Each sign-off figure is held to its committed value within a tolerance,
# absolute in the figure's unit or, with a percent sign, relative. The
# runs have fixed seeds, so a repeated run on the same design gives the
# same figures, and these bands are a change of design, not of noise.
TOLERANCES = {
    "area_um2":                 "0.1 %",
    "wiring_fF":                "1 %",
    "track_bandwidth":          "1 %",
    "track_bandwidth_mismatch": "1 %",
    "small_signal_gain":        "0.02",
    "gain_deviation":           "0.002",
    "hold_feedthrough":         "0.2",
    "hold_droop":               "0.005",
    "hold_droop_mismatch":      "0.005",
    "track_distortion":         "0.2",
    "supply_current":           "0.5",
    "supply_current_mismatch":  "0.5",
    "pedestal_spread":          "0.02",
    "ktc_noise":                "3",
    "follower_gain":            "0.02",
    "follower_bandwidth":       "1 %",
    "hold_coupling":            "0.005",
    "follower_bias":            "0.5",
    "rebuild_residual":         "0.02",
    "rebuild_gain":             "0.002",
}


class ValuesError(Exception):
    pass


def tolerance(figure):
    """The tolerance of a report figure, by its row or by its cell figure."""
    key = figure.split(".", 1)[1] if "." in figure else figure
    if key not in TOLERANCES:
        raise ValuesError(f"no tolerance is stated for figure {figure}")
    return TOLERANCES[key]


# ----------------------------------------------------------------------
# Rows and corners
# ----------------------------------------------------------------------

def configuration(kit):
    """Corners and rows of a kit's sign-off configuration and its limits."""
    path = ROOT / "signoff" / f"sampler_{kit}.toml"
    config = tomllib.loads(path.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = ([dict(row, owner="specification") for row in limits.get("spec", [])]
            + [dict(row, owner="project") for row in config.get("spec", [])])
    return limits["corner"], rows


def row_table(rows, values):
    """Each row's limit, worst figure and where it falls, from values.csv.

    The worst figure of a row with both bounds is the one nearest to or
    furthest past either bound.
    """
    table = []
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            raise ValuesError(f"values.csv holds no figure of row {row['name']}")
        if "min" in row and "max" in row:
            if row["min"] > row["max"]:
                raise ValuesError(f"row {row['name']} has its min above its max")
            where, worst = min(entries, key=lambda entry: (min(entry[1] - row["min"], row["max"] - entry[1]),
                                                           entry[1], entry[0]))
            limit = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            where, worst = min(entries, key=lambda entry: entry[1])
            limit = f">= {row['min']:g}"
        elif "max" in row:
            where, worst = max(entries, key=lambda entry: entry[1])
            limit = f"<= {row['max']:g}"
        else:
            raise ValuesError(f"row {row['name']} has no limit")
        table.append({
            "name":      row["name"],
            "owner":     row["owner"],
            "about":     row.get("about", ""),
            "unit":      row.get("unit", ""),
            "limit":     limit,
            "stretch":   bool(row.get("stretch", False)),
            "statistic": row.get("statistic", ""),
            "samples":   row.get("samples", 0),
            "worst":     worst,
            "where":     where,
        })
    return table


def read_values(path):
    """spec/values.csv as {row: [(where, value)]}, in the order printed."""
    if not path.is_file():
        raise ValuesError(f"{path} does not exist")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: row {line['row']} at {line['where']} reads '{line['value']}'") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def at(values, row, where, count):
    """The figures of a row at one place, count of them."""
    found = [value for place, value in values.get(row, []) if place == where]
    if len(found) != count:
        raise ValuesError(f"values.csv holds {len(found)} figures of {row} at {where}, not {count}")
    return found


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def track_response(folder):
    """Each tone's gain against the 10 MHz tone, from the run's multitone."""
    frequencies = [tone * 1e6 for tone in multitone.TONES_MHZ]
    columns = waveform.read(folder / multitone.FILE, [multitone.INPUT, multitone.OUTPUT])
    corner, relative = multitone.bandwidth(columns["time"], columns[multitone.INPUT],
                                           columns[multitone.OUTPUT], frequencies,
                                           multitone.REFERENCE_MHZ * 1e6, multitone.AMPLITUDE_V)
    return {
        "frequency_mhz": list(multitone.TONES_MHZ),
        "relative_db":   [round(float(gain), 4) for gain in relative],
        "bandwidth_mhz": round(corner / 1e6, 3),
    }


def held_waveform(folder):
    """IN, TRACK, HOLD and IBIAS of the pedestal bench, thinned for a plot."""
    names = ["v(in)", "v(track)", "v(hold)", "v(ibias)"]
    columns = waveform.read(folder / "held_waveform.txt", names)
    time = columns["time"]
    if len(time) < 2:
        raise ValuesError(f"{folder}: the held waveform has {len(time)} points")
    step = time[-1] / (WAVEFORM_POINTS - 1)
    kept, next_time = [], 0.0
    for index, moment in enumerate(time):
        if moment >= next_time or index == len(time) - 1:
            kept.append(index)
            next_time = moment + step
    thinned = {"time_ns": [round(float(time[index]) * 1e9, 4) for index in kept]}
    for name, key in zip(names, ("in_v", "track_v", "hold_v", "ibias_v")):
        thinned[key] = [round(float(columns[name][index]), 6) for index in kept]
    return thinned, columns


def levels(columns, edges_ns):
    """HOLD 1 ns before each hold edge, the tracked level at each input."""
    time = columns["time"]
    found = []
    for edge in edges_ns:
        moment = (edge - 1.0) * 1e-9
        if not time[0] <= moment <= time[-1]:
            raise ValuesError(f"the held waveform does not reach {edge - 1.0:g} ns")
        found.append(float(_interpolate(time, columns["v(hold)"], moment)))
    return found


def _interpolate(time, signal, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    return signal[-1]


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def crossings(path):
    """The worst-figure table and the run of a committed crossing table."""
    if not path.is_file():
        raise ValuesError(f"{path} does not exist")
    text = path.read_text()
    run = re.search(r"by `([^`]+)`\s+on\s+commit\s+([0-9a-f]{7,40})", text)
    if run is None:
        raise ValuesError(f"{path} names no run")
    section = re.search(r"\n2\. Worst figures\n-+\n(.*?)(\n\d+\. |\Z)", text, re.S)
    if section is None:
        raise ValuesError(f"{path} has no worst-figure section")
    cells = re.findall(r"^\s*(\*)? *- (.*)$", section.group(1), re.M)
    rows, current = [], None
    for star, cell in cells:
        if star:
            current = []
            rows.append(current)
        elif current is None:
            raise ValuesError(f"{path}: a table cell before its first row")
        current.append(cell.strip())
    if not rows or rows[0] != ["Row", "Limit", "Worst", "Crossing"]:
        raise ValuesError(f"{path}: the worst-figure table has no Row, Limit, Worst and Crossing header")
    table = []
    for row in rows[1:]:
        if len(row) != 4:
            raise ValuesError(f"{path}: table row {row} has {len(row)} cells, not 4")
        try:
            worst = float(row[2])
        except ValueError:
            raise ValuesError(f"{path}: row {row[0]} reads worst '{row[2]}'") from None
        table.append({"name": row[0], "limit": row[1], "worst": worst, "crossing": row[3]})
    flat = " ".join(text.split())
    again = re.search(r"The ([\w ,]+?) bench(?:es were| was) run again at every crossing by `([^`]+)` "
                      r"on commit ([0-9a-f]{7,40})", flat)
    found = {"command": run.group(1), "commit": run.group(2), "rows": table}
    if again:
        found["rerun"] = {"benches": again.group(1), "command": again.group(2), "commit": again.group(3)}
    return found


# ----------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------

def design(record):
    """The sizes that the datasheet's design section gives."""
    follower, switch = record["follower"], record["switch"]
    return {
        "follower_ua":     follower["current_ua"],
        "reference_ua":    follower["reference_ua"],
        "mirror_ratio":    follower["mirror_ratio"],
        "follower":        follower["mf"],
        "switch":          switch["ms"],
        "switch_body":     switch["body"],
        "topology":        switch["topology"],
        "bootstrap_units": switch["bootstrap"]["units"],
        "bootstrap_ff":    switch["bootstrap"]["ff"],
        "hold_units":      switch["hold"]["units"],
        "hold_unit_um":    switch["hold"]["unit_um"],
    }


def build(kit, run, run_name, sim, sim_name, record):
    report_path = run / "report.json"
    if not report_path.is_file():
        raise ValuesError(f"{report_path} does not exist")
    report = json.loads(report_path.read_text())
    figures = report.get("figures")
    if not figures:
        raise ValuesError(f"{report_path} holds no figures")

    corners, rows = configuration(kit)
    names = [corner["name"] for corner in corners]
    if TYPICAL not in names:
        raise ValuesError(f"the configuration of {kit} has no {TYPICAL} corner")
    values = read_values(run / "spec" / "values.csv")

    pedestal = printed(sim / "spec" / "pedestal" / TYPICAL / "run.log", PEDESTAL_NAMES)
    thinned, columns = held_waveform(sim / "spec" / "pedestal" / TYPICAL)
    typical = {
        "track_bandwidth_mhz":  at(values, "track_bandwidth", TYPICAL, 1)[0],
        "small_signal_gain_db": at(values, "small_signal_gain", TYPICAL, 1)[0],
        "hold_feedthrough_db":  at(values, "hold_feedthrough", TYPICAL, len(INPUTS_MV)),
        "hold_droop_mv":        at(values, "hold_droop", f"{TYPICAL} temp={DROOP_TEMP}", len(INPUTS_MV)),
        "supply_current_ua":    at(values, "supply_current", TYPICAL, 1)[0],
        "pedestal_mv":          [pedestal[name] for name in PEDESTAL_NAMES],
        "hold_level_v":         [round(level, 6) for level in levels(columns, (40.1, 60.1, 80.1))],
        "ibias_v":              round(float(_interpolate(columns["time"], columns["v(ibias)"], 39.1e-9)), 6),
    }

    return {
        "generator": "tools/values.py",
        "kit":       kit,
        "runs":      {"signoff": run_name, "waveform": sim_name},
        "corners":   names,
        "inputs_mv": list(INPUTS_MV),
        "design":    design(record),
        "hold_ff":   record["switch"]["hold"]["ff"][TYPICAL],
        "external_load_ff": record["follower"]["external_load_ff"],
        "figures":   {name: {"value": value, "tolerance": tolerance(name)}
                      for name, value in sorted(figures.items())},
        "rows":      row_table(rows, values),
        "typical":   typical,
        "crossings": crossings(ROOT / "doc" / f"crossings_{kit}.rst"),
        "track_response": track_response(run / "spec" / "track" / TYPICAL),
        "held_waveform":  thinned,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/values.py",
                                     description="Datasheet and model values from one sign-off run")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--run", required=True, help="folder of a whole signoff run")
    parser.add_argument("--run-name", required=True, help="the command and commit of that run")
    parser.add_argument("--sim", required=True, help="folder of a signoff sim run of the pedestal bench at tt")
    parser.add_argument("--sim-name", required=True, help="the command and commit of that run")
    parser.add_argument("--record", required=True, help="the design record of the run's commit")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        record = json.loads(pathlib.Path(args.record).read_text())
        values = build(args.kit, pathlib.Path(args.run), args.run_name,
                       pathlib.Path(args.sim), args.sim_name, record)
    except (ValuesError, CharacteriseError, MeasureError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"values: FAIL: {error}", file=sys.stderr)
        return 1
    for key, value in values["typical"].items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"values: FAIL: {key} is not finite", file=sys.stderr)
            return 1

    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(json.dumps(values, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
