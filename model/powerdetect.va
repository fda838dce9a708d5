// Behavioural model of the powerdetect detector, pin for pin with pd_detector.

`include "constants.vams"
`include "disciplines.vams"

module pd_detector_model(VDD, VSS, INP, INN, VCM, THR, IREF, TEST, TY, FLAG);
    inout VDD, VSS, INP, INN, VCM, THR, IREF, TEST, TY, FLAG;
    electrical VDD, VSS, INP, INN, VCM, THR, IREF, TEST, TY, FLAG;
    electrical xp, xn, y, average, state;

    // MULTIPLIER
    parameter real k = 8 from (0:inf);                // 1/V, OUTB - OUTA over X Y, from the front end's source
    parameter real vc = 0.06 from (0:inf);            // V, ln cosh compression
    parameter real out_offset = 0;                    // V, OUTB - OUTA at zero input
    parameter real tau_input = 5e-6 from (0:inf);     // s, the core's own pole

    // AVERAGER
    parameter real tau_average = 0.45e-3 from (0:inf);

    // COMPARATOR
    parameter real cmp_offset = 0;                    // V, at the average node
    parameter real thr_gain = 1 from (0:inf);         // THR - VCM against AVGB - AVGA
    parameter real gain = 2e4 from (0:inf);           // 1/V
    parameter real feedback = 2 from (1:inf);         // loop gain of the latch, sets the hysteresis
    parameter real tau_compare = 20e-6 from (0:inf);

    // PINS
    parameter real i_supply = 80e-9 from [0:inf);
    parameter real r_iref = 30e6 from (0:inf);        // ohm, IREF to VDD
    parameter real r_flag = 1e6 from (0:inf);         // ohm, FLAG driver

    real supply, select, y_in, d, u, flag;

    analog begin
        supply = V(VDD, VSS);

        // TEST MUX
        select = 0.5 * (1 + tanh((V(TEST, VSS) - 0.5 * supply) / 0.03));
        y_in = (1 - select) * V(INP, VCM) + select * V(TY, VCM);

        // INPUT POLE
        I(xp) <+ V(xp) - V(INP, VCM);
        I(xp) <+ ddt(tau_input * V(xp));
        I(xn) <+ V(xn) - V(INN, VCM);
        I(xn) <+ ddt(tau_input * V(xn));
        I(y) <+ V(y) - y_in;
        I(y) <+ ddt(tau_input * V(y));

        // SQUARER
        // Each half is U ln cosh(V1 - V2), so OUTB - OUTA = k X Y at small inputs.
        d = out_offset + k * vc * vc * (ln(cosh((V(xn) - V(y)) / vc)) - ln(cosh((V(xp) - V(y)) / vc)));

        // AVERAGER
        I(average) <+ V(average) - d;
        I(average) <+ ddt(tau_average * V(average));

        // COMPARATOR
        // A tanh stage latched by its own output through a small pole. With feedback above 1 the
        // stage is bistable, and its two folds sit hysteresis/2 either side of the offset.
        u = V(average) - thr_gain * V(THR, VCM) - cmp_offset;
        I(state) <+ V(state) - tanh(gain * u + feedback * V(state));
        I(state) <+ ddt(tau_compare * V(state));

        // OUTPUT AND SUPPLY
        flag = 0.5 * supply * (1 + V(state));
        I(FLAG, VSS) <+ (V(FLAG, VSS) - flag) / r_flag;
        I(VDD, VSS) <+ i_supply;
        I(VDD, IREF) <+ V(VDD, IREF) / r_iref;
    end
endmodule
