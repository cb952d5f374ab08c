// gmc_integrator: a behavioural view of the subthreshold transconductance-C integrator on sky130A.
//
// Two weak-inversion devices between the block's ports, each with the tool's law
// (peak_range/laws.py; architecture, section 1), voltages to the device's body:
//   I = I0 (W/L) exp((kappa Vgb - Vsb)/Ut) (1 - exp(-Vds/Ut))
// MN: drain OUT, gate IN, source VN, body VSUB.  MP: drain OUT, gate IN, source VP, body VNW,
// its voltages taken body minus terminal. So Ib and Vo follow VP, VN, VNW and VSUB, and held at
// OUT = Vo the pair gives Iout = Ib (exp(-kappa_p v/Ut) - exp(kappa_n v/Ut)), v = V(IN) - Vo.
//
// kappa and I0 of each device are the characterisation's weak-inversion fits (data/kappa_i0.csv,
// Vds 0.5 V) at the table's reverse body biases, read linear in Vsb between them, ln I0 likewise
// (peak_range.pair_check.fitted). Beyond the table's ends they are held at its end values, so that
// Newton's iterates stay defined; a forward-biased body is not a legal operating point of the block.
//
// Noise: each device's current carries 2 q I (white), so the pair's is 2 q Isum of the model's own
// currents, and a flicker term kf I^2/f^af scaled from data/flicker.csv as the sizing does
// (peak_range.sizing.flicker_a2_hz_1hz). Capacitance: the MiM and the drains' cdd at OUT, the
// gates' cgg at IN, both to VSUB (data/device_caps.csv); in unity feedback they add as the tool's Ctot.
//
// The parameters of each corner are in views/gmc_integrator_params.csv, written by
// `python3 -m peak_range.vamodel params`. The model has no temperature of its own: ut_v and the fits
// are those of one corner. It leaves weak inversion unmodelled (docs/misses.md: the 1.0 V span).
// Compile with `make osdi` (OpenVAF, generic target CPU).

`include "disciplines.vams"
`include "constants.vams"

module gmc_integrator_va(IN, OUT, VP, VN, VNW, VSUB);
    inout IN, OUT, VP, VN, VNW, VSUB;
    electrical IN, OUT, VP, VN, VNW, VSUB;

    // Thermal voltage of the corner, as the fits used it.
    parameter real ut_v = 0.0258649 from (0:inf);
    // W/L of each device, all fingers together.
    parameter real squares_n = 0.021 from (0:inf);
    parameter real squares_p = 2.0 from (0:inf);
    // Spacing of the table's reverse body biases: 0, 1, 2, 3 and 4 steps.
    parameter real vsb_step_v = 0.25 from (0:inf);
    parameter real kappa_n_0 = 0.774 from (0:1];
    parameter real kappa_n_1 = 0.795 from (0:1];
    parameter real kappa_n_2 = 0.810 from (0:1];
    parameter real kappa_n_3 = 0.821 from (0:1];
    parameter real kappa_n_4 = 0.831 from (0:1];
    parameter real i0_n_0_a = 8.3e-13 from (0:inf);
    parameter real i0_n_1_a = 1.0e-12 from (0:inf);
    parameter real i0_n_2_a = 1.2e-12 from (0:inf);
    parameter real i0_n_3_a = 1.3e-12 from (0:inf);
    parameter real i0_n_4_a = 1.5e-12 from (0:inf);
    parameter real kappa_p_0 = 0.700 from (0:1];
    parameter real kappa_p_1 = 0.726 from (0:1];
    parameter real kappa_p_2 = 0.745 from (0:1];
    parameter real kappa_p_3 = 0.761 from (0:1];
    parameter real kappa_p_4 = 0.773 from (0:1];
    parameter real i0_p_0_a = 2.7e-12 from (0:inf);
    parameter real i0_p_1_a = 4.7e-12 from (0:inf);
    parameter real i0_p_2_a = 6.8e-12 from (0:inf);
    parameter real i0_p_3_a = 9.0e-12 from (0:inf);
    parameter real i0_p_4_a = 1.1e-11 from (0:inf);
    // OUT to VSUB: the MiM and the drains' cdd. IN to VSUB: the gates' cgg.
    parameter real c_out_f = 1.0e-12 from [0:inf);
    parameter real c_in_f = 9.0e-14 from [0:inf);
    // Flicker: S(f) = kf I^2 / f^af, kf in A^2/Hz at 1 Hz per A^2 of drain current.
    parameter real kf_n_per_hz = 0.0 from [0:inf);
    parameter real af_n = 1.0 from (0:inf);
    parameter real kf_p_per_hz = 0.0 from [0:inf);
    parameter real af_p = 1.0 from (0:inf);

    // Linear between five points a step apart from 0; the end values beyond them.
    analog function real pwl5;
        input x, step, y0, y1, y2, y3, y4;
        real x, step, y0, y1, y2, y3, y4;
        real u;
        begin
            u = x / step;
            if (u <= 0.0)
                pwl5 = y0;
            else if (u < 1.0)
                pwl5 = y0 + u * (y1 - y0);
            else if (u < 2.0)
                pwl5 = y1 + (u - 1.0) * (y2 - y1);
            else if (u < 3.0)
                pwl5 = y2 + (u - 2.0) * (y3 - y2);
            else if (u < 4.0)
                pwl5 = y3 + (u - 3.0) * (y4 - y3);
            else
                pwl5 = y4;
        end
    endfunction

    real vsb_n, vgb_n, vdb_n, kappa_n, i0_n, i_n;
    real vsb_p, vgb_p, vdb_p, kappa_p, i0_p, i_p;

    analog begin
        // MN, voltages to VSUB.
        vsb_n = V(VN, VSUB);
        vgb_n = V(IN, VSUB);
        vdb_n = V(OUT, VSUB);
        kappa_n = pwl5(vsb_n, vsb_step_v, kappa_n_0, kappa_n_1, kappa_n_2, kappa_n_3, kappa_n_4);
        i0_n = exp(pwl5(vsb_n, vsb_step_v, ln(i0_n_0_a), ln(i0_n_1_a), ln(i0_n_2_a), ln(i0_n_3_a),
                        ln(i0_n_4_a)));
        // (1 - exp(-Vds/Ut)) written as the forward less the reverse term.
        i_n = i0_n * squares_n * (limexp((kappa_n * vgb_n - vsb_n) / ut_v)
                                  - limexp((kappa_n * vgb_n - vdb_n) / ut_v));

        // MP, voltages from VNW.
        vsb_p = V(VNW, VP);
        vgb_p = V(VNW, IN);
        vdb_p = V(VNW, OUT);
        kappa_p = pwl5(vsb_p, vsb_step_v, kappa_p_0, kappa_p_1, kappa_p_2, kappa_p_3, kappa_p_4);
        i0_p = exp(pwl5(vsb_p, vsb_step_v, ln(i0_p_0_a), ln(i0_p_1_a), ln(i0_p_2_a), ln(i0_p_3_a),
                        ln(i0_p_4_a)));
        i_p = i0_p * squares_p * (limexp((kappa_p * vgb_p - vsb_p) / ut_v)
                                  - limexp((kappa_p * vgb_p - vdb_p) / ut_v));

        I(OUT, VN) <+ i_n;
        I(VP, OUT) <+ i_p;
        I(OUT, VN) <+ white_noise(2.0 * `P_Q * abs(i_n), "shot_n");
        I(VP, OUT) <+ white_noise(2.0 * `P_Q * abs(i_p), "shot_p");
        I(OUT, VN) <+ flicker_noise(kf_n_per_hz * i_n * i_n, af_n, "flicker_n");
        I(VP, OUT) <+ flicker_noise(kf_p_per_hz * i_p * i_p, af_p, "flicker_p");

        I(OUT, VSUB) <+ ddt(c_out_f * V(OUT, VSUB));
        I(IN, VSUB) <+ ddt(c_in_f * V(IN, VSUB));
    end
endmodule
