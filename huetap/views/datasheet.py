# ----------------------------------------------------------------------
# datasheet.py    Sampler datasheet and its plots
# ----------------------------------------------------------------------

import argparse
import json
import pathlib
import re
import sys

from huetap import kits
from huetap.netlist import SAMPLER_PORT_KINDS, SAMPLER_PORTS

KIT_TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
SUPPLIES_V = {"sky130": 1.8, "sg13g2": 1.2}

FUNCTIONS = {
    "IN":    "Probe input, the gate of the follower, -160 to +160 mV about 0 V",
    "HOLD":  "Hold node, the top plate of CH, for at most 30 fF of external load",
    "TRACK": "Track command at VDD levels, high to track and low to hold",
    "IBIAS": "Bias reference, 20 uA drawn out of the pin",
    "VDD":   "Supply",
    "VSS":   "Analog ground of the NMOS sources, the isolated p-well and CH",
    "SUB":   "Substrate tie of the outer P+ guard ring",
}

# MNC2 holds NR low while TRACK is high, so from power-up MBOT never
# grounds BOT and CB first charges in the first hold.
TRACK_AFTER_POWER_UP = (
    "After power-up, TRACK must be low for one hold time before the switch tracks, "
    "because CB charges only while holding. With TRACK high from power-up the switch "
    "can stay open until TRACK first falls."
)

CORNER_NAMES = ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_high", "ff_hot_high")
CELLS = ("follower", "switch", "cap_array", "sampler")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------

def figure_text(value, digits=4):
    """A figure with digits significant figures, without a trailing point."""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def table(header, rows, widths=None):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines)


def heading(number, text):
    title = f"{number}. {text}"
    return f"{title}\n{'-' * len(title)}"


def met(row):
    limit = row["limit"]
    band = re.fullmatch(r"(\S+) to (\S+)", limit)
    if band:
        return float(band[1]) <= row["worst"] <= float(band[2])
    bound = float(limit.split()[1])
    if limit.startswith(">="):
        return row["worst"] >= bound
    if limit.startswith("<="):
        return row["worst"] <= bound
    raise DatasheetError(f"row {row['name']} has limit '{limit}'")


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------

def design_section(kit, values):
    design = values["design"]
    follower, switch = design["follower"], design["switch"]
    title = KIT_TITLES[kit]
    body = "a body on VSS" if design["switch_body"] == "VSS" else "a body that follows CB's bottom plate"
    return "\n".join([
        heading(1, "Design"),
        "",
        f"The sampler probes substrate and return-ground bounce beside a converter on {title}. "
        f"IN is buffered by a PMOS source follower in its own n-well, tied to its source, with "
        f"{follower['fingers']} fingers of {follower['w_um']:g}/{follower['l_um']:g} um biased at "
        f"{design['follower_ua']:g} uA by a mirror of ratio {design['mirror_ratio']} from the "
        f"{design['reference_ua']:g} uA reference. The follower output is sampled onto the hold "
        f"capacitor CH by a bootstrapped NMOS T-switch of {switch['fingers']} fingers of "
        f"{switch['w_um']:g}/{switch['l_um']:g} um per series device, with {body}, in an "
        f"isolated p-well. The bootstrap capacitor CB has {design['bootstrap_units']} MIM units "
        f"({figure_text(design['bootstrap_ff'])} fF at tt), and CH has {design['hold_units']} units "
        f"of {design['hold_unit_um']:g} um ({figure_text(values['hold_ff'])} fF at tt), with its "
        f"top plate on HOLD and its bottom plate on VSS. The supply is {SUPPLIES_V[kit]:g} V.",
        "",
        f"Every figure below is taken from the extracted sampler. The row figures come from the "
        f"run `{values['runs']['signoff']}`, and the held waveform and the typical pedestal from "
        f"`{values['runs']['waveform']}`.",
    ])


def port_rows(kit):
    clocked = "MNC2" in kits.load(kit).driver
    rows = []
    for port in SAMPLER_PORTS:
        direction, use = SAMPLER_PORT_KINDS[port]
        function = FUNCTIONS[port]
        if port == "TRACK" and clocked:
            function = f"{function}. {TRACK_AFTER_POWER_UP}"
        rows.append([port, direction if use == "signal" else "supply", function])
    return rows


def ports_section(kit):
    return "\n".join([
        heading(2, "Ports"),
        "",
        "The sampler has the ports in the table below, each labelled on metal in the top cell.",
        "",
        table(["Port", "Direction", "Function"], port_rows(kit), [12, 12, 76]),
    ])


def row_cells(row):
    where = row["where"]
    return [row["name"], f"{row['limit']} {row['unit']}".strip(), figure_text(row["worst"]),
            where, "met" if met(row) else "missed", row["about"]]


def rows_section(values):
    specification = [row for row in values["rows"] if row["owner"] == "specification" and not row["stretch"]]
    project = [row for row in values["rows"] if row["owner"] == "project"]
    stretch = [row for row in values["rows"] if row["stretch"]]
    header = ["Row", "Limit", "Worst", "Where", "Verdict", "Condition"]
    widths = [18, 10, 10, 20, 8, 34]
    corners = ", ".join(values["corners"])
    parts = [
        heading(3, "Specification rows"),
        "",
        f"Each row must hold at every locked corner ({corners}). The tables give the worst figure "
        f"of each row and the corner, and for a mismatch row the sample, where it falls.",
        "",
        "The table below gives the rows of the specification.",
        "",
        table(header, [row_cells(row) for row in specification], widths),
    ]
    if project:
        parts += ["", "The project holds the rows in the table below, which share the "
                  "specification's rows between the follower and the switch.", "",
                  table(header, [row_cells(row) for row in project], widths)]
    if stretch:
        parts += ["", "The stretch rows in the table below are printed and gate nothing. A missed "
                  "stretch row is listed with the hold capacitance that it would need.", "",
                  table(header, [row_cells(row) for row in stretch], widths)]
    return "\n".join(parts)


def typical_section(kit, values):
    typical = values["typical"]
    inputs = values["inputs_mv"]
    per_input = ", ".join(f"{value:g}" for value in inputs)
    rows = [
        ["Track bandwidth", figure_text(typical["track_bandwidth_mhz"]), "MHz", "HOLD loaded with 30 fF"],
        ["Small-signal gain", figure_text(typical["small_signal_gain_db"]), "dB", "steps of 10 mV about 0 V"],
        ["Hold feedthrough", " / ".join(figure_text(v) for v in typical["hold_feedthrough_db"]),
         "dB", f"100 MHz, IN at {per_input} mV"],
        ["Hold droop", " / ".join(figure_text(v, 3) for v in typical["hold_droop_mv"]), "mV",
         f"200 ns at 125 C, IN at {per_input} mV"],
        ["Pedestal", " / ".join(figure_text(v) for v in typical["pedestal_mv"]), "mV",
         f"IN at {per_input} mV"],
        ["Tracked level", " / ".join(figure_text(v) for v in typical["hold_level_v"]), "V",
         f"HOLD while tracking, IN at {per_input} mV"],
        ["Supply current", figure_text(typical["supply_current_ua"]), "uA",
         "mean at the 25 ns test period with a 10 ns hold, reference included"],
    ]
    response = values["track_response"]
    return "\n".join([
        heading(4, "Typical performance"),
        "",
        "The table below gives the figures of the extracted sampler at tt.",
        "",
        table(["Figure", "Value", "Unit", "Condition"], rows, [22, 26, 8, 44]),
        "",
        f"The track response below is the gain of each tone of the track bench's multitone against "
        f"the 10 MHz tone, with HOLD loaded by 30 fF. It falls through -3 dB at "
        f"{figure_text(response['bandwidth_mhz'])} MHz.",
        "",
        f".. figure:: figures/sampler_{kit}_track.svg",
        "",
        "   Track response at tt",
        "",
        "The held waveform below is the pedestal bench at tt. IN steps from -160 mV to 0 V and to "
        "+160 mV 5 ns into each hold, and each hold edge drops HOLD by the pedestal.",
        "",
        f".. figure:: figures/sampler_{kit}_held.svg",
        "",
        "   Held waveform at tt",
    ])


def rerun_text(crossings):
    rerun = crossings.get("rerun")
    if not rerun:
        return ""
    plural = " and " in rerun["benches"] or "," in rerun["benches"]
    return (f" The {rerun['benches']} bench{'es were' if plural else ' was'} run again by "
            f"`{rerun['command']}` on commit {rerun['commit']}, and {'their' if plural else 'its'} "
            f"figures are those of that run.")


def crossings_section(kit, values):
    crossings = values["crossings"]
    rows = [[row["name"], row["limit"], figure_text(row["worst"]), row["crossing"]]
            for row in crossings["rows"]]
    return "\n".join([
        heading(5, "Crossings"),
        "",
        f"Each row bench was run once outside CI at the crossings of process, temperature, supply "
        f"and passives, by `{crossings['command']}` on commit {crossings['commit']}.{rerun_text(crossings)} "
        f"The document \"Sampler crossings, "
        f"{KIT_TITLES[kit]}\" gives every figure. The table below gives each row's worst figure "
        f"over the crossings.",
        "",
        table(["Row", "Limit", "Worst", "Crossing"], rows, [24, 14, 14, 48]),
    ])


def characterised_section(characterised):
    runs = characterised["runs"]
    pedestal = characterised["pedestal"]
    mismatch = pedestal["mismatch_at_tt"]
    supply = pedestal["supply_at_tt"]
    noise = characterised["noise"]
    distortion = characterised["distortion_db"]
    noise_rows = [[corner, figure_text(noise[corner]["tracked_noise_uv"]),
                   figure_text(noise[corner]["follower_noise_uv"]),
                   figure_text(noise[corner]["switch_noise_uv"]),
                   figure_text(noise[corner]["ktc_noise_uv"])] for corner in CORNER_NAMES]
    distortion_rows = [[corner, figure_text(distortion["design"][corner], 3),
                        figure_text(distortion["bootstrap_cap_quarter"][corner], 3)]
                       for corner in CORNER_NAMES]
    return "\n".join([
        heading(6, "Characterised figures"),
        "",
        f"The pedestal at IN of 0 V has a mean of {figure_text(mismatch['mean_mv'])} mV and a "
        f"sigma of {figure_text(mismatch['sigma_mv'], 3)} mV over {mismatch['samples']} mismatch "
        f"samples at tt, from the run `{runs['signoff']}`. It moves by "
        f"{figure_text(supply['per_100mv_vdd_mv'], 3)} mV for each 100 mV of VDD, from "
        f"`{supply['command']}` ({runs['supply']}).",
        "",
        f"The table below gives the noise split at each corner, from the same run. The tracked "
        f"noise is the .noise figure of HOLD while tracking, split into the follower's and the "
        f"switch's shares, and the held noise is the spread of held values in the clocked "
        f"transient.",
        "",
        table(["Corner", "Tracked (uV)", "Follower (uV)", "Switch (uV)", "Held (uV)"], noise_rows,
              [24, 19, 19, 19, 19]),
        "",
        f"The table below gives the track-mode distortion of the 160 mV, 100 MHz segment of the "
        f"linearity bench (everything but the fundamental, in dB of the fundamental), for the "
        f"design and with the bootstrap capacitor cut to a quarter ({runs['fault']}).",
        "",
        table(["Corner", "Design (dB)", "CB at a quarter (dB)"], distortion_rows, [30, 35, 35]),
    ])


def area_section(values):
    figures = values["figures"]
    rows = []
    for cell in CELLS:
        name = f"{cell}.area_um2"
        if name not in figures:
            raise DatasheetError(f"the values file holds no {name}")
        rows.append([cell, figure_text(figures[name]["value"], 5)])
    return "\n".join([
        heading(7, "Area"),
        "",
        "The table below gives the area of each cell's layout, as the sign-off LVS reads it.",
        "",
        table(["Cell", "Area (um2)"], rows, [50, 50]),
    ])


def document(kit, values, characterised):
    if kit not in KIT_TITLES:
        raise DatasheetError(f"unknown kit '{kit}'")
    if values.get("kit") != kit or characterised.get("kit") != kit:
        raise DatasheetError(f"the values and characterised files are not both of kit {kit}")
    title = f"Probe sampler, {KIT_TITLES[kit]}"
    banner = "-" * 70
    header = "\n".join([
        f".. {banner}",
        f".. sampler_{kit}.rst    Written by huetap.views.datasheet, not by hand",
        f".. {banner}",
        "",
        title,
        "=" * len(title),
    ])
    sections = [
        design_section(kit, values),
        ports_section(kit),
        rows_section(values),
        typical_section(kit, values),
        crossings_section(kit, values),
        characterised_section(characterised),
        area_section(values),
    ]
    return "\n\n".join([header] + sections) + "\n"


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

# The salt and the absent date keep every SVG byte for byte repeatable.
PLOT_STYLE = {
    "svg.hashsalt":  "huetap",
    "svg.fonttype":  "none",
    "font.size":     9,
    "axes.grid":     True,
    "grid.alpha":    0.3,
}


def plots(kit, values, folder):
    """The track response and the held waveform as SVG, byte for byte repeatable."""
    import matplotlib
    matplotlib.use("svg")
    from matplotlib import pyplot

    matplotlib.rcParams.update(PLOT_STYLE)
    metadata = {"Date": None, "Creator": f"huetap.views.datasheet from views/{kit}/values.json"}
    folder.mkdir(parents=True, exist_ok=True)

    response = values["track_response"]
    figure, axis = pyplot.subplots(figsize=(6.0, 3.2))
    axis.semilogx(response["frequency_mhz"], response["relative_db"], "o-", markersize=3)
    axis.axhline(-3.0, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("HOLD / IN (dB, against 10 MHz)")
    axis.set_title(f"Track response, {KIT_TITLES[kit]}, tt")
    figure.tight_layout()
    figure.savefig(folder / f"sampler_{kit}_track.svg", metadata=metadata)
    pyplot.close(figure)

    held = values["held_waveform"]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 4.2), sharex=True,
                                             gridspec_kw={"height_ratios": [1, 3]})
    upper.plot(held["time_ns"], held["track_v"], color="tab:grey")
    upper.set_ylabel("TRACK (V)")
    upper.set_title(f"Held waveform, {KIT_TITLES[kit]}, tt")
    lower.plot(held["time_ns"], held["hold_v"], label="HOLD")
    lower.plot(held["time_ns"], held["in_v"], label="IN")
    lower.set_xlabel("Time (ns)")
    lower.set_ylabel("Voltage (V)")
    lower.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(folder / f"sampler_{kit}_held.svg", metadata=metadata)
    pyplot.close(figure)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def read_json(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} does not exist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{what} {path} is not JSON: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.views.datasheet",
                                     description="Sampler datasheet from a committed values file")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--characterised", required=True)
    parser.add_argument("--out", required=True, help="the datasheet; plots go to figures/ beside it")
    args = parser.parse_args(argv)

    try:
        values = read_json(args.values, "values file")
        characterised = read_json(args.characterised, "characterised file")
        text = document(args.kit, values, characterised)
        out = pathlib.Path(args.out)
        plots(args.kit, values, out.parent / "figures")
    except (DatasheetError, KeyError, TypeError, ValueError) as error:
        print(f"datasheet: FAIL: {error!r}" if isinstance(error, KeyError) else f"datasheet: FAIL: {error}",
              file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
