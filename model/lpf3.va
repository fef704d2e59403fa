// Leapfrog filter model
//
// The leapfrog section's state equations in differential quantities. For integrator k, e_k
// is the virtual-ground voltage (inverting input less non-inverting input) and u_k the
// op-amp's output, so that each op-amp gives u_k = -A(s) e_k. KCL at each virtual ground,
// with R the unit resistor:
//   integrator 1: (vin - e1)/(R/2) + (u1 - e1)/R + (-u2 - e1)/R + s C13 (u1 - e1) + s C2 (u3 - e1) = 0
//   integrator 2: (u1 - e2)/R + (u3 - e2)/R + s CL2 (u2 - e2) = s 2 Cx e2
//   integrator 3: (-u2 - e3)/R + (u3 - e3)/R + s C13 (u3 - e3) + s C2 (u1 - e3) = 0
// Cx lies across integrator 2's virtual grounds, so it counts twice in differential terms.
// Each bank is C = C0 + n dC, with n read from the four code inputs. Each op-amp is its
// fitted DC gain and two poles, with an error voltage that grows with the cube of its output
// (k3 as the op-amps show it at 1 MHz in the filter):
//   (1 + s/w1) p = -A0 (e + k3 u^3),   (1 + s/w2) u = p
// Distortion is lumped into two blocks, the banks' off bits and each op-amp's error voltage.
// An off bit's capacitors tie its node to the op-amp output, so its keeper PMOS, with source
// and bulk on the virtual ground and gate at vss, carries a current that bends with the
// whole output swing. The node w, less the virtual ground, follows the output through the
// off capacitance Coff, and the keeper takes the EKV form:
//   s Coff (w - (u - e)/2) + N ik(w) = 0,   ik(w) = Is (F(xp + w/vt) - F(xp)),   F(x) = ln^2(1 + e^(x/2))
// on the p side, with -(u - e)/2 on the n side, N the number of off bits and Coff their
// capacitance. Each side of each bank has its own node, and the difference of the two
// sides' ik flows into the virtual ground.
// The common mode is ideal: every virtual ground and output sits at vcm. Wire, junction
// and op-amp input capacitance at the virtual grounds and at the off-bit nodes is left out.

`include "constants.vams"
`include "disciplines.vams"

module lpf3_model(inp, inn, outp, outn, vcm, code0, code1, code2, code3, vdd, vss);
    inout inp, inn, outp, outn;
    input vcm, code0, code1, code2, code3, vdd, vss;
    electrical inp, inn, outp, outn, vcm, code0, code1, code2, code3, vdd, vss;

    // virtual grounds and op-amp outputs
    electrical e1, e2, e3, u1, u2, u3;
    // first pole of each op-amp
    electrical p1, p2, p3;
    // off-bit nodes, p and n side, of each bank by the output it hangs on and the virtual ground it feeds
    electrical w11p, w11n, w31p, w31n, w22p, w22n, w33p, w33n, w13p, w13n;

    // unit resistor
    parameter real r_unit = 9.6e3 from (0:inf);
    // Defaults are the fit at tt (make model-records); the model bench passes its own.
    // bank of integrators 1 and 3
    parameter real c13_fixed = 4.647e-12 from (0:inf);
    parameter real c13_unit = 196.0e-15 from [0:inf);
    // bank of integrator 2
    parameter real l2_fixed = 4.398e-12 from (0:inf);
    parameter real l2_unit = 185.6e-15 from [0:inf);
    // coupling bank C2
    parameter real c2_fixed = 0.544e-12 from (0:inf);
    parameter real c2_unit = 23.1e-15 from [0:inf);
    // capacitance across integrator 2's virtual grounds
    parameter real c_cross2 = 1.67e-12 from [0:inf);
    // op-amp fit
    parameter real gain_dc = 1000.0 from (0:inf);
    parameter real pole1_hz = 300.0e3 from (0:inf);
    parameter real pole2_hz = 1.0e9 from (0:inf);
    // op-amp error voltage per cubic volt of output, at 1 MHz (the fit at tt)
    parameter real error_cubic = -3.06e-4;
    // keeper of an off bit, EKV form (the fit at tt)
    parameter real keeper_current = 2.78e-9 from [0:inf);
    parameter real keeper_pinch = 0.73;
    parameter real keeper_slope = 24.94e-3 from (0:inf);
    // width of the code inputs' transition around vdd/2
    parameter real v_smooth = 0.02 from (0:inf);

    // Keeps an off-bit node defined when no bit is off; far below a keeper's conductance.
    localparam real g_leak = 1e-15;

    real half, b0, b1, b2, b3, n, n_off, c13, cl2, c2, off13, offl2, off2, w1, w2, vin;
    real ve1, ve2, ve3, vu1, vu2, vu3;
    real k11p, k11n, k31p, k31n, k22p, k22n, k33p, k33n, k13p, k13n;

    // Keeper current from the node into the virtual ground
    analog function real keeper;
        input w, current, pinch, slope;
        real w, current, pinch, slope;
        keeper = current * (pow(softplus((pinch + w / slope) / 2.0), 2) - pow(softplus(pinch / 2.0), 2));
    endfunction

    // ln(1 + e^x), taken as x where e^x would overflow
    analog function real softplus;
        input x;
        real x;
        if (x > 40.0)
            softplus = x;
        else
            softplus = ln(1.0 + exp(x));
    endfunction

    analog begin
        // Code from four smooth bits
        half = V(vdd, vss) / 2.0;
        b0 = 1.0 / (1.0 + limexp(-(V(code0, vss) - half) / v_smooth));
        b1 = 1.0 / (1.0 + limexp(-(V(code1, vss) - half) / v_smooth));
        b2 = 1.0 / (1.0 + limexp(-(V(code2, vss) - half) / v_smooth));
        b3 = 1.0 / (1.0 + limexp(-(V(code3, vss) - half) / v_smooth));
        n = b0 + 2.0 * b1 + 4.0 * b2 + 8.0 * b3;
        n_off = 4.0 - (b0 + b1 + b2 + b3);

        // Banks at that code, and the capacitance of their off bits
        c13 = c13_fixed + n * c13_unit;
        cl2 = l2_fixed + n * l2_unit;
        c2 = c2_fixed + n * c2_unit;
        off13 = (15.0 - n) * c13_unit;
        offl2 = (15.0 - n) * l2_unit;
        off2 = (15.0 - n) * c2_unit;

        // Differential states
        vin = V(inp, inn);
        ve1 = V(e1);
        ve2 = V(e2);
        ve3 = V(e3);
        vu1 = V(u1);
        vu2 = V(u2);
        vu3 = V(u3);

        // Keeper currents of the off bits
        k11p = n_off * keeper(V(w11p), keeper_current, keeper_pinch, keeper_slope);
        k11n = n_off * keeper(V(w11n), keeper_current, keeper_pinch, keeper_slope);
        k31p = n_off * keeper(V(w31p), keeper_current, keeper_pinch, keeper_slope);
        k31n = n_off * keeper(V(w31n), keeper_current, keeper_pinch, keeper_slope);
        k22p = n_off * keeper(V(w22p), keeper_current, keeper_pinch, keeper_slope);
        k22n = n_off * keeper(V(w22n), keeper_current, keeper_pinch, keeper_slope);
        k33p = n_off * keeper(V(w33p), keeper_current, keeper_pinch, keeper_slope);
        k33n = n_off * keeper(V(w33n), keeper_current, keeper_pinch, keeper_slope);
        k13p = n_off * keeper(V(w13p), keeper_current, keeper_pinch, keeper_slope);
        k13n = n_off * keeper(V(w13n), keeper_current, keeper_pinch, keeper_slope);

        // Off-bit nodes, each following its output through the off capacitance
        I(w11p) <+ ddt(off13 * (V(w11p) - (vu1 - ve1) / 2.0)) + k11p + g_leak * V(w11p);
        I(w11n) <+ ddt(off13 * (V(w11n) + (vu1 - ve1) / 2.0)) + k11n + g_leak * V(w11n);
        I(w31p) <+ ddt(off2 * (V(w31p) - (vu3 - ve1) / 2.0)) + k31p + g_leak * V(w31p);
        I(w31n) <+ ddt(off2 * (V(w31n) + (vu3 - ve1) / 2.0)) + k31n + g_leak * V(w31n);
        I(w22p) <+ ddt(offl2 * (V(w22p) - (vu2 - ve2) / 2.0)) + k22p + g_leak * V(w22p);
        I(w22n) <+ ddt(offl2 * (V(w22n) + (vu2 - ve2) / 2.0)) + k22n + g_leak * V(w22n);
        I(w33p) <+ ddt(off13 * (V(w33p) - (vu3 - ve3) / 2.0)) + k33p + g_leak * V(w33p);
        I(w33n) <+ ddt(off13 * (V(w33n) + (vu3 - ve3) / 2.0)) + k33n + g_leak * V(w33n);
        I(w13p) <+ ddt(off2 * (V(w13p) - (vu1 - ve3) / 2.0)) + k13p + g_leak * V(w13p);
        I(w13n) <+ ddt(off2 * (V(w13n) + (vu1 - ve3) / 2.0)) + k13n + g_leak * V(w13n);

        // Integrator 1
        I(e1) <+ -((vin - ve1) * 2.0 / r_unit + (vu1 - ve1) / r_unit + (-vu2 - ve1) / r_unit);
        I(e1) <+ -ddt(c13 * (vu1 - ve1) + c2 * (vu3 - ve1));
        I(e1) <+ -((k11p - k11n) + (k31p - k31n));

        // Integrator 2
        I(e2) <+ -((vu1 - ve2) / r_unit + (vu3 - ve2) / r_unit);
        I(e2) <+ -ddt(cl2 * (vu2 - ve2) - 2.0 * c_cross2 * ve2);
        I(e2) <+ -(k22p - k22n);

        // Integrator 3
        I(e3) <+ -((-vu2 - ve3) / r_unit + (vu3 - ve3) / r_unit);
        I(e3) <+ -ddt(c13 * (vu3 - ve3) + c2 * (vu1 - ve3));
        I(e3) <+ -((k33p - k33n) + (k13p - k13n));

        // Op-amps, first pole, with the error voltage's cubic term
        w1 = `M_TWO_PI * pole1_hz;
        w2 = `M_TWO_PI * pole2_hz;
        I(p1) <+ V(p1) + gain_dc * (ve1 + error_cubic * pow(vu1, 3)) + ddt(V(p1)) / w1;
        I(p2) <+ V(p2) + gain_dc * (ve2 + error_cubic * pow(vu2, 3)) + ddt(V(p2)) / w1;
        I(p3) <+ V(p3) + gain_dc * (ve3 + error_cubic * pow(vu3, 3)) + ddt(V(p3)) / w1;

        // Op-amps, second pole
        I(u1) <+ vu1 - V(p1) + ddt(vu1) / w2;
        I(u2) <+ vu2 - V(p2) + ddt(vu2) / w2;
        I(u3) <+ vu3 - V(p3) + ddt(vu3) / w2;

        // Input resistors R/2 into the virtual grounds of integrator 1
        I(inp, vcm) <+ (V(inp, vcm) - ve1 / 2.0) * 2.0 / r_unit;
        I(inn, vcm) <+ (V(inn, vcm) + ve1 / 2.0) * 2.0 / r_unit;

        // Outputs about vcm
        V(outp, vcm) <+ vu3 / 2.0;
        V(outn, vcm) <+ -vu3 / 2.0;
    end
endmodule
