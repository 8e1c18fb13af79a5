// ----------------------------------------------------------------------
// sampler.va    Sampler model for sky130, written by huetap.views.veriloga
// ----------------------------------------------------------------------

// Module sampler_model, filled from the values file that tools/values.py
// writes, with figures from these runs:
//   taskset -c 0,1 signoff run signoff/sampler_sky130.toml on commit 27f701c
//   signoff sim signoff/sampler_sky130.toml pedestal --corner tt --samples 0 on commit 27f701c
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

`include "disciplines.vams"

module sampler_model(IN, HOLD, TRACK, IBIAS, VDD, VSS, SUB);
    inout IN, HOLD, TRACK, IBIAS, VDD, VSS, SUB;
    electrical IN, HOLD, TRACK, IBIAS, VDD, VSS, SUB;

    parameter real hold_capacitance        = 2.663432000e-13;   // CH at tt, F
    parameter real external_load           = 3.000000000e-14;   // HOLD load of the track bench, F
    parameter real feedthrough_capacitance = 2.431333769e-16;   // IN to HOLD, F
    parameter real gain                    = 8.889452220e-01;   // tracked level against IN
    parameter real offset                  = 8.226500000e-01;   // tracked level at IN of 0 V, V
    parameter real track_conductance       = 1.366567373e-03;   // pole at the track bandwidth, S
    parameter real hold_conductance        = 1.000000000e-10;   // DC path while holding, S
    parameter real edge_width              = 3.000000000e-02;   // TRACK transition width, V
    parameter real track_threshold         = 5.000000000e-01;   // conductance edge, share of VDD
    parameter real charge_threshold        = 2.500000000e-01;   // pedestal charge edge, share of VDD
    parameter real level_centre            = 6.854780000e-01;   // held level at IN of 0 V, V
    parameter real charge_0                = 3.656818052e-14;   // pedestal charge, C
    parameter real charge_1                = 3.641190692e-15;   // C/V
    parameter real charge_2                = 6.862668524e-18;   // C/V^2
    parameter real leakage_0               = 8.699029341e-11;   // hold leakage, A
    parameter real leakage_1               = 1.868437723e-11;   // A/V
    parameter real leakage_2               = 5.752339405e-12;   // A/V^2
    parameter real leakage_start           = 1.000000000e-12;   // leakage ramp from time 0, s
    parameter real held_0                  = 6.854780000e-01;   // held level against IN, V
    parameter real held_1                  = 8.769670970e-01;   // V/V
    parameter real held_2                  = -1.953125000e-05;  // 1/V
    parameter real supply_current          = 2.720110000e-04;   // mean VDD current at the test period, A
    parameter real bias_current            = 2.000000000e-05;   // drawn out of IBIAS, A
    parameter real bias_voltage            = 4.647770000e-01;   // IBIAS with bias_current drawn, V
    parameter real bias_resistance         = 5.000000000e+03;   // IBIAS output resistance, ohm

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
