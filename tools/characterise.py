# ----------------------------------------------------------------------
# characterise.py    Characterised figures of the extracted sampler
# ----------------------------------------------------------------------

import argparse
import json
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from huetap import kits, sizing  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

CORNERS = ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_high", "ff_hot_high")
NOMINAL_V = {"sky130": 1.8, "sg13g2": 1.2}
SUPPLY_STEP_V = 0.1
PEDESTAL_SAMPLES = 40
DROOP_SAMPLES    = 30
DROOP_CORNER     = "ff_cold_high_temp_125"

PEDESTAL_NAMES = ("pedestal_low_mv", "pedestal_mv", "pedestal_high_mv")
NOISE_NAMES    = ("tracked_noise_uv", "follower_noise_uv", "switch_noise_uv", "ktc_noise_uv")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------

def printed(path, names):
    """The figures of names printed once each in a bench's log or post log."""
    if not path.is_file():
        raise CharacteriseError(f"{path} does not exist")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CharacteriseError(f"{path}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{path}: {match.group(1)} = '{match.group(2)}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{path}: no {', '.join(missing)}")
    return found


def slope(points):
    """Least-squares slope of (x, y) points."""
    if len(points) < 2 or len({x for x, _ in points}) < 2:
        raise CharacteriseError("a slope needs two different supplies")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    return (sum((x - mean_x) * (y - mean_y) for x, y in points)
            / sum((x - mean_x) ** 2 for x, _ in points))


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def pedestal_samples(run):
    """The row's pedestal at IN of 0 V over the run's mismatch samples at tt."""
    folders = sorted((run / "spec" / "pedestal").glob("tt_sample_*"))
    if len(folders) != PEDESTAL_SAMPLES:
        raise CharacteriseError(f"{len(folders)} pedestal samples at tt in {run}, "
                                f"not {PEDESTAL_SAMPLES}")
    values = [printed(folder / "run.log", ["pedestal_mv"])["pedestal_mv"] for folder in folders]
    return {"samples": len(values), "mean_mv": statistics.fmean(values),
            "sigma_mv": statistics.stdev(values), "least_mv": min(values),
            "greatest_mv": max(values)}


def droop_samples(run):
    """The largest droop of each mismatch sample where the droop row binds."""
    folders = sorted((run / "spec" / "droop").glob(f"{DROOP_CORNER}_sample_*"))
    if len(folders) != DROOP_SAMPLES:
        raise CharacteriseError(f"{len(folders)} droop samples at {DROOP_CORNER} in {run}, "
                                f"not {DROOP_SAMPLES}")
    values = [printed(folder / "run.log", ["droop_largest_mv"])["droop_largest_mv"] for folder in folders]
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"corner": DROOP_CORNER, "samples": len(values), "mean_mv": mean, "sigma_mv": sigma,
            "three_sigma_mv": mean + 3 * sigma, "greatest_mv": max(values)}


def pedestal_supply(kit):
    """The pedestal at tt over VDD one step either side of nominal, without mismatch."""
    nominal = NOMINAL_V[kit]
    supplies = [round(nominal + step * SUPPLY_STEP_V, 3) for step in (-1, 0, 1)]
    command = ["signoff", "sim", f"signoff/sampler_{kit}.toml", "pedestal", "--corner", "tt",
               "--samples", "0", "--at", "vdd=" + ",".join(f"{value:g}" for value in supplies)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"{' '.join(command)} failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    folder = ROOT / "build" / "signoff" / f"sampler_{kit}.sim.pedestal" / "spec" / "pedestal"
    levels = {value: printed(folder / f"tt_vdd_{value:g}" / "run.log", PEDESTAL_NAMES)
              for value in supplies}
    return {
        "command":          " ".join(command),
        "vdd_v":            supplies,
        "pedestal_mv":      {f"{value:g}": levels[value] for value in supplies},
        "nominal_mv":       levels[nominal]["pedestal_mv"],
        "per_100mv_vdd_mv": 0.1 * slope([(value, levels[value]["pedestal_mv"])
                                         for value in supplies]),
    }


def per_corner(run, bench, log, names):
    return {corner: printed(run / "spec" / bench / corner / log, names) for corner in CORNERS}


def bound(kit, row):
    """The bound of a stretch row in the kit's locked limits."""
    table = tomllib.loads((ROOT / "signoff" / f"sampler_{kit}.limits.toml").read_text())
    for entry in table.get("spec", []):
        if entry["name"] == row:
            return entry["max"]
    raise CharacteriseError(f"the {kit} limits hold no row {row}")


def costs(kit, pedestal, noise):
    """The CH that would meet each stretch bound, with its bandwidth and supply."""
    design = kits.load(kit)
    record = sizing.size(design, sizing.load_constants(design))
    corner = max(noise, key=lambda name: noise[name]["ktc_noise_uv"])
    return {
        "ktc_noise": sizing.hold_for_bound(record, noise[corner]["ktc_noise_uv"],
                                           bound(kit, "ktc_noise"), corner, 0.5),
        "pedestal_spread": sizing.hold_for_bound(record, pedestal["sigma_mv"],
                                                 bound(kit, "pedestal_spread"), "tt", 1.0),
    }


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterised figures of the extracted sampler")
    parser.add_argument("--kit", required=True, choices=sorted(NOMINAL_V))
    parser.add_argument("--run", required=True, help="folder of a whole signoff run")
    parser.add_argument("--run-name", required=True, help="the command and commit of that run")
    parser.add_argument("--fault-run", required=True,
                        help="folder of a linearity run with the bootstrap capacitor fault")
    parser.add_argument("--fault-run-name", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    run, fault = pathlib.Path(args.run), pathlib.Path(args.fault_run)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        samples = pedestal_samples(run)
        noise = per_corner(run, "noise", "post.log", NOISE_NAMES)
        record = {
            "generator": "tools/characterise.py",
            "kit":       args.kit,
            "runs": {
                "signoff":  args.run_name,
                "fault":    args.fault_run_name,
                "supply":   f"pedestal supply sweep on commit {commit}",
            },
            "pedestal": {
                "mismatch_at_tt": samples,
                "supply_at_tt":   pedestal_supply(args.kit),
            },
            "noise":      noise,
            "droop":      {"mismatch": droop_samples(run)},
            "stretch_costs": costs(args.kit, samples, noise),
            "distortion_db": {
                "design":                 {corner: figures["distortion_db"] for corner, figures in
                                           per_corner(run, "linearity", "post.log",
                                                      ["distortion_db"]).items()},
                "bootstrap_cap_quarter":  {corner: figures["distortion_db"] for corner, figures in
                                           per_corner(fault, "linearity", "post.log",
                                                      ["distortion_db"]).items()},
            },
        }
    except (CharacteriseError, OSError, subprocess.CalledProcessError, kits.KitError,
            sizing.SizingError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"characterise: {error}")
    pathlib.Path(args.out).write_text(json.dumps(record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
