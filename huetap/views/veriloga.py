# ----------------------------------------------------------------------
# veriloga.py    Verilog-A model of the sampler from its values
# ----------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re
import sys

from huetap.netlist import SAMPLER_PORTS

MODULE = "sampler_model"

# ----------------------------------------------------------------------
# Bench conditions and fixed model values
# ----------------------------------------------------------------------

# window of the droop bench
DROOP_WINDOW_S   = 200e-9

# IREF of every bench draws this out of IBIAS.
BIAS_CURRENT_A   = 20e-6

# The values file gives no output resistance for IBIAS, so the model
# takes that of a diode-connected mirror device at 20 uA.
BIAS_RESISTANCE  = 5e3

# HOLD's DC path while holding. It pulls towards the level that the
# model holds at the present input, so it barely moves a held level,
# and at 100 MHz it passes over 60 dB less than the feedthrough does.
HOLD_CONDUCTANCE = 1e-10

# The leakage is ramped in over this time from the start of a transient.
LEAKAGE_START_S  = 1e-12

# The track conductance switches at VDD/2 and the pedestal charge is
# placed at VDD/4, both over this width of TRACK. At least ten widths
# apart, the charge lands with the conductance off on a falling edge and
# leaves before it comes on again on a rising edge.
EDGE_WIDTH_V     = 0.03
TRACK_THRESHOLD  = 0.5
CHARGE_THRESHOLD = 0.25

# Allowed range of each figure: low, high, and whether each end is allowed.
RANGES = {
    "hold_ff":              (0.0,     1e5,    False, False),
    "external_load_ff":     (0.0,     1e5,    True,  False),
    "track_bandwidth_mhz":  (0.0,     1e5,    False, False),
    "small_signal_gain_db": (-40.0,   0.0,    False, True),
    "hold_feedthrough_db":  (-200.0,  0.0,    False, False),
    "hold_droop_mv":        (0.0,     100.0,  True,  False),
    "supply_current_ua":    (BIAS_CURRENT_A * 1e6, 1e5, False, False),
    "pedestal_mv":          (-1000.0, 1000.0, False, False),
    "hold_level_v":         (-5.0,    5.0,    False, False),
    "ibias_v":              (-5.0,    5.0,    False, False),
    "inputs_mv":            (-1000.0, 1000.0, True,  True),
}

TYPICAL_FIGURES = ("track_bandwidth_mhz", "small_signal_gain_db", "supply_current_ua", "ibias_v")
TYPICAL_LISTS   = ("hold_feedthrough_db", "hold_droop_mv", "pedestal_mv", "hold_level_v")


class ValuesError(Exception):
    pass


# ----------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------

def _range_text(name):
    low, high, low_in, high_in = RANGES[name]
    return f"{'[' if low_in else '('}{low:g}, {high:g}{']' if high_in else ')'}"


def _number(value, name, where):
    """One figure, a finite number within its RANGES entry."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValuesError(f"{where} is not a number: {value!r}")
    value = float(value)
    low, high, low_in, high_in = RANGES[name]
    inside = (value > low or (low_in and value == low)) and (value < high or (high_in and value == high))
    if not math.isfinite(value) or not inside:
        raise ValuesError(f"{where} is {value:g}, outside {_range_text(name)}")
    return value


def _key(data, key, where):
    if not isinstance(data, dict):
        raise ValuesError(f"{where} is not a table")
    if key not in data:
        raise ValuesError(f"{where} has no '{key}'")
    return data[key]


def _text(value, where):
    if not isinstance(value, str) or not value.strip() or "\n" in value:
        raise ValuesError(f"{where} is not a one-line name: {value!r}")
    return value.strip()


def _list(data, key, count, where):
    items = _key(data, key, where)
    if not isinstance(items, list) or len(items) != count:
        raise ValuesError(f"{where}.{key} must hold {count} figures, one for each input")
    return [_number(item, key, f"{where}.{key}[{index}]") for index, item in enumerate(items)]


def check(data):
    """The parts of a values file that the model takes, each checked."""
    kit = _text(_key(data, "kit", "the values file"), "kit")
    if not re.fullmatch(r"\w+", kit):
        raise ValuesError(f"kit '{kit}' is not a kit name")
    runs = _key(data, "runs", "the values file")
    values = {
        "kit":              kit,
        "signoff_run":      _text(_key(runs, "signoff", "runs"), "runs.signoff"),
        "waveform_run":     _text(_key(runs, "waveform", "runs"), "runs.waveform"),
        "hold_ff":          _number(_key(data, "hold_ff", "the values file"), "hold_ff", "hold_ff"),
        "external_load_ff": _number(_key(data, "external_load_ff", "the values file"),
                                    "external_load_ff", "external_load_ff"),
    }

    inputs = _key(data, "inputs_mv", "the values file")
    if not isinstance(inputs, list) or len(inputs) != 3:
        raise ValuesError("inputs_mv must hold three inputs")
    values["inputs_mv"] = [_number(item, "inputs_mv", f"inputs_mv[{index}]")
                           for index, item in enumerate(inputs)]
    if not values["inputs_mv"][0] < values["inputs_mv"][1] < values["inputs_mv"][2]:
        raise ValuesError(f"inputs_mv {values['inputs_mv']} do not rise strictly")
    if 0.0 not in values["inputs_mv"]:
        raise ValuesError("inputs_mv holds no input at 0 mV, which sets the offset")

    typical = _key(data, "typical", "the values file")
    for name in TYPICAL_FIGURES:
        values[name] = _number(_key(typical, name, "typical"), name, f"typical.{name}")
    for name in TYPICAL_LISTS:
        values[name] = _list(typical, name, 3, "typical")
    return values


def read(path):
    """Checked values from a values file."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise ValuesError(f"{path} is not JSON: {error}") from None
    return check(data)


# ----------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------

def quadratic(points, centre):
    """Coefficients c0, c1, c2 of c0 + c1 u + c2 u^2, u = x - centre, through three points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    first  = (y1 - y0) / (x1 - x0)
    second = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    # Newton form y0 + first (x - x0) + second (x - x0)(x - x1), about centre
    u0, u1 = x0 - centre, x1 - centre
    return (y0 - first * u0 + second * u0 * u1,
            first - second * (u0 + u1),
            second)


def slope(coefficients, u):
    return coefficients[1] + 2.0 * coefficients[2] * u


def parameters(values):
    """Every model parameter, in SI units, from checked values.

    The pedestal charge is a quadratic in the held level through the
    three inputs, so that each held step equals its pedestal exactly.
    The leakage is a quadratic in the held level too, and constant over
    each hold, because in the sign-off run of commit 5969075 the droop
    of SG13G2 differs by a factor of 2.7 between the inputs.
    """
    hold     = values["hold_ff"] * 1e-15
    external = values["external_load_ff"] * 1e-15
    inputs   = [mv * 1e-3 for mv in values["inputs_mv"]]
    middle   = values["inputs_mv"].index(0.0)

    # tracked and held levels
    gain     = 10.0 ** (values["small_signal_gain_db"] / 20.0)
    offset   = values["hold_level_v"][middle]
    tracked  = [gain * level + offset for level in inputs]
    pedestal = [mv * 1e-3 for mv in values["pedestal_mv"]]
    held     = [level + step for level, step in zip(tracked, pedestal)]
    if not held[0] < held[1] < held[2]:
        raise ValuesError(f"held levels {held} do not rise with the input")
    centre   = held[middle]

    # Pedestal against the held level. Its slope adds to CH while holding,
    # because the injected charge follows the held level.
    step_fit = quadratic(list(zip(held, pedestal)), centre)
    share    = [1.0 - slope(step_fit, level - centre) for level in held]
    if min(share) <= 0.0:
        raise ValuesError("the pedestal falls faster than the held level rises")

    # Feedthrough through CFT into CH, CFT and the pedestal slope, solved
    # for CFT at the middle input.
    ratio    = 10.0 ** (values["hold_feedthrough_db"][middle] / 20.0) * share[middle]
    if ratio >= 1.0:
        raise ValuesError("the feedthrough leaves no room for the hold capacitance")
    feedthrough = hold * ratio / (1.0 - ratio)
    holding     = hold + feedthrough

    charge   = quadratic([(level, -holding * step) for level, step in zip(held, pedestal)], centre)
    leakage  = quadratic([(level, holding * part * mv * 1e-3 / DROOP_WINDOW_S)
                          for level, part, mv in zip(held, share, values["hold_droop_mv"])], centre)
    pull     = quadratic(list(zip(inputs, held)), 0.0)

    # pole of the track path at the typical bandwidth
    tracking = hold + external + feedthrough
    conductance = 2.0 * math.pi * values["track_bandwidth_mhz"] * 1e6 * tracking

    return {
        "hold_capacitance":        hold,
        "external_load":           external,
        "feedthrough_capacitance": feedthrough,
        "gain":                    gain,
        "offset":                  offset,
        "track_conductance":       conductance,
        "hold_conductance":        HOLD_CONDUCTANCE,
        "edge_width":              EDGE_WIDTH_V,
        "track_threshold":         TRACK_THRESHOLD,
        "charge_threshold":        CHARGE_THRESHOLD,
        "level_centre":            centre,
        "charge_0":                charge[0],
        "charge_1":                charge[1],
        "charge_2":                charge[2],
        "leakage_0":               leakage[0],
        "leakage_1":               leakage[1],
        "leakage_2":               leakage[2],
        "leakage_start":           LEAKAGE_START_S,
        "held_0":                  pull[0],
        "held_1":                  pull[1],
        "held_2":                  pull[2],
        "supply_current":          values["supply_current_ua"] * 1e-6,
        "bias_current":            BIAS_CURRENT_A,
        "bias_voltage":            values["ibias_v"],
        "bias_resistance":         BIAS_RESISTANCE,
    }


# ----------------------------------------------------------------------
# Verilog-A text
# ----------------------------------------------------------------------

LABELS = {
    "hold_capacitance":        "CH at tt, F",
    "external_load":           "HOLD load of the track bench, F",
    "feedthrough_capacitance": "IN to HOLD, F",
    "gain":                    "tracked level against IN",
    "offset":                  "tracked level at IN of 0 V, V",
    "track_conductance":       "pole at the track bandwidth, S",
    "hold_conductance":        "DC path while holding, S",
    "edge_width":              "TRACK transition width, V",
    "track_threshold":         "conductance edge, share of VDD",
    "charge_threshold":        "pedestal charge edge, share of VDD",
    "level_centre":            "held level at IN of 0 V, V",
    "charge_0":                "pedestal charge, C",
    "charge_1":                "C/V",
    "charge_2":                "C/V^2",
    "leakage_0":               "hold leakage, A",
    "leakage_1":               "A/V",
    "leakage_2":               "A/V^2",
    "leakage_start":           "leakage ramp from time 0, s",
    "held_0":                  "held level against IN, V",
    "held_1":                  "V/V",
    "held_2":                  "1/V",
    "supply_current":          "mean VDD current at the test period, A",
    "bias_current":            "drawn out of IBIAS, A",
    "bias_voltage":            "IBIAS with bias_current drawn, V",
    "bias_resistance":         "IBIAS output resistance, ohm",
}

HEADER = """\
// ----------------------------------------------------------------------
// sampler.va    Sampler model for {kit}, written by huetap.views.veriloga
// ----------------------------------------------------------------------

// Module {module}, filled from the values file that tools/values.py
// writes, with figures from these runs:
//   {signoff_run}
//   {waveform_run}
//
// A behavioural model of the extracted sampler at tt.
// While TRACK is above VDD/2, HOLD follows gain * V(IN) + offset through
// a single pole. At the hold edge a charge gives the pedestal, quadratic
// in the held level through the three inputs, and a leakage, quadratic
// in the held level likewise, gives the droop over 200 ns. CFT gives the
// hold feedthrough at 100 MHz with HOLD unloaded.
//
// Left out: temperature, process corners and mismatch, the follower's
// distortion and the level dependence of gain and bandwidth, noise, the
// direction of the droop (HOLD falls here), and SUB, whose coupling the
// feedthrough lumps in with that of IN.
"""

BODY = """\
`include "disciplines.vams"

module {module}({ports});
    inout {ports};
    electrical {ports};

{parameters}

    real track_state, charge_state, level, target, held, started;

    analog begin
        // switch state
        track_state  = 0.5 * (1 + tanh((V(TRACK, VSS) - track_threshold * V(VDD, VSS)) / edge_width));
        charge_state = 0.5 * (1 + tanh((V(TRACK, VSS) - charge_threshold * V(VDD, VSS)) / edge_width));

        // tracking
        target = gain * V(IN, VSS) + offset;
        I(HOLD, VSS) <+ track_conductance * track_state * (V(HOLD, VSS) - target);

        // Holding. The small conductance keeps a DC path on HOLD in every
        // state, so the hold bench has an operating point.
        held  = held_0 + held_1 * V(IN, VSS) + held_2 * V(IN, VSS) * V(IN, VSS);
        level = V(HOLD, VSS) - level_centre;
        I(HOLD, VSS) <+ hold_conductance * (V(HOLD, VSS) - held);
        I(HOLD, VSS) <+ ddt((1 - charge_state) * (charge_0 + charge_1 * level + charge_2 * level * level));

        // The leakage is ramped in over the first picosecond of a transient,
        // so that no operating point sees it. Against hold_conductance alone
        // it would move HOLD by most of a volt, and ngspice does not mark the
        // operating point before a transient as static for OSDI devices.
        started = min(1.0, $abstime / leakage_start);
        I(HOLD, VSS) <+ started * (leakage_0 + leakage_1 * level + leakage_2 * level * level);

        // capacitors
        I(HOLD, VSS) <+ ddt(hold_capacitance * V(HOLD, VSS));
        I(IN, HOLD)  <+ ddt(feedthrough_capacitance * V(IN, HOLD));

        // supply and bias
        I(VDD, VSS)   <+ supply_current - bias_current;
        I(VDD, IBIAS) <+ bias_current + (bias_voltage - V(IBIAS, VSS)) / bias_resistance;
    end
endmodule
"""


def _parameter_lines(parameters):
    width = max(len(name) for name in parameters)
    lines = []
    for name, value in parameters.items():
        assignment = f"{name:<{width}} = {value:.9e};"
        lines.append(f"    parameter real {assignment:<{width + 20}}  // {LABELS[name]}")
    return "\n".join(lines)


def text(values):
    """Verilog-A source of the model, from checked values."""
    fields = {
        "module":       MODULE,
        "kit":          values["kit"],
        "signoff_run":  values["signoff_run"],
        "waveform_run": values["waveform_run"],
        "ports":        ", ".join(SAMPLER_PORTS),
        "parameters":   _parameter_lines(parameters(values)),
    }
    return HEADER.format(**fields) + "\n" + BODY.format(**fields)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.views.veriloga",
                                     description="Write the sampler's Verilog-A model from its values file")
    parser.add_argument("--values", required=True, help="views/KIT/values.json")
    parser.add_argument("--out", required=True, help="Verilog-A file to write")
    args = parser.parse_args(argv)

    try:
        source = text(read(args.values))
    except ValuesError as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
