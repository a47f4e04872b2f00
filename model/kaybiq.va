// Behavioural model of the kaybiq photodiode biquad, continuous in time.

`include "disciplines.vams"
`include "constants.vams"

module kaybiq(IN, OUT, VSG, IREF, PD, TEST, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS);
    inout IN, OUT, VSG, IREF, PD, TEST, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS;
    electrical IN, OUT, VSG, IREF, PD, TEST, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS;

    // filter nodes, lags and states
    electrical n1, n2;
    electrical lag1p, lag1m, lag2p, lag2m, lagr, lagk;
    electrical follow, bias, holdtime, refgate;

    // CURRENT FOLLOWER
    parameter real k0 = 2.5;              // current gain at low frequency
    parameter real rin = 250;             // input resistance at low frequency
    parameter real lin = 400u;            // input inductance as the loop gain falls
    parameter real rpar = 1e12;           // resistance across lin, where the loop gain is gone
    parameter real alphak = 0.0;          // share of the copy that is not lagged
    parameter real tauk = 10n;            // lag from input branch to output copy
    parameter real vdrop = 0.3;           // VDD minus IN at the characterisation current
    parameter real ich = 0.5u;            // characterisation input current
    parameter real ilim = 20u;            // most current the follower gives into IN
    parameter real ikoff = 0.0;           // output current beyond k0 times the input at the curves' N1 level
    parameter real vtopk = 0.5;           // output window: VDD less its edge, and its width
    parameter real stopk = 0.03;

    // OTA1 AND OTA2
    // Each output has its tanh curve (gm, vs, vos and the offset io at the curves' output level), a
    // mirror lag, a soft limit amax on the curve, a standing current iq in each of its two halves,
    // and a window whose upper edge lies vtop under VDD and whose lower edge lies vbot over VSS.
    parameter real gm1p = 55u;            // into N2
    parameter real gm1m = 55u;            // out of N1
    parameter real tau1p = 1n;
    parameter real tau1m = 1n;
    parameter real vs1p = 0.1;
    parameter real vs1m = 0.1;
    parameter real vos1p = 0.0;
    parameter real vos1m = 0.0;
    parameter real io1p = 0.0;
    parameter real io1m = 0.0;
    parameter real amax1p = 1.0;
    parameter real amax1m = 1.0;
    parameter real iq1p = 3u;
    parameter real iq1m = 3u;
    parameter real vtop1p = 0.1;
    parameter real stop1p = 0.03;
    parameter real vbot1p = 0.1;
    parameter real sbot1p = 0.03;
    parameter real vtop1m = 0.1;
    parameter real stop1m = 0.03;
    parameter real vbot1m = 0.1;
    parameter real sbot1m = 0.03;
    parameter real gm2p = 55u;            // into OUT
    parameter real gm2m = 55u;            // out of N1
    parameter real tau2p = 1n;
    parameter real tau2m = 1n;
    parameter real vs2p = 0.1;
    parameter real vs2m = 0.1;
    parameter real vos2p = 0.0;
    parameter real vos2m = 0.0;
    parameter real io2p = 0.0;
    parameter real io2m = 0.0;
    parameter real amax2p = 1.0;
    parameter real amax2m = 1.0;
    parameter real iq2p = 3u;
    parameter real iq2m = 3u;
    parameter real vtop2p = 0.1;
    parameter real stop2p = 0.03;
    parameter real vbot2p = 0.1;
    parameter real sbot2p = 0.03;
    parameter real vtop2m = 0.1;
    parameter real stop2m = 0.03;
    parameter real vbot2m = 0.1;
    parameter real sbot2m = 0.03;

    // TRANSCONDUCTOR
    parameter real gmr = 50u;
    parameter real taur = 1n;
    parameter real vsr = 0.1;
    parameter real vosr = 0.0;
    parameter real ior = 0.0;
    parameter real amaxr = 1.0;
    parameter real cr = 0.0;              // its own capacitance at OUT

    // NODES
    // c1, c2 and cout are the netlist's capacitors and wiring; cd1, cd2 and cdo the devices' share,
    // and gd1, gd2 and gdo the conductance of the outputs and the follower at each node.
    parameter real c1 = 3p;
    parameter real c2 = 11.25p;
    parameter real cout = 40f;
    parameter real cd1 = 0.0;
    parameter real cd2 = 0.0;
    parameter real cdo = 0.0;
    parameter real gd1 = 0.0;
    parameter real gd2 = 0.0;
    parameter real gdo = 0.0;
    parameter real v1c = 0.0;             // output levels above VSG at which the curves were taken
    parameter real v2c = 0.0;
    parameter real voc = 0.0;
    parameter real grail = 1m;            // junctions to the rails
    parameter real vrail = 0.025;

    // TRIM
    // The filter bias of each OTA as a share r of its value at the characterisation code: a base
    // and one weight per trim bit. ln(gm) moves by p ln(r) + pc ln(r)^2, and the mirror lags'
    // speed likewise by q and qc.
    parameter real t1base = 0.6;
    parameter real t1bit0 = 0.057;
    parameter real t1bit1 = 0.114;
    parameter real t1bit2 = 0.229;
    parameter real t1bit3 = 0.457;
    parameter real t2base = 0.6;
    parameter real t2bit0 = 0.057;
    parameter real t2bit1 = 0.114;
    parameter real t2bit2 = 0.229;
    parameter real t2bit3 = 0.457;
    parameter real p1 = 0.75;
    parameter real p2 = 0.75;
    parameter real q1 = 0.0;
    parameter real q2 = 0.0;
    parameter real p1c = 0.0;
    parameter real p2c = 0.0;
    parameter real q1c = 0.0;
    parameter real q2c = 0.0;

    // BIAS, HOLD, TEST AND SUPPLY
    parameter real iref0 = 5u;            // reference current at 300.15 K
    parameter real vref = 0.55;           // reference diode level at iref0
    parameter real cref = 2p;             // gates of the reference and cascode diodes and their copies
    parameter real gcut = 1m;             // the series cut on IREF while PD is low
    parameter real cpin = 20f;            // IREF ahead of the cut
    parameter real taub = 0.45u;          // bias start-up
    parameter real thold = 2u;            // HOLD after PD falls
    parameter real treset = 20n;          // the timer resets this soon after PD rises
    parameter real itest = 0.25u;         // test current out of IN at the characterisation code; follows the trim as OTA2's bias
    parameter real gclamp = 100u;         // HOLD clamps to VSG
    parameter real gpd = 100u;            // IN to VSS in power-down
    parameter real iddon = 115u;          // active supply current at zero input, IREF left out
    parameter real iddpd = 2n;            // power-down supply current

    parameter real vlogic = 0.02;         // smoothing of the logic pins

    real vdd, en, bit0, bit1, bit2, bit3, r1, r2, iref_char, iref, ratio, b, hold, speed1, speed2, speedb;
    real l1, l2, lb1, lb2, lb, g1, g2;
    real v1, v2, vo, x1p, x1m, x2p, x2m, s1p, s1m, s2p, s2m, ir, iin, ik, vop, drive, vpar, rsum;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 1.0 / (1.0 + exp(-(v - 0.5 * vdd) / width));
    endfunction

    // 1 / (1 + exp(u)) through tanh, which cannot overflow far outside the rails
    analog function real falling;
        input u;
        real u;
        falling = 0.5 * (1.0 - tanh(0.5 * u));
    endfunction

    // A push-pull output: each half carries iq plus or less half the signal x, the source half is
    // lost at the top edge and the sink half at the bottom edge. The current into the node.
    analog function real delivered;
        input x, iq, v, vdd, vtop, stop, vbot, sbot;
        real x, iq, v, vdd, vtop, stop, vbot, sbot;
        delivered = (iq + 0.5 * x) * falling((v - vdd + vtop) / stop) - (iq - 0.5 * x) * falling((vbot - v) / sbot);
    endfunction

    // i / (1 + (i / a)^8)^(1/8), whose eighth order leaves the linear range alone. pow() of a
    // negative base is not defined, so the powers are written out.
    analog function real limited;
        input i, a;
        real i, a, u;
        begin
            u = (i / a) * (i / a);
            limited = i / sqrt(sqrt(sqrt(1.0 + u * u * u * u)));
        end
    endfunction

    // a positive bias share that goes smoothly to a small floor with the bias off
    analog function real floored;
        input x;
        real x;
        floored = 0.5 * (x + sqrt(x * x + 1e-6));
    endfunction

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    endfunction

    analog begin
        // LOGIC PINS
        vdd = V(VDD, VSS);
        en = 1.0 - level(V(PD, VSS), vdd, vlogic);
        bit3 = level(V(TRIM3, VSS), vdd, vlogic);
        bit2 = level(V(TRIM2, VSS), vdd, vlogic);
        bit1 = level(V(TRIM1, VSS), vdd, vlogic);
        bit0 = level(V(TRIM0, VSS), vdd, vlogic);
        r1 = t1base + t1bit0 * bit0 + t1bit1 * bit1 + t1bit2 * bit2 + t1bit3 * bit3;
        r2 = t2base + t2bit0 * bit0 + t2bit1 * bit1 + t2bit2 * bit2 + t2bit3 * bit3;

        // REFERENCE
        // A square-law diode behind the power-down cut. Its current sets every bias against the
        // PTAT current at which the parameters were taken. The diodes' gate capacitance sits
        // behind the cut, so a reference that stays on does not charge it through power-down.
        I(IREF, refgate) <+ (en * gcut + 1e-12) * V(IREF, refgate);
        I(IREF, VSS) <+ 1e-12 * V(IREF, VSS) + ddt(cpin * V(IREF, VSS));
        iref = iref0 * pow(ln(1.0 + exp((V(refgate, VSS) - vref) / 0.05)) / ln(2.0), 2);
        I(refgate, VSS) <+ iref + 1e-12 * V(refgate, VSS) + ddt(cref * V(refgate, VSS));
        iref_char = iref0 * $temperature / 300.15;
        ratio = en * iref / iref_char;

        // BIAS START-UP AND HOLD TIMER
        I(bias) <+ 1e-6 * (V(bias) - ratio);
        I(bias) <+ ddt(1e-6 * taub * V(bias));
        b = V(bias);
        // The timer charges over thold once PD falls and resets within treset when PD rises. HOLD
        // is high from PD's fall until the timer ends, and low in power-down.
        I(holdtime) <+ 1e-6 * (V(holdtime) - en) * (1.0 + (1.0 - en) * thold / treset);
        I(holdtime) <+ ddt(1e-6 * thold * V(holdtime));
        hold = en / (1.0 + exp((V(holdtime) - 0.632) / 0.01));

        // LAG SPEEDS
        // Each lag node's conductance follows its mirror's bias, so a lag stretches as the code or
        // the bias falls. The floor keeps the nodes defined with the bias off.
        l1 = ln(r1);
        l2 = ln(r2);
        g1 = exp(p1 * l1 + p1c * l1 * l1);
        g2 = exp(p2 * l2 + p2c * l2 * l2);
        lb1 = ln(floored(b * r1));
        lb2 = ln(floored(b * r2));
        lb = ln(floored(b));
        speed1 = exp(q1 * lb1 + q1c * lb1 * lb1);
        speed2 = exp(q2 * lb2 + q2c * lb2 * lb2);
        speedb = exp(q1 * lb + q1c * lb * lb);

        // CURRENT FOLLOWER
        // The input branch is rin in series with lin parallel rpar. V(follow) carries lin's current
        // in microamperes, and the drive is limited to ilim so that the recharge of IN after
        // power-down is bounded.
        vop = vdd - vdrop + rin * ich;
        drive = b * rin * ilim * tanh((vop - V(IN, VSS)) / (rin * ilim));
        rsum = rin * rpar / (rin + rpar);
        vpar = (drive / rin - 1e-6 * V(follow)) * rsum;
        iin = (drive - vpar) / rin;
        I(follow) <+ -1e-3 * vpar;
        I(follow) <+ ddt(1e-9 * lin * V(follow));
        // The branch's current would otherwise run down over lin / rin, microseconds, into power-down.
        I(follow) <+ 1e-3 * (1.0 - en) * V(follow);
        I(VDD, IN) <+ iin;
        I(IN, VSS) <+ (1.0 - en) * gpd * V(IN, VSS);
        I(lagk) <+ 1e-3 * (V(lagk) - 1e6 * iin) * speedb;
        I(lagk) <+ ddt(1e-3 * tauk * V(lagk));
        ik = k0 * (alphak * iin + (1.0 - alphak) * 1e-6 * V(lagk)) + b * ikoff;
        I(VDD, n1) <+ (1.0 - hold) * ik * falling((V(n1, VSS) - vdd + vtopk) / stopk);

        // OTA1: N1 in, N2 out, damping at N1
        // Each output is the pair's tanh curve through its mirror's lag and its window. The limit
        // follows the tail current, which the trim scales in proportion.
        v1 = V(n1, VSG);
        s1p = b * g1 * limited(gm1p * vs1p * tanh((v1 - vos1p) / vs1p) + io1p, amax1p * r1 / g1);
        s1m = b * g1 * limited(gm1m * vs1m * tanh((v1 - vos1m) / vs1m) + io1m, amax1m * r1 / g1);
        I(lag1p) <+ 1e-3 * (V(lag1p) - 1e6 * s1p) * speed1;
        I(lag1p) <+ ddt(1e-3 * tau1p * V(lag1p));
        I(lag1m) <+ 1e-3 * (V(lag1m) - 1e6 * s1m) * speed1;
        I(lag1m) <+ ddt(1e-3 * tau1m * V(lag1m));
        x1p = 1e-6 * V(lag1p);
        x1m = 1e-6 * V(lag1m);
        I(n2, VSS) <+ -delivered(x1p, b * r1 * iq1p, V(n2, VSS), vdd, vtop1p, stop1p, vbot1p, sbot1p);
        I(n1, VSS) <+ -delivered(-x1m, b * r1 * iq1m, V(n1, VSS), vdd, vtop1m, stop1m, vbot1m, sbot1m);

        // OTA2: N2 in, OUT out, loop back to N1
        v2 = V(n2, VSG);
        s2p = b * g2 * limited(gm2p * vs2p * tanh((v2 - vos2p) / vs2p) + io2p, amax2p * r2 / g2);
        s2m = b * g2 * limited(gm2m * vs2m * tanh((v2 - vos2m) / vs2m) + io2m, amax2m * r2 / g2);
        I(lag2p) <+ 1e-3 * (V(lag2p) - 1e6 * s2p) * speed2;
        I(lag2p) <+ ddt(1e-3 * tau2p * V(lag2p));
        I(lag2m) <+ 1e-3 * (V(lag2m) - 1e6 * s2m) * speed2;
        I(lag2m) <+ ddt(1e-3 * tau2m * V(lag2m));
        x2p = 1e-6 * V(lag2p);
        x2m = 1e-6 * V(lag2m);
        I(OUT, VSS) <+ -delivered(x2p, b * r2 * iq2p, V(OUT, VSS), vdd, vtop2p, stop2p, vbot2p, sbot2p);
        I(n1, VSS) <+ -delivered(-x2m, b * r2 * iq2m, V(n1, VSS), vdd, vtop2m, stop2m, vbot2m, sbot2m);

        // NODES
        I(n1, VSS) <+ b * gd1 * (V(n1, VSG) - v1c) + ddt((c1 + cd1) * V(n1, VSS));
        I(n2, VSS) <+ b * gd2 * (V(n2, VSG) - v2c) + ddt((c2 + cd2) * V(n2, VSS));
        I(OUT, VSS) <+ b * gdo * (V(OUT, VSG) - voc) + ddt((cout + cdo) * V(OUT, VSS));

        // TRANSCONDUCTOR AS A GROUNDED RESISTOR
        // Its input is its own output, so its output devices always carry the current in the
        // direction they can, and its own rail-to-rail sweep shows a saturation, not a window.
        vo = V(OUT, VSG);
        I(lagr) <+ 1e-3 * (V(lagr) - vo) * speedb;
        I(lagr) <+ ddt(1e-3 * taur * V(lagr));
        ir = b * limited(gmr * vsr * tanh((V(lagr) - vosr) / vsr) + ior, amaxr);
        I(OUT, VSS) <+ ir + ddt(cr * V(OUT, VSS));

        // RAILS
        I(IN, VDD) <+ grail * vrail * softplus(V(IN, VDD) / vrail);
        I(VSS, IN) <+ grail * vrail * softplus(V(VSS, IN) / vrail);
        I(n1, VDD) <+ grail * vrail * softplus(V(n1, VDD) / vrail);
        I(VSS, n1) <+ grail * vrail * softplus(V(VSS, n1) / vrail);
        I(n2, VDD) <+ grail * vrail * softplus(V(n2, VDD) / vrail);
        I(VSS, n2) <+ grail * vrail * softplus(V(VSS, n2) / vrail);
        I(OUT, VDD) <+ grail * vrail * softplus(V(OUT, VDD) / vrail);
        I(VSS, OUT) <+ grail * vrail * softplus(V(VSS, OUT) / vrail);

        // HOLD CLAMPS, TEST CURRENT AND SUPPLY
        I(n1, VSG) <+ hold * gclamp * V(n1, VSG) + 1e-12 * V(n1, VSG);
        I(n2, VSG) <+ hold * gclamp * V(n2, VSG) + 1e-12 * V(n2, VSG);
        I(OUT, VSG) <+ hold * gclamp * V(OUT, VSG) + 1e-12 * V(OUT, VSG);
        I(IN, VSS) <+ b * r2 * itest * level(V(TEST, VSS), vdd, vlogic);
        I(VDD, VSS) <+ b * iddon + (1.0 - en) * iddpd;
        I(PD, VSS) <+ 1e-12 * V(PD, VSS);
        I(TEST, VSS) <+ 1e-12 * V(TEST, VSS);
        I(TRIM3, VSS) <+ 1e-12 * V(TRIM3, VSS);
        I(TRIM2, VSS) <+ 1e-12 * V(TRIM2, VSS);
        I(TRIM1, VSS) <+ 1e-12 * V(TRIM1, VSS);
        I(TRIM0, VSS) <+ 1e-12 * V(TRIM0, VSS);
    end
endmodule
