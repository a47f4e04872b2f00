// Behavioural model of the kaybiq photodiode biquad, continuous in time.

`include "disciplines.vams"
`include "constants.vams"

module kaybiq(IN, OUT, VSG, IREF, PD, TEST, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS);
    inout IN, OUT, VSG, IREF, PD, TEST, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS;
    electrical IN, OUT, VSG, IREF, PD, TEST, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS;

    // filter nodes, lags and states
    electrical n1, n2;
    electrical lag1p, lag1m, lag2p, lag2m, lagr, lagk;
    electrical follow, bias, holdtime;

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

    // OTA1 AND OTA2
    parameter real gm1p = 55u;            // into N2
    parameter real gm1m = 55u;            // out of N1
    parameter real tau1p = 1n;            // mirror lags
    parameter real tau1m = 1n;
    parameter real vs1p = 0.1;            // half linear range of the tanh curve
    parameter real vs1m = 0.1;
    parameter real vos1p = 0.0;           // centre of the tanh curve
    parameter real vos1m = 0.0;
    parameter real gm2p = 55u;            // into OUT
    parameter real gm2m = 55u;            // out of N1
    parameter real tau2p = 1n;
    parameter real tau2m = 1n;
    parameter real vs2p = 0.1;
    parameter real vs2m = 0.1;
    parameter real vos2p = 0.0;
    parameter real vos2m = 0.0;

    // TRANSCONDUCTOR
    parameter real gmr = 50u;
    parameter real taur = 1n;
    parameter real vsr = 0.1;
    parameter real vosr = 0.0;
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
    parameter real v1c = 0.0;             // levels above VSG at which the conductances were taken
    parameter real v2c = 0.0;
    parameter real voc = 0.0;
    parameter real ioff1 = 0.0;           // offset currents into each node that the blocks' offsets sum to
    parameter real ioff2 = 0.0;
    parameter real ioffo = 0.0;

    // BIAS, TRIM, HOLD, TEST AND SUPPLY
    parameter real code0 = 7;             // code at which the gm were taken
    parameter real ptrim = 1.0;           // gm grows as (fingers)^ptrim
    parameter real iref0 = 5u;            // reference current at 300.15 K
    parameter real vref = 0.55;           // reference diode level at iref0
    parameter real cref = 2p;             // gates of the reference and cascode diodes and their copies
    parameter real taub = 0.45u;          // bias start-up
    parameter real thold = 2u;            // HOLD after PD falls
    parameter real treset = 20n;          // HOLD rises this soon after PD
    parameter real itest = 0.25u;         // test current out of IN
    parameter real gclamp = 100u;         // HOLD clamps to VSG
    parameter real gpd = 100u;            // IN to VSS in power-down
    parameter real iddon = 115u;          // active supply current less IREF
    parameter real iddpd = 2n;            // power-down supply current
    parameter real vlogic = 0.02;         // smoothing of the logic pins

    real vdd, en, code, fingers, trim, iref_char, iref, ratio, b, hold;
    real v1, v2, vo, i1p, i1m, i2p, i2m, s1p, s1m, s2p, s2m, ir, iin, ik, vop, drive, vpar, rsum;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 1.0 / (1.0 + exp(-(v - 0.5 * vdd) / width));
    endfunction

    analog begin
        // LOGIC PINS
        vdd = V(VDD, VSS);
        en = 1.0 - level(V(PD, VSS), vdd, vlogic);
        code = 8.0 * level(V(TRIM3, VSS), vdd, vlogic) + 4.0 * level(V(TRIM2, VSS), vdd, vlogic)
             + 2.0 * level(V(TRIM1, VSS), vdd, vlogic) + level(V(TRIM0, VSS), vdd, vlogic);
        fingers = 21.0 + 2.0 * code;
        trim = pow(fingers / (21.0 + 2.0 * code0), ptrim);

        // REFERENCE
        // A square-law diode behind the power-down cut. Its current sets every bias against the
        // PTAT current at which the parameters were taken.
        iref = en * iref0 * pow(ln(1.0 + exp((V(IREF, VSS) - vref) / 0.05)) / ln(2.0), 2);
        I(IREF, VSS) <+ iref + 1e-12 * V(IREF, VSS) + ddt(cref * V(IREF, VSS));
        iref_char = iref0 * $temperature / 300.15;
        ratio = iref / iref_char;

        // BIAS START-UP AND HOLD TIMER
        I(bias) <+ 1e-6 * (V(bias) - ratio);
        I(bias) <+ ddt(1e-6 * taub * V(bias));
        b = V(bias);
        // The timer charges over thold once PD falls and resets within treset when PD rises.
        I(holdtime) <+ 1e-6 * (V(holdtime) - en) * (1.0 + (1.0 - en) * thold / treset);
        I(holdtime) <+ ddt(1e-6 * thold * V(holdtime));
        hold = 1.0 / (1.0 + exp((V(holdtime) - 0.632) / 0.01));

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
        I(VDD, IN) <+ iin;
        I(IN, VSS) <+ (1.0 - en) * gpd * V(IN, VSS);
        I(lagk) <+ 1e-3 * (V(lagk) - 1e6 * iin);
        I(lagk) <+ ddt(1e-3 * tauk * V(lagk));
        ik = k0 * (alphak * iin + (1.0 - alphak) * 1e-6 * V(lagk));
        I(VDD, n1) <+ (1.0 - hold) * ik;

        // OTA1: N1 in, N2 out, damping at N1
        // Each output is the pair's tanh curve through its mirror's lag.
        v1 = V(n1, VSG);
        s1p = b * trim * gm1p * vs1p * tanh((v1 - vos1p) / vs1p);
        s1m = b * trim * gm1m * vs1m * tanh((v1 - vos1m) / vs1m);
        I(lag1p) <+ 1e-3 * (V(lag1p) - 1e6 * s1p);
        I(lag1p) <+ ddt(1e-3 * tau1p * V(lag1p));
        I(lag1m) <+ 1e-3 * (V(lag1m) - 1e6 * s1m);
        I(lag1m) <+ ddt(1e-3 * tau1m * V(lag1m));
        i1p = 1e-6 * V(lag1p);
        i1m = 1e-6 * V(lag1m);
        I(n2, VSS) <+ -i1p;
        I(n1, VSS) <+ i1m;

        // OTA2: N2 in, OUT out, loop back to N1
        v2 = V(n2, VSG);
        s2p = b * trim * gm2p * vs2p * tanh((v2 - vos2p) / vs2p);
        s2m = b * trim * gm2m * vs2m * tanh((v2 - vos2m) / vs2m);
        I(lag2p) <+ 1e-3 * (V(lag2p) - 1e6 * s2p);
        I(lag2p) <+ ddt(1e-3 * tau2p * V(lag2p));
        I(lag2m) <+ 1e-3 * (V(lag2m) - 1e6 * s2m);
        I(lag2m) <+ ddt(1e-3 * tau2m * V(lag2m));
        i2p = 1e-6 * V(lag2p);
        i2m = 1e-6 * V(lag2m);
        I(OUT, VSS) <+ -i2p;
        I(n1, VSS) <+ i2m;

        // NODES
        I(n1, VSS) <+ b * (gd1 * (V(n1, VSG) - v1c) - ioff1) + ddt((c1 + cd1) * V(n1, VSS));
        I(n2, VSS) <+ b * (gd2 * (V(n2, VSG) - v2c) - ioff2) + ddt((c2 + cd2) * V(n2, VSS));
        I(OUT, VSS) <+ b * (gdo * (V(OUT, VSG) - voc) - ioffo) + ddt((cout + cdo) * V(OUT, VSS));

        // TRANSCONDUCTOR AS A GROUNDED RESISTOR
        vo = V(OUT, VSG);
        I(lagr) <+ 1e-3 * (V(lagr) - vo);
        I(lagr) <+ ddt(1e-3 * taur * V(lagr));
        ir = b * gmr * vsr * tanh((V(lagr) - vosr) / vsr);
        I(OUT, VSS) <+ ir + ddt(cr * V(OUT, VSS));

        // HOLD CLAMPS, TEST CURRENT AND SUPPLY
        I(n1, VSG) <+ hold * gclamp * V(n1, VSG) + 1e-12 * V(n1, VSG);
        I(n2, VSG) <+ hold * gclamp * V(n2, VSG) + 1e-12 * V(n2, VSG);
        I(OUT, VSG) <+ hold * gclamp * V(OUT, VSG) + 1e-12 * V(OUT, VSG);
        I(IN, VSS) <+ b * itest * level(V(TEST, VSS), vdd, vlogic);
        I(VDD, VSS) <+ b * iddon + iddpd;
        I(PD, VSS) <+ 1e-12 * V(PD, VSS);
        I(TEST, VSS) <+ 1e-12 * V(TEST, VSS);
        I(TRIM3, VSS) <+ 1e-12 * V(TRIM3, VSS);
        I(TRIM2, VSS) <+ 1e-12 * V(TRIM2, VSS);
        I(TRIM1, VSS) <+ 1e-12 * V(TRIM1, VSS);
        I(TRIM0, VSS) <+ 1e-12 * V(TRIM0, VSS);
    end
endmodule
