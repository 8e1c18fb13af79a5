# ----------------------------------------------------------------------
# figures.py    Committed datasheet figures against a sign-off report
# ----------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import sys


class FiguresError(Exception):
    pass


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------

def band(value, tolerance):
    """The allowed difference from a committed value: '0.02' or '1 %'."""
    text = str(tolerance).strip()
    try:
        if text.endswith("%"):
            share = float(text[:-1])
            if share < 0:
                raise ValueError
            return abs(value) * share / 100.0
        width = float(text)
        if width < 0:
            raise ValueError
        return width
    except ValueError:
        raise FiguresError(f"tolerance '{tolerance}' is neither a width nor a percentage") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{where} is '{value}', not a finite number")
    return float(value)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(committed, report):
    """Each committed figure against the report's, as (name, old, new, allowed, moved)."""
    if not isinstance(committed, dict) or not committed:
        raise FiguresError("the values file commits no figures")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise FiguresError("the report has no figures section")

    results = []
    for name in sorted(committed):
        entry = committed[name]
        if not isinstance(entry, dict) or "value" not in entry or "tolerance" not in entry:
            raise FiguresError(f"committed figure {name} has no value and tolerance")
        old = number(entry["value"], f"committed figure {name}")
        allowed = band(old, entry["tolerance"])
        if name not in figures:
            results.append((name, old, None, allowed, True))
            continue
        new = number(figures[name], f"report figure {name}")
        results.append((name, old, new, allowed, abs(new - old) > allowed))

    for name in sorted(set(figures) - set(committed)):
        number(figures[name], f"report figure {name}")
        results.append((name, None, float(figures[name]), None, True))
    return results


def check(values_path, report_path):
    values_path, report_path = pathlib.Path(values_path), pathlib.Path(report_path)
    for path, what in ((values_path, "values file"), (report_path, "report")):
        if not path.is_file():
            raise FiguresError(f"{what} {path} does not exist")
    try:
        values = json.loads(values_path.read_text())
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise FiguresError(f"a file is not JSON: {error}") from None
    name = f"sampler_{values.get('kit')}"
    if report.get("name") != name:
        raise FiguresError(f"the report is of '{report.get('name')}', not {name}")
    return compare(values.get("figures"), report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.checks.figures",
                                     description="Committed datasheet figures against a sign-off report")
    parser.add_argument("--values", required=True)
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)

    try:
        results = check(args.values, args.report)
    except FiguresError as error:
        print(f"figures: FAIL: {error}", file=sys.stderr)
        return 1

    moved = 0
    for name, old, new, allowed, failed in results:
        if old is None:
            text = f"{new:.6g} in the report, not committed"
        elif new is None:
            text = f"committed {old:.6g}, missing from the report"
        else:
            text = f"committed {old:.6g}, report {new:.6g}, allowed {allowed:.3g}"
        print(f"figures: {'FAIL' if failed else 'pass'}: {name}: {text}")
        moved += failed
    if moved:
        print(f"figures: failed ({moved} of {len(results)} figures)")
        return 1
    print(f"figures: passed ({len(results)} figures)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
