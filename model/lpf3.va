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
// fitted DC gain and two poles, with a soft output limit for intermodulation:
//   (1 + s/w1) p = -A0 e,   (1 + s/w2) u = vlimit tanh(p / vlimit)
// The common mode is ideal: every virtual ground and output sits at vcm. Wire, junction
// and op-amp input capacitance at the virtual grounds is left out.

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

    // unit resistor
    parameter real r_unit = 9.6e3 from (0:inf);
    // Defaults are the fit at tt (make model-records); the model bench passes its own.
    // bank of integrators 1 and 3
    parameter real c13_fixed = 4.601e-12 from (0:inf);
    parameter real c13_unit = 194.2e-15 from [0:inf);
    // bank of integrator 2
    parameter real l2_fixed = 4.354e-12 from (0:inf);
    parameter real l2_unit = 183.7e-15 from [0:inf);
    // coupling bank C2
    parameter real c2_fixed = 0.539e-12 from (0:inf);
    parameter real c2_unit = 22.9e-15 from [0:inf);
    // capacitance across integrator 2's virtual grounds
    parameter real c_cross2 = 1.67e-12 from [0:inf);
    // op-amp fit
    parameter real gain_dc = 1000.0 from (0:inf);
    parameter real pole1_hz = 300.0e3 from (0:inf);
    parameter real pole2_hz = 1.0e9 from (0:inf);
    parameter real v_limit = 10.0 from (0:inf);
    // width of the code inputs' transition around vdd/2
    parameter real v_smooth = 0.02 from (0:inf);

    real half, n, c13, cl2, c2, w1, w2, vin;
    real ve1, ve2, ve3, vu1, vu2, vu3;

    analog begin
        // Code from four smooth bits
        half = V(vdd, vss) / 2.0;
        n = 1.0 / (1.0 + limexp(-(V(code0, vss) - half) / v_smooth))
          + 2.0 / (1.0 + limexp(-(V(code1, vss) - half) / v_smooth))
          + 4.0 / (1.0 + limexp(-(V(code2, vss) - half) / v_smooth))
          + 8.0 / (1.0 + limexp(-(V(code3, vss) - half) / v_smooth));

        // Banks at that code
        c13 = c13_fixed + n * c13_unit;
        cl2 = l2_fixed + n * l2_unit;
        c2 = c2_fixed + n * c2_unit;

        // Differential states
        vin = V(inp, inn);
        ve1 = V(e1);
        ve2 = V(e2);
        ve3 = V(e3);
        vu1 = V(u1);
        vu2 = V(u2);
        vu3 = V(u3);

        // Integrator 1
        I(e1) <+ -((vin - ve1) * 2.0 / r_unit + (vu1 - ve1) / r_unit + (-vu2 - ve1) / r_unit);
        I(e1) <+ -ddt(c13 * (vu1 - ve1) + c2 * (vu3 - ve1));

        // Integrator 2
        I(e2) <+ -((vu1 - ve2) / r_unit + (vu3 - ve2) / r_unit);
        I(e2) <+ -ddt(cl2 * (vu2 - ve2) - 2.0 * c_cross2 * ve2);

        // Integrator 3
        I(e3) <+ -((-vu2 - ve3) / r_unit + (vu3 - ve3) / r_unit);
        I(e3) <+ -ddt(c13 * (vu3 - ve3) + c2 * (vu1 - ve3));

        // Op-amps, first pole
        w1 = `M_TWO_PI * pole1_hz;
        w2 = `M_TWO_PI * pole2_hz;
        I(p1) <+ V(p1) + gain_dc * ve1 + ddt(V(p1)) / w1;
        I(p2) <+ V(p2) + gain_dc * ve2 + ddt(V(p2)) / w1;
        I(p3) <+ V(p3) + gain_dc * ve3 + ddt(V(p3)) / w1;

        // Op-amps, output limit and second pole
        I(u1) <+ vu1 - v_limit * tanh(V(p1) / v_limit) + ddt(vu1) / w2;
        I(u2) <+ vu2 - v_limit * tanh(V(p2) / v_limit) + ddt(vu2) / w2;
        I(u3) <+ vu3 - v_limit * tanh(V(p3) / v_limit) + ddt(vu3) / w2;

        // Input resistors R/2 into the virtual grounds of integrator 1
        I(inp, vcm) <+ (V(inp, vcm) - ve1 / 2.0) * 2.0 / r_unit;
        I(inn, vcm) <+ (V(inn, vcm) + ve1 / 2.0) * 2.0 / r_unit;

        // Outputs about vcm
        V(outp, vcm) <+ vu3 / 2.0;
        V(outn, vcm) <+ -vu3 / 2.0;
    end
endmodule
