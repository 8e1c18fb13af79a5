# ----------------------------------------------------------------------
# crossings.py    Row benches at the crossings outside CI
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import itertools
import math
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

PROCESSES    = ("ss", "ff", "sf", "fs")
TEMPERATURES = (("cold", -40), ("hot", 125))
SUPPLIES     = ("low", "high")
PASSIVES     = ("low", "high")

# Each kit's passive keys and their words for the low and high sides.
PASSIVE_KEYS = {
    "sky130": (("res", "cap"),        {"low": "low", "high": "high"}),
    "sg13g2": (("res", "cap", "hbt"), {"low": "bcs", "high": "wcs"}),
}

SUPPLY_V = {
    "sky130": {"low": 1.62, "high": 1.98},
    "sg13g2": {"low": 1.08, "high": 1.32},
}



class CrossingError(Exception):
    pass


def crossings(kit):
    """Every crossing of process, temperature, supply and passives."""
    if kit not in PASSIVE_KEYS:
        raise CrossingError(f"no crossings for kit '{kit}'")
    keys, words = PASSIVE_KEYS[kit]
    found = []
    for process, (heat, temp), supply, passive in itertools.product(
            PROCESSES, TEMPERATURES, SUPPLIES, PASSIVES):
        corner = {"name": f"{process}_{heat}_{supply}_passives_{passive}", "process": process,
                  "vdd": SUPPLY_V[kit][supply], "temp": temp}
        corner.update({key: words[passive] for key in keys})
        found.append(corner)
    return found


# ----------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------

def configuration(kit, corner, folder):
    """The kit's sign-off configuration under its own name, with one more corner."""
    source = ROOT / "signoff" / f"sampler_{kit}.toml"
    text = source.read_text()
    pattern = re.compile(rf'^name\s*=\s*"sampler_{kit}"\s*$', re.M)
    if len(pattern.findall(text)) != 1:
        raise CrossingError(f"{source} does not name itself once")
    text = pattern.sub(f'name = "crossing_{kit}_{corner["name"]}"', text)
    lines = ["", "[[corner]]"]
    for key, value in corner.items():
        lines.append(f'{key:<9} = "{value}"' if isinstance(value, str) else f"{key:<9} = {value}")
    path = folder / f"{corner['name']}.toml"
    path.write_text(text + "\n".join(lines) + "\n")
    return path


def rows(kit):
    """Judged rows as {name: (figure's bench, sense, limit)}, no mismatch or stretch.

    The sense is 'min' or 'max' with one limit, or 'both' with the limit
    (min, max).
    """
    found = {}
    for name in (f"signoff/sampler_{kit}.limits.toml", f"signoff/sampler_{kit}.toml"):
        table = tomllib.loads((ROOT / name).read_text())
        for row in table.get("spec", []):
            if row.get("samples") or row.get("stretch"):
                continue
            bench = row["figure"].split(".")[0]
            if "min" in row and "max" in row:
                if row["min"] > row["max"]:
                    raise CrossingError(f"row {row['name']} has its min above its max")
                found[row["name"]] = (bench, "both", (row["min"], row["max"]))
            elif "min" in row or "max" in row:
                sense = "min" if "min" in row else "max"
                found[row["name"]] = (bench, sense, row[sense])
            else:
                raise CrossingError(f"row {row['name']} has no min or max")
    return found


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def values(path, corner):
    """Every judged value of each row at one corner, from a run's values.csv."""
    if not path.is_file():
        raise CrossingError(f"{path} does not exist")
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            if not entry["where"].startswith(corner):
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                value = math.nan
            # A NaN compares false against every limit, so it would pass as met.
            if not math.isfinite(value):
                raise CrossingError(f"{path}: row {entry['row']} value '{entry['value']}'")
            found.setdefault(entry["row"], []).append(value)
    return found


def benches(kit):
    """The benches of the judged rows, in the order of the rows."""
    found = []
    for bench, _, _ in rows(kit).values():
        if bench not in found:
            found.append(bench)
    return found


def run_corner(kit, corner, folder, running):
    """The row benches at one crossing, on the extracted netlists.

    Only the benches in running are run; every row bench's values are then
    read from its last run.
    """
    config = configuration(kit, corner, folder)
    name = f"crossing_{kit}_{corner['name']}"
    found = {}
    for bench in benches(kit):
        log = folder / f"{corner['name']}.{bench}.log"
        if bench in running:
            command = ["signoff", "sim", str(config.relative_to(ROOT)), bench,
                       "--corner", corner["name"], "--samples", "0"]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            log.write_text(done.stdout + done.stderr)
        result = values(ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv",
                        corner["name"])
        if not result:
            raise CrossingError(f"{bench} at {corner['name']} gave no value; see {log}")
        found.update(result)
    return found


def margin(limit, value):
    """A two-sided row's margin to its nearer bound, negative for a miss."""
    low, high = limit
    return min(value - low, high - value)


def missed(sense, limit, value):
    if sense == "both":
        return value < limit[0] or value > limit[1]
    return (value < limit) if sense == "min" else (value > limit)


def worst(sense, values_found, limit=None):
    """The least value of a min row, the greatest of a max row.

    A two-sided row's worst value is the one with the least margin, and
    the lower value on a tie.
    """
    if not values_found:
        raise CrossingError("a row has no value")
    if sense == "both":
        return min(values_found, key=lambda value: (margin(limit, value), value))
    return min(values_found) if sense == "min" else max(values_found)


def judge(kit, table):
    """{row: (worst value, corner)} over every crossing, and each corner's misses."""
    limits = rows(kit)
    worst_rows, misses = {}, []
    for row, (_, sense, limit) in limits.items():
        picks = []
        for corner, found in table.items():
            if row not in found:
                raise CrossingError(f"row {row} has no value at {corner}")
            value = worst(sense, found[row], limit)
            picks.append((value, corner))
            if missed(sense, limit, value):
                misses.append((row, corner, value, limit))
        if sense == "both":
            value, corner = min(picks, key=lambda pick: (margin(limit, pick[0]), pick))
        else:
            value, corner = (min if sense == "min" else max)(picks)
        worst_rows[row] = (value, corner)
    return worst_rows, misses


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

SHOWN = (
    ("track_bandwidth",    "BW (MHz)",     "{:.1f}"),
    ("small_signal_gain",  "gain (dB)",    "{:.3f}"),
    ("gain_deviation",     "spread (dB)",  "{:.4f}"),
    ("track_distortion",   "THD (dB)",     "{:.2f}"),
    ("hold_feedthrough",   "FT (dB)",      "{:.2f}"),
    ("hold_droop",         "droop (mV)",   "{:.3f}"),
    ("supply_current",     "supply (uA)",  "{:.1f}"),
    ("hold_coupling",      "CC (fF)",      "{:.3f}"),
    ("follower_gain",      "F gain (dB)",  "{:.3f}"),
    ("follower_bandwidth", "F BW (MHz)",   "{:.0f}"),
    ("follower_bias",      "F bias (%)",   "{:.1f}"),
    ("rebuild_residual",   "RB res (mV)",  "{:.3f}"),
    ("rebuild_gain",       "RB gain",      "{:.4f}"),
)


TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
SIGNS  = {"min": ">= ", "max": "<= ", "both": ""}


def columns(kit):
    """The columns of the judged rows, in the order of SHOWN.

    A judged row without a column fails rather than dropping out of the
    table, and main asks before the first run.
    """
    limits = rows(kit)
    missing = [row for row in limits if row not in {entry[0] for entry in SHOWN}]
    if missing:
        raise CrossingError(f"no table column for row {', '.join(missing)}")
    return [entry for entry in SHOWN if entry[0] in limits]


def limit_text(limit):
    """A limit, or a two-sided row's bounds."""
    if isinstance(limit, tuple):
        return f"{limit[0]:g} to {limit[1]:g}"
    return f"{limit:g}"


def spoken(names):
    """Names as a list in a sentence: a, b and c."""
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def table_text(kit, table, command, commit, rerun=None):
    """The crossing table; rerun names (benches, commit) run again on a later commit."""
    limits = rows(kit)
    shown = columns(kit)
    worst_rows, misses = judge(kit, table)
    title = f"Sampler crossings, {TITLES[kit]}"
    lines = [".. " + "-" * 70, f".. crossings_{kit}.rst    Written by tools/crossings.py, not by hand",
             ".. " + "-" * 70, "", title, "=" * len(title), "",
             "1. Runs", "-------", "",
             *textwrap.wrap(f"Each row bench of the sampler and its follower was run once on the extracted "
             f"netlists at {len(table)} crossings of process, temperature, supply and passives, "
             f"without mismatch, by `{command}` on commit {commit}. A crossing is named by its "
             f"process, its temperature (cold -40 C, hot 125 C), its supply and its passives. "
             f"The droop row runs at 125 C at every crossing, as it does at the locked corners."
             + (f" The {spoken(rerun[0])} bench{'es were' if len(rerun[0]) > 1 else ' was'} run again "
                f"at every crossing by `{command} --benches {' '.join(rerun[0])}` on commit {rerun[1]}, "
                f"and {'their' if len(rerun[0]) > 1 else 'its'} figures below are those of that run."
                if rerun else ""),
                           width=76),
             "", "2. Worst figures", "----------------", "",
             *textwrap.wrap("The table below gives each row's worst figure over all crossings."
             + (" The worst figure of a row with two bounds is the one with the least margin to "
                "its nearer bound." if any(entry[1] == "both" for entry in limits.values()) else ""),
                           width=76), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Crossing"]
    for row, (value, corner) in worst_rows.items():
        sense, limit = limits[row][1], limits[row][2]
        lines += [f"   * - {row}", f"     - {SIGNS[sense]}{limit_text(limit)}",
                  f"     - {value:.4g}", f"     - {corner}"]
    lines += ["", "3. Misses", "---------", ""]
    if misses:
        lines.append("The crossings below miss a row.")
        lines.append("")
        for row, corner, value, limit in misses:
            lines.append(f"- {row} at {corner}: {value:.4g} against {limit_text(limit)}")
    else:
        lines.append("No row misses at any crossing.")
    lines += ["", "4. Figures at each crossing", "---------------------------", "",
              "The table below gives each row's worst figure over its bench's printed values "
              "at each crossing.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {label}" for _, label, _ in shown]
    for corner in sorted(table):
        lines.append(f"   * - {corner}")
        for row, _, form in shown:
            _, sense, limit = limits[row]
            lines.append(f"     - {form.format(worst(sense, table[corner][row], limit))}")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the row benches at the crossings outside CI")
    parser.add_argument("--kit", required=True, choices=sorted(PASSIVE_KEYS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", required=True, help="table to write, in reStructuredText")
    parser.add_argument("--only", nargs="*", help="crossing names, default all")
    parser.add_argument("--benches", nargs="*",
                        help="benches to run, default every row bench; the others' last runs are read")
    parser.add_argument("--run-commit", help="the commit of runs read and not run, default HEAD")
    args = parser.parse_args(argv)

    folder = ROOT / "build" / "crossings" / args.kit
    folder.mkdir(parents=True, exist_ok=True)
    try:
        chosen = [corner for corner in crossings(args.kit)
                  if not args.only or corner["name"] in args.only]
        if not chosen:
            raise CrossingError("no crossing chosen")
        columns(args.kit)
        running = benches(args.kit) if args.benches is None else args.benches
        unknown = set(running) - set(benches(args.kit))
        if unknown:
            raise CrossingError(f"no row bench {', '.join(sorted(unknown))} on {args.kit}")
        if set(running) != set(benches(args.kit)) and not args.run_commit:
            raise CrossingError("runs that are read and not run need their --run-commit")
        # The commit is read before the runs, so a commit made while they
        # run is not named for them.
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        table = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_corner, args.kit, corner, folder, running): corner["name"]
                       for corner in chosen}
            for future in concurrent.futures.as_completed(futures):
                table[futures[future]] = future.result()
                print(f"{futures[future]} done", flush=True)
        commit = args.run_commit or head
        command = f"python tools/crossings.py --kit {args.kit}"
        rerun = (running, head) if args.run_commit else None
        text, misses = table_text(args.kit, table, command, commit, rerun)
    except (CrossingError, OSError, subprocess.CalledProcessError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")
    pathlib.Path(args.out).write_text(text)
    for row, corner, value, limit in misses:
        print(f"miss: {row} at {corner}: {value:.4g} against {limit_text(limit)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
