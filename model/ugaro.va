// =============================================================================
// ugaro.va    Ugaro macro model for AC and noise
// =============================================================================
// Parameters come from python -m ugaro.modelbench at one corner. OpenVAF
// compiles continuous-time models only, which is all that AC and noise
// analyses need.
`include "constants.vams"
`include "disciplines.vams"

module ugaro(pad, pad2, outp, outn, vdd, vss, ibias, dicke, hot, ext, en, trim0, trim1, trim2, trim3);
    inout pad, pad2, outp, outn, vdd, vss, ibias, dicke, hot, ext, en, trim0, trim1, trim2, trim3;
    electrical pad, pad2, outp, outn, vdd, vss, ibias, dicke, hot, ext, en, trim0, trim1, trim2, trim3;
    // internal states: the pad's tank node and inductor current, the
    // reference replica of the antenna-state pad, the three resonators and
    // their all-pass sections
    electrical pt, ip, rep, rept, irp, sa, isa, sr, isr, am, iam;
    electrical pa1, pa2, pr1, pr2, pm1, pm2;

    // pad impedance, antenna (M_ref on) and reference (M_ant on) states
    parameter real r_ant = 10.0   from (0:inf);
    parameter real r_ref = 1.0    from (0:inf);
    parameter real g_ant = 0.02   from (0:inf);
    parameter real c_ant = 1e-12  from (0:inf);
    parameter real l_ant = 10e-9  from (0:inf);
    parameter real g_ref = 0.5    from (0:inf);
    parameter real c_ref = 1e-12  from (0:inf);
    parameter real l_ref = 10e-9  from (0:inf);
    // pad to balun secondary, loaded by the amplifier
    parameter real a_in_ant = 1.0   from (0:inf);
    parameter real f_in_ant = 1.4e9 from (0:inf);
    parameter real q_in_ant = 1.0   from (0:inf);
    parameter real a_in_ref = 1.0   from (0:inf);
    parameter real f_in_ref = 1.4e9 from (0:inf);
    parameter real q_in_ref = 1.0   from (0:inf);
    // amplifier: secondary to the open-circuit output
    parameter real a_amp = 10.0  from (0:inf);
    parameter real f_amp = 1.6e9 from (0:inf);
    parameter real q_amp = 1.0   from (0:inf);
    parameter real r_out = 20.0  from (0:inf);
    // excess phase of each transfer: a sign and two all-pass corners (Hz)
    parameter real s_in_ant  = 1.0  from [-1:1];
    parameter real fa1_in_ant = 1e18 from (0:inf);
    parameter real fa2_in_ant = 1e18 from (0:inf);
    parameter real s_in_ref  = 1.0  from [-1:1];
    parameter real fa1_in_ref = 1e18 from (0:inf);
    parameter real fa2_in_ref = 1e18 from (0:inf);
    parameter real s_amp     = 1.0  from [-1:1];
    parameter real fa1_amp    = 1e18 from (0:inf);
    parameter real fa2_amp    = 1e18 from (0:inf);
    parameter real vocm  = 0.9;
    // supply and bias pins at their operating point, active and standby
    parameter real idd         = 10e-3 from [0:inf);
    parameter real idd_standby = 1e-7  from [0:inf);
    parameter real r_ibias     = 8e3   from (0:inf);
    // noise: antenna state at a 50 ohm source, reference imbalance (dB)
    parameter real rs    = 50.0  from (0:inf);
    parameter real t_ant = 100.0 from [0:inf);
    parameter real imb0  = 0.0;
    parameter real imb1  = 0.0;
    parameter real imb2  = 0.0;
    parameter real imb3  = 0.0;
    // antenna-referred noise step of the hot state (K)
    parameter real dt_hot = 0.0 from [0:inf);
    // ext state: pad2's input resistance, the coupling of its source to the
    // antenna-referred scale at the die temperature t_cext (K) with its
    // relative change per K, and the step of the ext state over the
    // reference state that is not pad2's source (K)
    parameter real r_x    = 50.0   from (0:inf);
    parameter real c_ext  = 0.0    from [0:1];
    parameter real tc_ext = 0.0;
    parameter real t_cext = 300.15 from (0:inf);
    parameter real dt_ext = 0.0;
    // mismatch sensitivities (dB per fF, dB per unit relative change, dB per ohm)
    parameter real s_cap  = 0.0;
    parameter real s_cant = 0.0;
    parameter real s_rref = 0.0;
    parameter real s_ron_ant = 0.0;
    parameter real s_ron_ref = 0.0;
    // mismatch offsets of one die: trim bits and C_base (fF), C_ant (fF),
    // R_ref (relative), the switches' R_on (ohm)
    parameter real dc0 = 0.0;
    parameter real dc1 = 0.0;
    parameter real dc2 = 0.0;
    parameter real dc3 = 0.0;
    parameter real dcbase = 0.0;
    parameter real dcant  = 0.0;
    parameter real drref  = 0.0;
    parameter real dron_ant = 0.0;
    parameter real dron_ref = 0.0;

    real half, active, ant, ref, heat, outside, coupling, g_x, b0, b1, b2, b3, code, x, imb, t_ref;
    real w_ra, w_rr, w_am;
    real ya1, ya2, yr1, yr2, ym1, ym2;
    real ca, la, cr, lr, cam, lam, r_pad, g_pad, c_pad, l_pad;

    analog begin
        // control pins against half the supply
        half   = V(vdd, vss) / 2;
        active = V(en, vss) > half ? 1.0 : 0.0;
        // standby holds the Dicke switch in the antenna state
        ref  = active * (V(dicke, vss) > half ? 1.0 : 0.0);
        ant  = 1.0 - ref;
        heat = ref * (V(hot, vss) > half ? 1.0 : 0.0);
        outside = ref * (V(ext, vss) > half ? 1.0 : 0.0);
        b0 = V(trim0, vss) > half ? 1.0 : 0.0;
        b1 = V(trim1, vss) > half ? 1.0 : 0.0;
        b2 = V(trim2, vss) > half ? 1.0 : 0.0;
        b3 = V(trim3, vss) > half ? 1.0 : 0.0;
        code = b0 + 2*b1 + 4*b2 + 8*b3;

        // imbalance against trim code, x = code - 8
        x   = code - 8;
        imb = imb0 + imb1*x + imb2*x*x + imb3*x*x*x
            + s_cap*(b0*dc0 + b1*dc1 + b2*dc2 + b3*dc3 + dcbase)
            + s_cant*dcant + s_rref*drref + s_ron_ant*dron_ant + s_ron_ref*dron_ref;
        t_ref = ($temperature + t_ant) * pow(10.0, imb/10.0) + heat * dt_hot + outside * dt_ext;

        // pad: r + 1/(g + j(w c - 1/(w l))), V(ip) the inductor current
        r_pad = ant*r_ant + ref*r_ref;
        g_pad = ant*g_ant + ref*g_ref;
        c_pad = ant*c_ant + ref*c_ref;
        l_pad = ant*l_ant + ref*l_ref;
        I(pad, pt) <+ V(pad, pt)/r_pad;
        I(pt, vss) <+ g_pad*V(pt, vss) + ddt(c_pad*V(pt, vss)) + V(ip);
        I(ip) <+ ddt(l_pad*V(ip)) - V(pt, vss);
        I(pad, vss) <+ white_noise(active*ant*4*`P_K*t_ant/rs, "t_ant");

        // reference end as a matched load at
        // T_ref = (T_die + T_ant) 10^(imb/10) + dt_hot (hot state only),
        // seen through the antenna-state pad
        I(rep) <+ V(rep)/rs;
        I(rep, rept) <+ V(rep, rept)/r_ant;
        I(rept) <+ g_ant*V(rept) + ddt(c_ant*V(rept)) + V(irp);
        I(irp) <+ ddt(l_ant*V(irp)) - V(rept);
        I(rep) <+ white_noise(ref*4*`P_K*t_ref/rs, "t_ref");

        // ext state: pad2 loads its source with r_x, and the source's voltage
        // across it drives the reference end so that a kelvin of a 50 ohm
        // source gives coupling kelvin there; pad2 is open otherwise
        coupling = c_ext * (1 + tc_ext * ($temperature - t_cext));
        g_x = sqrt(max(coupling, 0.0) / (rs * 50.0)) * (50.0 + r_x) / r_x;
        I(pad2, vss) <+ outside * V(pad2, vss) / r_x + 1e-12 * V(pad2, vss);
        I(rep) <+ -outside * g_x * V(pad2, vss);

        // transfers a / (1 + j q (f/f0 - f0/f)): unit conductance with
        // C = q/w0 and L = 1/(q w0), driven by a times the input
        w_ra = 2*`M_PI*f_in_ant;
        ca = q_in_ant/w_ra;  la = 1/(q_in_ant*w_ra);
        I(sa) <+ V(sa) + ddt(ca*V(sa)) + V(isa) - a_in_ant*(ant*V(pad, vss) + ref*V(rep));
        I(isa) <+ ddt(la*V(isa)) - V(sa);

        w_rr = 2*`M_PI*f_in_ref;
        cr = q_in_ref/w_rr;  lr = 1/(q_in_ref*w_rr);
        I(sr) <+ V(sr) + ddt(cr*V(sr)) + V(isr) - ref*a_in_ref*V(pad, vss);
        I(isr) <+ ddt(lr*V(isr)) - V(sr);

        // all-pass sections (1 - s/wa)/(1 + s/wa) = 2 lowpass - input
        I(pa1) <+ V(pa1) - V(sa) + ddt(V(pa1)/(2*`M_PI*fa1_in_ant));
        ya1 = 2*V(pa1) - V(sa);
        I(pa2) <+ V(pa2) - ya1 + ddt(V(pa2)/(2*`M_PI*fa2_in_ant));
        ya2 = s_in_ant*(2*V(pa2) - ya1);
        I(pr1) <+ V(pr1) - V(sr) + ddt(V(pr1)/(2*`M_PI*fa1_in_ref));
        yr1 = 2*V(pr1) - V(sr);
        I(pr2) <+ V(pr2) - yr1 + ddt(V(pr2)/(2*`M_PI*fa2_in_ref));
        yr2 = s_in_ref*(2*V(pr2) - yr1);

        w_am = 2*`M_PI*f_amp;
        cam = q_amp/w_am;  lam = 1/(q_amp*w_am);
        I(am) <+ V(am) + ddt(cam*V(am)) + V(iam) - active*a_amp*(ya2 + yr2);
        I(iam) <+ ddt(lam*V(iam)) - V(am);
        I(pm1) <+ V(pm1) - V(am) + ddt(V(pm1)/(2*`M_PI*fa1_amp));
        ym1 = 2*V(pm1) - V(am);
        I(pm2) <+ V(pm2) - ym1 + ddt(V(pm2)/(2*`M_PI*fa2_amp));
        ym2 = s_amp*(2*V(pm2) - ym1);

        // open-circuit output behind r_out/2 on each side
        I(outp, vss) <+ (V(outp, vss) - vocm - ym2/2) / (r_out/2);
        I(outn, vss) <+ (V(outn, vss) - vocm + ym2/2) / (r_out/2);

        // supply current and the bias pin's operating point
        I(vdd, vss)   <+ active*idd + (1.0 - active)*idd_standby;
        I(ibias, vss) <+ V(ibias, vss) / r_ibias;
    end
endmodule
