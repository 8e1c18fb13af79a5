# ----------------------------------------------------------------------
# rebuild_figure.py    Plot of one rebuilt subpeak against its reference
# ----------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys

from huetap.views.datasheet import PLOT_STYLE

COLUMNS = ("step", "strobe_delay_ps", "held_v", "reference_v", "fitted_v")
TITLES  = {"sky130": "SKY130", "sg13g2": "SG13G2"}


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

def read_points(path):
    """Columns of the rebuild bench's points file, each a list of floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise FigureError(f"{path}: header {reader.fieldnames}, expected {list(COLUMNS)}")
        columns = {name: [] for name in COLUMNS}
        for number, row in enumerate(reader, start=2):
            for name in COLUMNS:
                try:
                    columns[name].append(float(row[name]))
                except (TypeError, ValueError):
                    raise FigureError(f"{path}:{number}: {name} is not a number") from None
    if len(columns["step"]) < 2:
        raise FigureError(f"{path}: {len(columns['step'])} points, too few to plot")
    if columns["step"] != [float(step) for step in range(len(columns["step"]))]:
        raise FigureError(f"{path}: the steps do not run 0, 1, 2 and on")
    return columns


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def plot(columns, kit, corner, source, out):
    """Rebuilt and reference changes from step 0, and the fit's residual, as SVG."""
    import matplotlib
    matplotlib.use("svg")
    from matplotlib import pyplot

    matplotlib.rcParams.update(PLOT_STYLE)
    metadata = {"Date": None, "Creator": f"tools/rebuild_figure.py from {source}"}

    delay     = [(value - columns["strobe_delay_ps"][0]) / 1e3 for value in columns["strobe_delay_ps"]]
    held      = [(value - columns["held_v"][0]) * 1e3 for value in columns["held_v"]]
    reference = [(value - columns["reference_v"][0]) * 1e3 for value in columns["reference_v"]]
    residual  = [(value - fit) * 1e3 for value, fit in zip(columns["held_v"], columns["fitted_v"])]

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 4.4), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(delay, reference, color="tab:grey", label="reference HOLD at the strobe")
    upper.plot(delay, held, "o", markersize=3, label="rebuilt, held values")
    upper.set_ylabel("Change from step 0 (mV)")
    upper.set_title(f"Rebuilt subpeak, {TITLES[kit]}, {corner}")
    upper.legend(loc="upper right")
    lower.plot(delay, residual, "o-", markersize=2, linewidth=0.8)
    lower.set_xlabel("Strobe delay after step 0 (ns)")
    lower.set_ylabel("Residual (mV)")
    figure.tight_layout()

    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata=metadata)
    pyplot.close(figure)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="build/venv/bin/python tools/rebuild_figure.py",
                                     description="Plot a rebuild bench's points file for the sequencer page")
    parser.add_argument("--kit", required=True, choices=sorted(TITLES))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--points", required=True, help="rebuild_points.csv of one run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        plot(read_points(args.points), args.kit, args.corner, args.points, args.out)
    except FigureError as error:
        print(f"rebuild_figure: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"rebuild_figure: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
