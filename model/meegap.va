// meegap: Verilog-A model of the bandgap reference
`include "constants.vams"
`include "disciplines.vams"

module meegap(VDD, VSS, RSEL, VREF);
    inout VDD, VSS, RSEL, VREF;
    electrical VDD, VSS, RSEL, VREF;

    // VBE of Q1
    parameter real t0 = 300.15 from (0:inf);
    parameter real vg0 = 1.17;
    parameter real vbe0 = 0.62;
    parameter real eta_x = 3.0;

    // delta VBE of Q1 and Q2, in units of VT
    parameter real dv0 = 2.08;
    parameter real dv1 = 0.0;
    parameter real dv2 = 0.0;

    // string current over M1's current
    parameter real k0 = 1.0 from (0:inf);
    parameter real k1 = 0.0;
    parameter real k2 = 0.0;

    // amplifier offset in the loop, VB - VA
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real vos2 = 0.0;

    // resistor ratios and the 0.6 V tap
    parameter real r21 = 7.47 from (0:inf);
    parameter real rs2 = 0.787 from (0:inf);
    parameter real tap0 = 0.75 from (0:1];

    // output resistance and supply
    parameter real rs = 600e3 from (0:inf);
    parameter real ron = 20e3 from [0:inf);
    parameter real idd = 13e-6 from [0:inf);
    parameter real vdd_on = 0.9;
    parameter real vdd_edge = 0.02 from (0:inf);
    parameter real rsel_edge = 0.02 from (0:inf);

    real t, dt, vt, vbe1, dvbe, k31, vos, vtop, sel, tap, on;

    analog begin
        t = $temperature;
        dt = t - t0;
        vt = `P_K * t / `P_Q;

        vbe1 = vg0 - (vg0 - vbe0) * t / t0 - eta_x * vt * ln(t / t0);
        dvbe = vt * (dv0 + dv1 * dt + dv2 * dt * dt);
        k31 = k0 * (1 + k1 * dt + k2 * dt * dt);
        vos = vos0 + vos1 * dt + vos2 * dt * dt;
        vtop = k31 * rs2 * (vbe1 + r21 * (dvbe + vos));

        // RSEL is a CMOS level of VDD
        sel = 0.5 * (1 + tanh((V(RSEL, VSS) - 0.5 * V(VDD, VSS)) / rsel_edge));
        tap = tap0 + (1 - tap0) * sel;

        // regulation once the supply is up
        on = 0.5 * (1 + tanh((V(VDD, VSS) - vdd_on) / vdd_edge));

        I(VREF, VSS) <+ (V(VREF, VSS) - on * tap * vtop) / (tap * rs + ron);
        I(VDD, VSS) <+ on * idd;
    end
endmodule
