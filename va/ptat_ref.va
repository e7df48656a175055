// ==========================================================================
// ptat_ref.va  behavioural model of the PTAT current reference
// ==========================================================================
//
// I(iout) = a(T) VT ln(ratio) / (R1(T) - rho(T)). R1 is the kit's
// res_high_po sheet and head at the drawn strip size. a and rho carry the
// kit PNP's excess of delta-VBE over VT ln(ratio) (emission coefficient,
// high injection against IKF, emitter and base resistance) as a straight
// line in the loop current, fitted to the hand analysis from -40 C to
// 125 C. a = 1 and rho = 0 give the plain VT ln(ratio) / R1(T).
//
// Not modelled: start-up time (the current follows pwr_on and VDD at once),
// noise, mismatch, supply sensitivity, supply current and the loop's
// dynamics. vbias follows VDD less T0's source-gate voltage at tt through
// RF. The defaults are checked against slicebias.hand.kit and
// slicebias.hand.ptat by tests/test_verilog_a.py.

`include "constants.vams"
`include "disciplines.vams"

module ptat_ref_va(vdd, vss, pwr_on, iout, vbias);
    inout vdd, vss, pwr_on, iout, vbias;
    electrical vdd, vss, pwr_on, iout, vbias;

    // resistor corner: -1 low, 0 nominal, 1 high
    parameter integer rcorner = 0 from [-1:1];

    // R1 strips, um
    parameter real ratio      = 8       from (1:inf);
    parameter real strips     = 8       from (0:inf);
    parameter real width      = 1.41    from (0:inf);
    parameter real length     = 5.49    from (0:inf);

    // res_high_po
    parameter real rsh_nom    = 325.0   from (0:inf);
    parameter real rsh_high   = 370.0   from (0:inf);
    parameter real rsh_low    = 277.0   from (0:inf);
    parameter real head_high  = 1.125   from (0:inf);
    parameter real head_low   = 0.875   from (0:inf);
    parameter real rhead_ps   = 345.8312;
    parameter real head_dw    = 0.1558;
    parameter real body_dl    = 0.247;
    parameter real body_dw    = -0.001;
    parameter real tc1        = 0.514e-3;
    parameter real tc2        = 0.122e-5;
    parameter real tnom_r     = 30.0;

    // PNP excess over VT ln(ratio), dT from 27 C
    parameter real a0         = 1.042578;
    parameter real a1         = 6.581751e-05;
    parameter real a2         = -6.34512e-07;
    parameter real rho0       = 807.3238;
    parameter real rho1       = 4.274853;
    parameter real rho2       = 0.01398657;

    // vbias at tt, and the enables; vsg0 and vsg_tc are the least-squares
    // line through the extracted block's VDD - vbias at tt, -40 C, 35 C and
    // 125 C (1.7248 V, 1.8105 V, 1.9210 V, model bench of commit 6124da5)
    parameter real vsg0       = 1.803;
    parameter real vsg_tc     = 1.19e-3;
    parameter real rbias      = 500e3   from (0:inf);
    parameter real vdd_min    = 2.95;
    parameter real vdd_edge   = 5e-3    from (0:inf);
    parameter real on_edge    = 50e-3   from (0:inf);
    parameter real vknee      = 0.1     from (0:inf);

    real temp_c, dt, dtr, vt, rsh, hfac, weff, strip, r1, a, rho, iref;
    real supply_on, enable_on, on, vsg;

    analog begin
        temp_c = $temperature - `P_CELSIUS0;
        dt = temp_c - 27.0;
        dtr = temp_c - tnom_r;
        vt = `P_K * $temperature / `P_Q;

        // R1 at the corner
        if (rcorner > 0) begin
            rsh = rsh_high;
            hfac = head_high;
        end else if (rcorner < 0) begin
            rsh = rsh_low;
            hfac = head_low;
        end else begin
            rsh = rsh_nom;
            hfac = 1.0;
        end
        weff = width + body_dw;
        strip = rhead_ps * hfac / (weff + head_dw)
              + rsh * (length + body_dl) / weff * (1.0 + tc1 * dtr + tc2 * dtr * dtr);
        r1 = strips * strip;

        a = a0 + a1 * dt + a2 * dt * dt;
        rho = rho0 + rho1 * dt + rho2 * dt * dt;
        iref = a * vt * ln(ratio) / (r1 - rho);

        // enables
        supply_on = 1.0 / (1.0 + limexp(-(V(vdd, vss) - vdd_min) / vdd_edge));
        enable_on = 1.0 / (1.0 + limexp(-(V(pwr_on, vss) - 0.5 * V(vdd, vss)) / on_edge));
        on = supply_on * enable_on;

        I(vdd, iout) <+ on * iref * tanh(V(vdd, iout) / vknee);

        vsg = vsg0 + vsg_tc * dt;
        I(vbias, vdd) <+ (V(vbias, vdd) + on * vsg) / rbias;
    end
endmodule
