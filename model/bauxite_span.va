// BAUXITE-SPAN behavioural model, fitted at one corner by model/fit.py

`include "disciplines.vams"
`include "constants.vams"

module bauxite_span(VDD, VSS, INP, INN, OUT, IREF, TAIL_FAST, COMP_FAST, SWAP);
    inout VDD, VSS, INP, INN, OUT, IREF, TAIL_FAST, COMP_FAST, SWAP;
    electrical VDD, VSS, INP, INN, OUT, IREF, TAIL_FAST, COMP_FAST, SWAP;

    // each pair's current (scaled by rscale), the same after its path through the summing
    // stage, the pole pair's derivative on each path, and the output's deviation from mid-supply
    electrical jn, mn, yn, zn, jp, mp, yp, zp, x;

    // reference input
    parameter real iref_nominal = 1e-6 from (0:inf);
    parameter real rref = 500e3 from (0:inf);

    // tail current and hand-over, per tail state
    parameter real itail_low = 3.7e-6 from (0:inf);
    parameter real itail_fast = 36e-6 from (0:inf);
    parameter real vswitch_low = 0.6;
    parameter real vswitch_fast = 0.6;
    parameter real vspread_low = 0.03 from (0:inf);
    parameter real vspread_fast = 0.03 from (0:inf);

    // pair slopes n UT, and the Gm bump where both pairs conduct
    parameter real vslope_p_low = 0.032 from (0:inf);
    parameter real vslope_n_low = 0.032 from (0:inf);
    parameter real vslope_p_fast = 0.035 from (0:inf);
    parameter real vslope_n_fast = 0.035 from (0:inf);
    parameter real bump_low = 0.0 from (-1:inf);
    parameter real bump_fast = 0.0 from (-1:inf);

    // input offset at the pMOS and nMOS ends, the part that keeps its sign in both phases
    parameter real vos_p_low = 0.0;
    parameter real vos_n_low = 0.0;
    parameter real vos_p_fast = 0.0;
    parameter real vos_n_fast = 0.0;

    // the part that changes sign with SWAP, as it reads in phase 0
    parameter real vos_swap_p_low = 0.0;
    parameter real vos_swap_n_low = 0.0;
    parameter real vos_swap_p_fast = 0.0;
    parameter real vos_swap_n_fast = 0.0;

    // one part's own mismatch offset in phase 0, not fitted
    // The pairs, the top mirror and the fold sinks are all swapped, so all of it changes sign.
    parameter real vos_part_p = 0.0;
    parameter real vos_part_n = 0.0;

    // Miller capacitance, per COMP_FAST state
    parameter real cc_low = 4.5e-12 from (0:inf);
    parameter real cc_fast = 4.0e-12 from (0:inf);

    // first-stage output resistance and output-stage gain, per tail state
    parameter real r1_low = 1e8 from (0:inf);
    parameter real r1_fast = 1e7 from (0:inf);
    parameter real a2_low = 100 from (0:inf);
    parameter real a2_fast = 100 from (0:inf);

    // each pair's path to the Miller node: its share of the current that reaches it, a
    // pole-zero doublet (mirror and cascode sources) and the pole pair, per tail state
    parameter real k_n_low = 1 from (0:inf);
    parameter real k_n_fast = 1 from (0:inf);
    parameter real k_p_low = 1 from (0:inf);
    parameter real k_p_fast = 1 from (0:inf);
    parameter real fd_n_low = 30e6 from (0:inf);
    parameter real fd_n_fast = 100e6 from (0:inf);
    parameter real fz_n_low = 60e6 from (0:inf);
    parameter real fz_n_fast = 200e6 from (0:inf);
    parameter real fd_p_low = 30e6 from (0:inf);
    parameter real fd_p_fast = 100e6 from (0:inf);
    parameter real fz_p_low = 60e6 from (0:inf);
    parameter real fz_p_fast = 200e6 from (0:inf);
    parameter real f0_n_low = 10e6 from (0:inf);
    parameter real f0_n_fast = 60e6 from (0:inf);
    parameter real f0_p_low = 10e6 from (0:inf);
    parameter real f0_p_fast = 60e6 from (0:inf);
    parameter real q_n_low = 0.7 from (0:inf);
    parameter real q_n_fast = 0.7 from (0:inf);
    parameter real q_p_low = 0.7 from (0:inf);
    parameter real q_p_fast = 0.7 from (0:inf);

    // output swing from each rail with the load, per tail state
    parameter real swing_low_low = 0.02 from [0:inf);
    parameter real swing_high_low = 0.02 from [0:inf);
    parameter real swing_low_fast = 0.02 from [0:inf);
    parameter real swing_high_fast = 0.02 from [0:inf);

    // quiescent supply current, per tail state
    parameter real idd_low = 27e-6 from [0:inf);
    parameter real idd_fast = 280e-6 from [0:inf);

    // modelling choices, not fitted
    parameter real rout = 50 from (0:inf);
    parameter real rscale = 1e5 from (0:inf);
    parameter real vpin = 0.02 from (0:inf);
    parameter real vsoft = 0.005 from (0:inf);

    real supply, tail_state, comp_state, phase, polarity, scale;
    real itail, vswitch, vspread, vslope_p, vslope_n, bump;
    real vcm, share, vos_p, vos_n, vos_swap_p, vos_swap_n, vos_fixed, vos_swapped, vos, vd, boost, id_n, id_p;
    real cc, r1, a2, k_n, k_p, wd_n, wd_p, wz_n, wz_p, w0_n, w0_p, q_n, q_p;
    real vlow, vhigh, target, clip_high, clip_low, iout, isource;

    analog function real blend;
        input low, high, state;
        real low, high, state;
        begin
            blend = low + (high - low)*state;
        end
    endfunction

    analog function real softplus;
        input arg, width;
        real arg, width;
        begin
            if (arg/width > 40)
                softplus = arg;
            else
                softplus = width*ln(1 + exp(arg/width));
        end
    endfunction

    analog begin
        supply = V(VDD, VSS);

        // mode pins, each read on its own
        tail_state = 0.5*(1 + tanh((V(TAIL_FAST, VSS) - 0.5*supply)/vpin));
        comp_state = 0.5*(1 + tanh((V(COMP_FAST, VSS) - 0.5*supply)/vpin));

        // swap pin, a static choice of wiring: +1 in phase 0, -1 in phase 1
        phase = 0.5*(1 + tanh((V(SWAP, VSS) - 0.5*supply)/vpin));
        polarity = 1 - 2*phase;

        // reference diode, and the tail that follows it
        I(IREF, VSS) <+ V(IREF, VSS)/rref;
        scale = V(IREF, VSS)/(rref*iref_nominal);
        itail = scale*blend(itail_low, itail_fast, tail_state);
        vswitch = blend(vswitch_low, vswitch_fast, tail_state);
        vspread = blend(vspread_low, vspread_fast, tail_state);
        vslope_p = blend(vslope_p_low, vslope_p_fast, tail_state);
        vslope_n = blend(vslope_n_low, vslope_n_fast, tail_state);
        bump = blend(bump_low, bump_fast, tail_state);

        // current switch: the nMOS pair's share of the tail
        vcm = 0.5*(V(INP, VSS) + V(INN, VSS));
        share = 1/(1 + limexp(-(vcm - vswitch)/vspread));

        // offset moves from its pMOS-end to its nMOS-end value with the share
        // One call of a function a statement: the OpenVAF build here returned the outer call's second
        // argument for blend(blend(..), blend(..), share).
        vos_p = blend(vos_p_low, vos_p_fast, tail_state);
        vos_n = blend(vos_n_low, vos_n_fast, tail_state);
        vos_swap_p = blend(vos_swap_p_low, vos_swap_p_fast, tail_state) + vos_part_p;
        vos_swap_n = blend(vos_swap_n_low, vos_swap_n_fast, tail_state) + vos_part_n;
        vos_fixed = blend(vos_p, vos_n, share);
        vos_swapped = blend(vos_swap_p, vos_swap_n, share);
        vos = vos_fixed + polarity*vos_swapped;
        vd = V(INP, INN) + vos;

        // both pairs in weak inversion, each limited to its share of the tail
        boost = 1 + 4*bump*share*(1 - share);
        id_n = itail*share*boost*tanh(vd/(2*vslope_n));
        id_p = itail*(1 - share)*boost*tanh(vd/(2*vslope_p));

        // nMOS path: j = rscale id, m + m'/wd = j + j'/wz, then y + y'/(q w0) + y''/w0^2 = m with z = y'/w0
        k_n = blend(k_n_low, k_n_fast, tail_state);
        wd_n = `M_TWO_PI*blend(fd_n_low, fd_n_fast, tail_state);
        wz_n = `M_TWO_PI*blend(fz_n_low, fz_n_fast, tail_state);
        w0_n = `M_TWO_PI*blend(f0_n_low, f0_n_fast, tail_state);
        q_n = blend(q_n_low, q_n_fast, tail_state);
        I(jn) <+ V(jn) - rscale*id_n;
        I(mn) <+ V(mn) - V(jn) + ddt(V(mn)/wd_n - V(jn)/wz_n);
        I(zn) <+ V(zn) - ddt(V(yn)/w0_n);
        I(yn) <+ V(yn) - V(mn) + V(zn)/q_n + ddt(V(zn)/w0_n);

        // pMOS path
        k_p = blend(k_p_low, k_p_fast, tail_state);
        wd_p = `M_TWO_PI*blend(fd_p_low, fd_p_fast, tail_state);
        wz_p = `M_TWO_PI*blend(fz_p_low, fz_p_fast, tail_state);
        w0_p = `M_TWO_PI*blend(f0_p_low, f0_p_fast, tail_state);
        q_p = blend(q_p_low, q_p_fast, tail_state);
        I(jp) <+ V(jp) - rscale*id_p;
        I(mp) <+ V(mp) - V(jp) + ddt(V(mp)/wd_p - V(jp)/wz_p);
        I(zp) <+ V(zp) - ddt(V(yp)/w0_p);
        I(yp) <+ V(yp) - V(mp) + V(zp)/q_p + ddt(V(zp)/w0_p);

        // Miller integrator on the first stage's output resistance times the output stage's gain
        cc = blend(cc_low, cc_fast, comp_state);
        r1 = blend(r1_low, r1_fast, tail_state);
        a2 = blend(a2_low, a2_fast, tail_state);
        I(x) <+ -(k_n*V(yn) + k_p*V(yp))/rscale + V(x)/(r1*a2) + ddt(cc*V(x));

        // output limited near each rail
        vlow = blend(swing_low_low, swing_low_fast, tail_state);
        vhigh = supply - blend(swing_high_low, swing_high_fast, tail_state);
        target = 0.5*supply + V(x);
        clip_high = softplus(target - vhigh, vsoft);
        clip_low = softplus(vlow - target, vsoft);
        target = target - clip_high + clip_low;

        // output current from the rail that sources it
        iout = (V(VSS) + target - V(OUT))/rout;
        isource = 0.5*(iout + sqrt(iout*iout + 1e-14));
        I(VDD, OUT) <+ isource;
        I(OUT, VSS) <+ isource - iout;

        // quiescent current
        I(VDD, VSS) <+ blend(idd_low, idd_fast, tail_state);
    end
endmodule
