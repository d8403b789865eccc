// ----------------------------------------------------------------------------
// lna.va  behavioural model of the low-noise amplifier
// ----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module lamband_lna(rfin, rfout, vdd, vss, iref, en, gsel, gmid);
    inout rfin, rfout, vdd, vss, iref, en, gsel, gmid;
    electrical rfin, rfout, vdd, vss, iref, en, gsel, gmid;
    electrical base, coll, tap, wake, lf, lfc, fbc, fbm;
    branch (rfin, base) input_branch;
    branch (coll, vss)  tank_coil;

    // ========================================================================
    // Parameters of each gain mode, from the fit at one corner
    // ========================================================================
    // input: shunt G and C at RFIN, series R, L and C of the input device
    parameter real hg_g_in   = 1.5e-3    from [0:inf);
    parameter real hg_c_in   = 100e-15   from [0:inf);
    parameter real hg_r_in   = 100       from (0:inf);
    parameter real hg_l_in   = 0.2e-9    from (0:inf);
    parameter real hg_c_pi   = 0.2e-12   from (0:inf);
    // transconductance from the voltage on c_pi, the output device's current,
    // the scale of the output current's exponential and the tank voltage at
    // which the output device saturates
    parameter real hg_gm     = 0.2       from [0:inf);
    parameter real hg_i_out  = 6e-3      from (0:inf);
    parameter real hg_v_rf   = 0.1       from (0:inf);
    parameter real hg_v_sw   = 1e3       from (0:inf);
    // output tank and capacitive tap
    parameter real hg_g_t    = 3e-3      from [0:inf);
    parameter real hg_c_t    = 250e-15   from (0:inf);
    parameter real hg_l_t    = 0.7e-9    from (0:inf);
    parameter real hg_c_1    = 0.7e-12   from (0:inf);
    parameter real hg_c_2    = 0.1e-12   from (0:inf);
    parameter real hg_r_ser  = 10        from (0:inf);
    parameter real hg_r_sh   = 800       from (0:inf);
    // branch of series r_f and c_f from the tank voltage into RFIN
    parameter real hg_r_f    = 1e3       from (0:inf);
    parameter real hg_c_f    = 0         from [0:inf);
    // noise: series voltage at the input, current on c_pi, current at the tank
    parameter real hg_sv_in  = 0         from [0:inf);
    parameter real hg_si_pi  = 0         from [0:inf);
    parameter real hg_si_t   = 0         from [0:inf);

    parameter real lg_g_in   = 1.5e-3    from [0:inf);
    parameter real lg_c_in   = 100e-15   from [0:inf);
    parameter real lg_r_in   = 100       from (0:inf);
    parameter real lg_l_in   = 0.2e-9    from (0:inf);
    parameter real lg_c_pi   = 0.2e-12   from (0:inf);
    parameter real lg_gm     = 0.03      from [0:inf);
    parameter real lg_i_out  = 1e-3      from (0:inf);
    parameter real lg_v_rf   = 0.1       from (0:inf);
    parameter real lg_v_sw   = 1e3       from (0:inf);
    parameter real lg_g_t    = 3e-3      from [0:inf);
    parameter real lg_c_t    = 250e-15   from (0:inf);
    parameter real lg_l_t    = 0.7e-9    from (0:inf);
    parameter real lg_c_1    = 0.7e-12   from (0:inf);
    parameter real lg_c_2    = 0.1e-12   from (0:inf);
    parameter real lg_r_ser  = 10        from (0:inf);
    parameter real lg_r_sh   = 800       from (0:inf);
    parameter real lg_r_f    = 1e3       from (0:inf);
    parameter real lg_c_f    = 0         from [0:inf);
    parameter real lg_sv_in  = 0         from [0:inf);
    parameter real lg_si_pi  = 0         from [0:inf);
    parameter real lg_si_t   = 0         from [0:inf);

    // Mid gain. The mid group takes its share of Q1's current, so gm and
    // i_out fall together, and the feedback from the tank, whose loop gain
    // falls with them, moves the input, so the mode has a set of its own.
    parameter real mg_g_in   = 1.5e-3    from [0:inf);
    parameter real mg_c_in   = 100e-15   from [0:inf);
    parameter real mg_r_in   = 100       from (0:inf);
    parameter real mg_l_in   = 0.2e-9    from (0:inf);
    parameter real mg_c_pi   = 0.2e-12   from (0:inf);
    parameter real mg_gm     = 0.1       from [0:inf);
    parameter real mg_i_out  = 3e-3      from (0:inf);
    parameter real mg_v_rf   = 0.1       from (0:inf);
    parameter real mg_v_sw   = 1e3       from (0:inf);
    parameter real mg_g_t    = 3e-3      from [0:inf);
    parameter real mg_c_t    = 250e-15   from (0:inf);
    parameter real mg_l_t    = 0.7e-9    from (0:inf);
    parameter real mg_c_1    = 0.7e-12   from (0:inf);
    parameter real mg_c_2    = 0.1e-12   from (0:inf);
    parameter real mg_r_ser  = 10        from (0:inf);
    parameter real mg_r_sh   = 800       from (0:inf);
    parameter real mg_r_f    = 1e3       from (0:inf);
    parameter real mg_c_f    = 0         from [0:inf);
    parameter real mg_sv_in  = 0         from [0:inf);
    parameter real mg_si_pi  = 0         from [0:inf);
    parameter real mg_si_t   = 0         from [0:inf);

    // ========================================================================
    // Input device at low frequency, shared by every mode
    // ========================================================================
    // base current and thermal voltage of Q1
    parameter real i_b       = 8e-6      from [0:inf);
    parameter real v_t       = 0.028     from (0:inf);
    // base node as the junction sees it: r_lf beside r_s in series with c_lf
    parameter real r_lf      = 4e3       from (0:inf);
    parameter real r_s       = 40        from (0:inf);
    parameter real c_lf      = 1.8e-12   from (0:inf);

    // ========================================================================
    // Enable, supply and reference pin
    // ========================================================================
    // wake time constant of high and low gain, and of mid gain
    parameter real tau_wake    = 80e-9   from (0:inf);
    parameter real mg_tau_wake = 80e-9   from (0:inf);
    parameter real i_dd      = 6e-3      from [0:inf);
    parameter real g_ref     = 2e-4      from [0:inf);
    // logic threshold width of EN, GSEL and GMID, and the least supply that wakes
    parameter real v_edge    = 0.05      from (0:inf);
    parameter real v_on      = 1.0       from (0:inf);

    real high, middle, w_hg, w_mg, w_lg, awake, target, tau;
    real x, v_j, rise_j, rise, swing, knee;
    real g_in, c_in, r_in, l_in, c_pi, gm, i_out, v_rf, v_sw;
    real g_t, c_t, l_t, c_1, c_2, r_ser, r_sh, r_f, c_f;
    real sv_in, si_pi, si_t;

    analog begin
        // mode pins and enable, each smooth between 0 and 1
        high   = 0.5 * (1 + tanh((V(gsel, vss) - 0.5 * V(vdd, vss)) / v_edge));
        middle = 0.5 * (1 + tanh((V(gmid, vss) - 0.5 * V(vdd, vss)) / v_edge));
        target = 0.5 * (1 + tanh((V(en, vss)   - 0.5 * V(vdd, vss)) / v_edge))
               * 0.5 * (1 + tanh((V(vdd, vss)  - v_on) / v_edge));

        // Weight of each mode, as the mode table gives it. GMID counts only
        // while GSEL is high, so with GMID low the two-mode model is left.
        w_hg  = high * (1 - middle);
        w_mg  = high * middle;
        w_lg  = 1 - high;

        g_in  = w_hg * hg_g_in  + w_mg * mg_g_in  + w_lg * lg_g_in;
        c_in  = w_hg * hg_c_in  + w_mg * mg_c_in  + w_lg * lg_c_in;
        r_in  = w_hg * hg_r_in  + w_mg * mg_r_in  + w_lg * lg_r_in;
        l_in  = w_hg * hg_l_in  + w_mg * mg_l_in  + w_lg * lg_l_in;
        c_pi  = w_hg * hg_c_pi  + w_mg * mg_c_pi  + w_lg * lg_c_pi;
        gm    = w_hg * hg_gm    + w_mg * mg_gm    + w_lg * lg_gm;
        i_out = w_hg * hg_i_out + w_mg * mg_i_out + w_lg * lg_i_out;
        v_rf  = w_hg * hg_v_rf  + w_mg * mg_v_rf  + w_lg * lg_v_rf;
        v_sw  = w_hg * hg_v_sw  + w_mg * mg_v_sw  + w_lg * lg_v_sw;
        g_t   = w_hg * hg_g_t   + w_mg * mg_g_t   + w_lg * lg_g_t;
        c_t   = w_hg * hg_c_t   + w_mg * mg_c_t   + w_lg * lg_c_t;
        l_t   = w_hg * hg_l_t   + w_mg * mg_l_t   + w_lg * lg_l_t;
        c_1   = w_hg * hg_c_1   + w_mg * mg_c_1   + w_lg * lg_c_1;
        c_2   = w_hg * hg_c_2   + w_mg * mg_c_2   + w_lg * lg_c_2;
        r_ser = w_hg * hg_r_ser + w_mg * mg_r_ser + w_lg * lg_r_ser;
        r_sh  = w_hg * hg_r_sh  + w_mg * mg_r_sh  + w_lg * lg_r_sh;
        r_f   = w_hg * hg_r_f   + w_mg * mg_r_f   + w_lg * lg_r_f;
        c_f   = w_hg * hg_c_f   + w_mg * mg_c_f   + w_lg * lg_c_f;
        sv_in = w_hg * hg_sv_in + w_mg * mg_sv_in + w_lg * lg_sv_in;
        si_pi = w_hg * hg_si_pi + w_mg * mg_si_pi + w_lg * lg_si_pi;
        si_t  = w_hg * hg_si_t  + w_mg * mg_si_t  + w_lg * lg_si_t;
        tau   = (1 - w_mg) * tau_wake + w_mg * mg_tau_wake;

        // wake state: tau * d(awake)/dt = target - awake
        awake = V(wake, vss);
        I(wake, vss) <+ 1e-3 * (awake - target) + 1e-3 * tau * ddt(awake);

        // input
        I(rfin, vss)     <+ g_in * V(rfin, vss) + c_in * ddt(V(rfin, vss));
        V(input_branch)  <+ r_in * I(input_branch) + l_in * ddt(I(input_branch));
        V(input_branch)  <+ white_noise(sv_in, "input_voltage");
        I(base, vss)     <+ c_pi * ddt(V(base, vss));
        I(base, vss)     <+ white_noise(si_pi, "input_current");

        // Q1's junction. In volts on c_pi its scale is v_j, and the base
        // node's low-frequency voltage counts v_j / v_t times.
        v_j    = i_out / gm;
        x      = V(base, vss) + V(lf, vss);
        rise_j = limexp(x / v_j) - 1;

        // base node, driven by the nonlinear part of the base current
        I(lf, vss)       <+ awake * (v_j / v_t) * i_b * (rise_j - x / v_j);
        I(lf, vss)       <+ V(lf, vss) / r_lf;
        I(lf, lfc)       <+ V(lf, lfc) / r_s;
        I(lfc, vss)      <+ c_lf * ddt(V(lfc, vss));

        // Output current. The emitter's degeneration at RF widens its
        // exponential to v_rf, and it falls once the tank swings below -v_sw,
        // over a knee of a tenth of that swing.
        rise  = limexp(x / v_rf) - 1;
        knee  = 0.1 * v_sw;
        swing = (1 + tanh((V(coll, vss) + v_sw) / knee)) / (1 + tanh(v_sw / knee));
        I(coll, vss)     <+ awake * gm * v_rf * rise * swing;

        // output tank, tap and port resistors
        I(coll, vss)     <+ g_t * V(coll, vss) + c_t * ddt(V(coll, vss));
        I(coll, vss)     <+ white_noise(si_t, "output_current");
        V(tank_coil)     <+ l_t * ddt(I(tank_coil));
        I(coll, tap)     <+ c_1 * ddt(V(coll, tap));
        I(tap, vss)      <+ c_2 * ddt(V(tap, vss));
        I(tap, rfout)    <+ V(tap, rfout) / r_ser;
        I(rfout, vss)    <+ V(rfout, vss) / r_sh;

        // Reverse transmission and feedback: r_f and c_f in series from a
        // copy of the tank voltage into RFIN, so RFIN sees the branch and
        // the tank's answer, and the tank, whose loss the fit of its own
        // admittance already holds, is not loaded twice.
        V(fbc, vss)      <+ V(coll, vss);
        I(fbc, fbm)      <+ V(fbc, fbm) / r_f;
        I(fbm, rfin)     <+ c_f * ddt(V(fbm, rfin));

        // supply and reference current while awake
        I(vdd, vss)      <+ awake * i_dd;
        I(iref, vss)     <+ awake * g_ref * V(iref, vss);
    end
endmodule
