// ==============================================================================
// gomin.va    GOMIN model with its large-signal limits and its bypass mode
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module gomin(rfin, rfout, vdd, vss);
    inout rfin, rfout, vdd, vss;
    electrical rfin, rfout, vdd, vss;
    electrical gin, gate, channel, src, stack, drn;
    electrical lg_mid, ls_mid, ld_mid, bp_mid;

    // mode: 0 amplifier, 1 bypass with the stage off and the path closed
    parameter integer byp = 0 from [0:1];

    // coils, L with the series loss of its Q
    parameter real lg  = 4.5e-9  from (0:inf);
    parameter real rlg = 4.6     from [0:inf);
    parameter real ls  = 1.45e-9 from (0:inf);
    parameter real rls = 1.48    from [0:inf);
    parameter real ld  = 5e-9    from (0:inf);
    parameter real rld = 5.1     from [0:inf);

    // routes and the core's own shunt capacitance
    parameter real c_rfin = 20e-15 from [0:inf);
    parameter real c_gin  = 10e-15 from [0:inf);
    parameter real c_src  = 10e-15 from [0:inf);
    parameter real c_drn  = 20e-15 from [0:inf);

    // stage: gate network, channel and cascode source node
    parameter real cb     = 3e-12    from (0:inf);
    parameter real rdc    = 1e6      from (0:inf);
    parameter real cex    = 0.25e-12 from [0:inf);
    parameter real cg     = 0.1e-12  from [0:inf);
    parameter real gp     = 1e-4     from [0:inf);
    parameter real rg     = 5.0      from (0:inf);
    parameter real cgs    = 0.6e-12  from [0:inf);
    parameter real cgd    = 0.15e-12 from [0:inf);
    parameter real csb    = 0.2e-12  from [0:inf);
    parameter real gm     = 0.04     from (0:inf);
    parameter real gmb    = 8e-3     from [0:inf);
    parameter real g3     = 0.5;
    parameter real gamma  = 0.7      from (0:inf);
    parameter real gst    = 0.04     from (0:inf);
    parameter real cst    = 0.15e-12 from [0:inf);
    parameter real gds    = 2e-3     from [0:inf);
    parameter real gcasc  = 0.035    from (0:inf);
    parameter real gds2   = 1e-3     from [0:inf);
    parameter real cds2   = 20e-15   from [0:inf);

    // tank: rppd, trim, buffer input and the rest of the drain
    parameter real gt     = 1.8e-3  from (0:inf);
    parameter real ctk    = 0.8e-12 from (0:inf);

    // follower channel, EKV with a mobility term, about its bias
    parameter real bf     = 0.09     from (0:inf);
    parameter real vtf    = 0.5;
    parameter real nutf   = 0.045    from (0:inf);
    parameter real thf    = 0.3      from [0:inf);
    parameter real vgsf   = 0.63;
    parameter real kbf    = 0.25     from (-1:inf);

    // sink: knee, rise and fall against the output
    parameter real iss    = 0.8e-3   from (0:inf);
    parameter real vks    = 0.045    from (0:inf);
    parameter real lks    = 3.0;
    parameter real mks    = 0.3      from (-1:inf);
    parameter real vos    = 0.57     from (0:inf);

    // stage current against the drain: the cascode's knee
    parameter real idc    = 3.2e-3   from (0:inf);
    parameter real vac    = 0.0;
    parameter real vkc    = 0.31     from (0:inf);
    parameter real lc     = 0.03;
    parameter real vdr    = 1.2;
    parameter real vdc    = 1.185;
    parameter real sdc    = 0.05;

    // follower's own output capacitance and noise
    parameter real co     = 0.25e-12 from [0:inf);
    parameter real sout   = 1e-22    from [0:inf);

    // Bypass block, gin to drn, as a pi: the path a resistance in series
    // with a capacitance, and a conductance with a capacitance at each end.
    // Closed (bypass): switch, Rs and Cc; drn shunt switch and Rsh to vdd.
    parameter real rbp    = 150      from (0:inf);
    parameter real cbp    = 2.5e-12  from (0:inf);
    parameter real gbg    = 5e-5     from [0:inf);
    parameter real cbg    = 20e-15   from [0:inf);
    parameter real gbd    = 7e-3     from [0:inf);
    parameter real cbd    = 65e-15   from [0:inf);
    // open (amplifier): the path is the open switch's capacitance alone
    parameter real cbpo   = 0.0      from [0:inf);
    parameter real gbgo   = 0.0      from [0:inf);
    parameter real cbgo   = 7e-15    from [0:inf);
    parameter real gbdo   = 0.0      from [0:inf);
    parameter real cbdo   = 35e-15   from [0:inf);

    // Stage off (bypass), gin's DC block aside: a conductance and a
    // capacitance from each of gate, source and drain to ground and between
    // each pair, the tank, Cex and the buffer input included. A pair's
    // conductance may be a little below zero, as the stack node behind it
    // leaves it. The stage-off branches carry no noise, as no block run
    // measures noise in bypass.
    parameter real og_gate = 5e-4    from [0:inf);
    parameter real oc_gate = 0.6e-12 from [0:inf);
    parameter real og_src  = 3e-5    from [0:inf);
    parameter real oc_src  = 0.15e-12 from [0:inf);
    parameter real og_drn  = 1.6e-3  from [0:inf);
    parameter real oc_drn  = 0.85e-12 from [0:inf);
    parameter real og_gs   = 0.0;
    parameter real oc_gs   = 0.43e-12;
    parameter real og_gd   = 0.0;
    parameter real oc_gd   = 8e-15;
    parameter real og_sd   = 0.0;
    parameter real oc_sd   = 5e-15;

    real kt4, vgs;
    real igm2, igds2, knee, headroom;
    real ufol, xfol, ovf, ifol, xfol0, ovf0, ifol0;
    real vout, isink, isink0;
    real rpath, cpath, gbgin, cbgin, gbdrn, cbdrn;

    // Terms go in separate contributions, because OpenVAF dropped the
    // whole gate branch when a conductance sum with 1 / rdc was one term.
    analog begin
        kt4 = 4 * `P_K * $temperature;

        // input coil and routes
        V(rfin, lg_mid) <+ lg * ddt(I(rfin, lg_mid));
        V(lg_mid, gin)  <+ rlg * I(lg_mid, gin) + white_noise(kt4 * rlg, "rlg");
        I(rfin, vss)    <+ c_rfin * ddt(V(rfin, vss));
        I(gin, vss)     <+ c_gin * ddt(V(gin, vss));

        // DC block and bias feed on the outer gate, in both modes. rdc is
        // only a noiseless DC path for the gate.
        I(gin, gate)      <+ cb * ddt(V(gin, gate));
        I(gate, vss)      <+ V(gate, vss) / rdc;

        // source coil and route, Ld with its loss and the drain route
        V(src, ls_mid)    <+ ls * ddt(I(src, ls_mid));
        V(ls_mid, vss)    <+ rls * I(ls_mid, vss) + white_noise(kt4 * rls, "rls");
        I(src, vss)       <+ c_src * ddt(V(src, vss));
        V(drn, ld_mid)    <+ ld * ddt(I(drn, ld_mid));
        V(ld_mid, vdd)    <+ rld * I(ld_mid, vdd) + white_noise(kt4 * rld, "rld");
        I(drn, vss)       <+ c_drn * ddt(V(drn, vss));

        // Bypass block, closed in bypass and open in the amplifier
        rpath = byp ? rbp : 0.0;
        cpath = byp ? cbp : cbpo;
        gbgin = byp ? gbg : gbgo;
        cbgin = byp ? cbg : cbgo;
        gbdrn = byp ? gbd : gbdo;
        cbdrn = byp ? cbd : cbdo;
        V(gin, bp_mid)    <+ rpath * I(gin, bp_mid) + white_noise(kt4 * rpath, "rpath");
        I(bp_mid, drn)    <+ cpath * ddt(V(bp_mid, drn));
        I(gin, vss)       <+ gbgin * V(gin, vss);
        I(gin, vss)       <+ white_noise(kt4 * gbgin, "gbgin");
        I(gin, vss)       <+ cbgin * ddt(V(gin, vss));
        I(drn, vdd)       <+ gbdrn * V(drn, vdd);
        I(drn, vdd)       <+ white_noise(kt4 * gbdrn, "gbdrn");
        I(drn, vss)       <+ cbdrn * ddt(V(drn, vss));

        if (byp == 0) begin
            // wake switches on the outer gate
            I(gate, vss)      <+ gp * V(gate, vss);
            I(gate, vss)      <+ white_noise(kt4 * gp, "gp");
            I(gate, vss)      <+ cg * ddt(V(gate, vss));
            I(gate, src)      <+ cex * ddt(V(gate, src));

            // gate resistance to the inner gate, Cgs and Cgd
            I(gate, channel)  <+ V(gate, channel) / rg;
            I(gate, channel)  <+ white_noise(kt4 / rg, "rg");
            I(channel, src)   <+ cgs * ddt(V(channel, src));
            I(channel, stack) <+ cgd * ddt(V(channel, stack));

            // channel current with its cubic term and drain noise
            vgs = V(channel, src);
            I(stack, src)     <+ gm * vgs + g3 * vgs * vgs * vgs;
            I(stack, src)     <+ white_noise(kt4 * gamma * gm, "channel");
            I(stack, src)     <+ gmb * V(vss, src);
            I(stack, src)     <+ gds * V(stack, src);

            // source junction
            I(src, vss)       <+ csb * ddt(V(src, vss));

            // cascode: its source node, and its current from the drain
            I(stack, vss)     <+ gst * V(stack, vss);
            I(stack, vss)     <+ cst * ddt(V(stack, vss));
            igm2  = -gcasc * V(stack, vss);
            igds2 = gds2 * (V(drn, vdd) - V(stack, vss));
            I(drn, stack)     <+ igm2;
            I(drn, stack)     <+ igds2;
            I(drn, stack)     <+ cds2 * ddt(V(drn, stack));

            // Cascode headroom. The stage current, bias and signal, is scaled by
            // the drain curve of the stage bench less its slope at the bias,
            // which the small-signal terms above already carry.
            knee = tanh((vdc + V(drn, vdd) - vac) / vkc) * (1 + lc * (vdc + V(drn, vdd) - vdr))
                 / (tanh((vdc - vac) / vkc) * (1 + lc * (vdc - vdr)));
            headroom = knee - 1 - sdc * V(drn, vdd);
            I(drn, stack)     <+ (idc + igm2 + igds2) * headroom;

            // tank: rppd, trim and buffer input
            I(drn, vdd)     <+ gt * V(drn, vdd);
            I(drn, vdd)     <+ white_noise(kt4 * gt, "gt");
            I(drn, vss)     <+ ctk * ddt(V(drn, vss));
        end else begin
            // Stage off: each branch a conductance and a capacitance, those
            // to the drain about vdd, so that none carries DC. The inner
            // gate and the stack are not used, so each is tied to a node.
            I(gate, vss)  <+ og_gate * V(gate, vss);
            I(gate, vss)  <+ oc_gate * ddt(V(gate, vss));
            I(src, vss)   <+ og_src * V(src, vss);
            I(src, vss)   <+ oc_src * ddt(V(src, vss));
            I(drn, vdd)   <+ og_drn * V(drn, vdd);
            I(drn, vss)   <+ oc_drn * ddt(V(drn, vss));
            I(gate, src)  <+ og_gs * V(gate, src);
            I(gate, src)  <+ oc_gs * ddt(V(gate, src));
            I(gate, drn)  <+ og_gd * (V(gate, vss) - V(drn, vdd));
            I(gate, drn)  <+ oc_gd * ddt(V(gate, drn));
            I(src, drn)   <+ og_sd * (V(src, vss) - V(drn, vdd));
            I(src, drn)   <+ oc_sd * ddt(V(src, drn));
            V(channel, gate) <+ 0.0;
            V(stack, vss)    <+ 0.0;
        end

        // Follower channel from vdd into rfout, in its deviation from the
        // bias. kbf carries the body and drain terms of the output.
        ufol  = vgsf + V(drn, vdd) - (1 + kbf) * V(rfout, vss);
        xfol  = (ufol - vtf) / (2 * nutf);
        ovf   = (xfol > 30) ? 2 * nutf * xfol : 2 * nutf * ln(1 + exp(xfol));
        ifol  = bf * ovf * ovf / (1 + thf * ovf);
        xfol0 = (vgsf - vtf) / (2 * nutf);
        ovf0  = (xfol0 > 30) ? 2 * nutf * xfol0 : 2 * nutf * ln(1 + exp(xfol0));
        ifol0 = bf * ovf0 * ovf0 / (1 + thf * ovf0);
        I(vdd, rfout)   <+ ifol - ifol0;

        // sink, with its triode knee
        vout   = vos + V(rfout, vss);
        isink  = iss * tanh(vout / vks) * (1 + lks * vout) / (1 + mks * vout);
        isink0 = iss * tanh(vos / vks) * (1 + lks * vos) / (1 + mks * vos);
        I(rfout, vss)   <+ isink - isink0;

        // output capacitance and noise
        I(rfout, vss)   <+ co * ddt(V(rfout, vss));
        I(rfout, vss)   <+ white_noise(sout, "follower");
    end
endmodule
