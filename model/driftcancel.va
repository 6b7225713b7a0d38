// ---------------------------------------------------------------------------
// driftcancel.va  behavioural model of the two-stage PGA
// ---------------------------------------------------------------------------
// The model is continuous in time. Every state is a capacitor or a
// first-order node and every threshold a tanh, so it has no events. The
// equations follow "A CMOS Programmable Gain Amplifier with a Novel
// DC-offset Cancellation Technique" (Chu et al.), sections II.A and II.C.

`include "constants.vams"
`include "disciplines.vams"

// R3s is eight rhigh strips in series, and their capacitance to the
// substrate makes it an RC line. At 1 MHz the line turns the offset loop's
// feedback by about 100 degrees, which moves the gain by 0.02 dB a stage, so
// the line is kept as eight sections.
`define R3_SECTIONS 8

module driftcancel(VDD, VSS, INP, INN, OUTP, OUTN, VCM,
                   GAIN4, GAIN3, GAIN2, GAIN1, GAIN0, FAST, HOLD);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCM;
    input GAIN4, GAIN3, GAIN2, GAIN1, GAIN0, FAST, HOLD;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCM;
    electrical GAIN4, GAIN3, GAIN2, GAIN1, GAIN0, FAST, HOLD;

    // stage 1 output, taps, virtual grounds, op-amp states
    electrical S1P, S1N, T1P, T1N, T2P, T2N, VG1P, VG1N, VG2P, VG2N, X1, X2;

    // offset loops: R3 lines, C0 nodes
    electrical [1:`R3_SECTIONS] R1P, R1N, R2P, R2N;
    electrical LP1P, LP1N, LP2P, LP2N;

    // ---------------------------------------------------------------------
    // parameters
    // ---------------------------------------------------------------------
    // ladder strings and tap switches (ohm), tap ratios R2/R1, tap k
    // nominally 2k dB
    (* type="instance" *) parameter real rt1       = 20e3     from (0:inf);
    (* type="instance" *) parameter real rt2       = 40e3     from (0:inf);
    (* type="instance" *) parameter real ron1      = 300      from (0:inf);
    (* type="instance" *) parameter real ron2      = 300      from (0:inf);
    (* type="instance" *) parameter real ratio1_0  = 1.0      from (0:inf);
    (* type="instance" *) parameter real ratio1_1  = 1.258925 from (0:inf);
    (* type="instance" *) parameter real ratio1_2  = 1.584893 from (0:inf);
    (* type="instance" *) parameter real ratio1_3  = 1.995262 from (0:inf);
    (* type="instance" *) parameter real ratio1_4  = 2.511886 from (0:inf);
    (* type="instance" *) parameter real ratio1_5  = 3.162278 from (0:inf);
    (* type="instance" *) parameter real ratio1_6  = 3.981072 from (0:inf);
    (* type="instance" *) parameter real ratio1_7  = 5.011872 from (0:inf);
    (* type="instance" *) parameter real ratio1_8  = 6.309573 from (0:inf);
    (* type="instance" *) parameter real ratio1_9  = 7.943282 from (0:inf);
    (* type="instance" *) parameter real ratio1_10 = 10.0     from (0:inf);
    (* type="instance" *) parameter real ratio1_11 = 12.58925 from (0:inf);
    (* type="instance" *) parameter real ratio1_12 = 15.84893 from (0:inf);
    (* type="instance" *) parameter real ratio2_0  = 1.0      from (0:inf);
    (* type="instance" *) parameter real ratio2_1  = 1.258925 from (0:inf);
    (* type="instance" *) parameter real ratio2_2  = 1.584893 from (0:inf);
    (* type="instance" *) parameter real ratio2_3  = 1.995262 from (0:inf);
    (* type="instance" *) parameter real ratio2_4  = 2.511886 from (0:inf);
    (* type="instance" *) parameter real ratio2_5  = 3.162278 from (0:inf);
    (* type="instance" *) parameter real ratio2_6  = 3.981072 from (0:inf);
    (* type="instance" *) parameter real ratio2_7  = 5.011872 from (0:inf);
    (* type="instance" *) parameter real ratio2_8  = 6.309573 from (0:inf);
    (* type="instance" *) parameter real ratio2_9  = 7.943282 from (0:inf);
    (* type="instance" *) parameter real ratio2_10 = 10.0     from (0:inf);
    (* type="instance" *) parameter real ratio2_11 = 12.58925 from (0:inf);
    (* type="instance" *) parameter real ratio2_12 = 15.84893 from (0:inf);

    // op-amps as each stage loads them: DC gain, gain-bandwidth (Hz), output
    // cubic coefficient (1/V^2), input offset (V), lead capacitance from each
    // output to the opposite input (F)
    (* type="instance" *) parameter real a0_1      = 1000     from (1:inf);
    (* type="instance" *) parameter real a0_2      = 1000     from (1:inf);
    (* type="instance" *) parameter real gbw1      = 300e6    from (0:inf);
    (* type="instance" *) parameter real gbw2      = 300e6    from (0:inf);
    (* type="instance" *) parameter real a3_1      = 0.1      from [0:inf);
    (* type="instance" *) parameter real a3_2      = 0.1      from [0:inf);
    (* type="instance" *) parameter real vos1      = 0;
    (* type="instance" *) parameter real vos2      = 0;
    (* type="instance" *) parameter real cf1       = 0.1e-12  from [0:inf);
    (* type="instance" *) parameter real cf2       = 0.1e-12  from [0:inf);

    // virtual-ground load of each stage to VSS: switches, op-amp input and
    // transconductor output (F, S)
    (* type="instance" *) parameter real cvg1      = 0.2e-12  from [0:inf);
    (* type="instance" *) parameter real cvg2      = 0.2e-12  from [0:inf);
    (* type="instance" *) parameter real gvg1      = 0        from [0:inf);
    (* type="instance" *) parameter real gvg2      = 0        from [0:inf);

    // offset loops: transconductance (S), current limit (A), input offset
    // (V), input capacitance (F); R3 per side slow and fast (ohm), the slow
    // line's capacitance per side and C0 differential (F)
    (* type="instance" *) parameter real gm1       = 0.69e-3  from (0:inf);
    (* type="instance" *) parameter real gm2       = 0.345e-3 from (0:inf);
    (* type="instance" *) parameter real imax1     = 40e-6    from (0:inf);
    (* type="instance" *) parameter real imax2     = 40e-6    from (0:inf);
    (* type="instance" *) parameter real vosgm1    = 0;
    (* type="instance" *) parameter real vosgm2    = 0;
    (* type="instance" *) parameter real cgm       = 1e-12    from [0:inf);
    (* type="instance" *) parameter real r3s       = 8.6e6    from (0:inf);
    (* type="instance" *) parameter real r3f       = 80e3     from (0:inf);
    (* type="instance" *) parameter real c3        = 0.25e-12 from [0:inf);
    (* type="instance" *) parameter real c0        = 20e-12   from (0:inf);

    // outputs: differential swing of each stage (V peak), output
    // resistance, VCM share of VDD and its source resistance, hold leakage
    // of C0 to VCM
    (* type="instance" *) parameter real vswing1   = 0.6      from (0:inf);
    (* type="instance" *) parameter real vswing2   = 0.6      from (0:inf);
    (* type="instance" *) parameter real rout      = 0.1      from (0:inf);
    (* type="instance" *) parameter real vcm_share = 0.3333   from (0:1);
    (* type="instance" *) parameter real rvcm      = 13e3     from (0:inf);
    (* type="instance" *) parameter real gleak     = 1e-13    from (0:inf);

    // widths of the smooth thresholds: logic pins (V), tap index (codes)
    (* type="instance" *) parameter real vlogic    = 0.02     from (0:inf);
    (* type="instance" *) parameter real wtap      = 0.05     from (0:0.2];

    // ---------------------------------------------------------------------
    // smooth functions
    // ---------------------------------------------------------------------
    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1.0 + tanh(x / width));
    endfunction

    // ratio at tap index t, clamped to 0..12; between two integers the
    // neighbours share the weight, and at an integer one tap has it all
    analog function real tap_ratio;
        input t, w, g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12;
        real t, w, g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12;
        tap_ratio = (1.0 - step(t - 0.5, w)) * g0
                  + (step(t - 0.5, w) - step(t - 1.5, w)) * g1
                  + (step(t - 1.5, w) - step(t - 2.5, w)) * g2
                  + (step(t - 2.5, w) - step(t - 3.5, w)) * g3
                  + (step(t - 3.5, w) - step(t - 4.5, w)) * g4
                  + (step(t - 4.5, w) - step(t - 5.5, w)) * g5
                  + (step(t - 5.5, w) - step(t - 6.5, w)) * g6
                  + (step(t - 6.5, w) - step(t - 7.5, w)) * g7
                  + (step(t - 7.5, w) - step(t - 8.5, w)) * g8
                  + (step(t - 8.5, w) - step(t - 9.5, w)) * g9
                  + (step(t - 9.5, w) - step(t - 10.5, w)) * g10
                  + (step(t - 10.5, w) - step(t - 11.5, w)) * g11
                  + step(t - 11.5, w) * g12;
    endfunction

    // op-amp output: y = x - a3*x^3, written as a tanh so that it stays
    // monotonic, then a soft clip at the swing
    analog function real amp_out;
        input x, a3, vsw;
        real x, a3, vsw, vk, y, q;
        begin
            if (a3 > 1e-9) begin
                vk = 1.0 / sqrt(3.0 * a3);
                y = vk * tanh(x / vk);
            end else
                y = x;
            q = (y / vsw) * (y / vsw);
            amp_out = y / pow(1.0 + q * q * q * q, 0.125);
        end
    endfunction

    real vdd, vcm, code, fast, hold;
    real g1, g2, r1_1, r2_1, r1_2, r2_2;
    real tau1, tau2, y1, y2, i1, i2, gsec, csec, gfast, gswitch;
    genvar k;

    analog begin
        // ---------------------------------------------------------------------
        // control pins
        // ---------------------------------------------------------------------
        vdd  = V(VDD, VSS);
        code = 16 * step(V(GAIN4, VSS) - vdd / 2, vlogic)
             +  8 * step(V(GAIN3, VSS) - vdd / 2, vlogic)
             +  4 * step(V(GAIN2, VSS) - vdd / 2, vlogic)
             +  2 * step(V(GAIN1, VSS) - vdd / 2, vlogic)
             +      step(V(GAIN0, VSS) - vdd / 2, vlogic);
        fast = step(V(FAST, VSS) - vdd / 2, vlogic);
        hold = step(V(HOLD, VSS) - vdd / 2, vlogic);

        // ---------------------------------------------------------------------
        // common mode
        // ---------------------------------------------------------------------
        I(VCM, VSS) <+ (V(VCM, VSS) - vcm_share * vdd) / rvcm;
        vcm = V(VCM, VSS);

        // ---------------------------------------------------------------------
        // ladders, gain R2/R1: Chu et al., section II.A, eq. (1)
        // ---------------------------------------------------------------------
        // Stage 1 takes tap min(code, 12), stage 2 tap max(code - 12, 0);
        // codes 25 to 31 act as 24.
        g1 = tap_ratio(code, wtap, ratio1_0, ratio1_1, ratio1_2, ratio1_3, ratio1_4,
                       ratio1_5, ratio1_6, ratio1_7, ratio1_8, ratio1_9, ratio1_10,
                       ratio1_11, ratio1_12);
        g2 = tap_ratio(code - 12, wtap, ratio2_0, ratio2_1, ratio2_2, ratio2_3, ratio2_4,
                       ratio2_5, ratio2_6, ratio2_7, ratio2_8, ratio2_9, ratio2_10,
                       ratio2_11, ratio2_12);
        r1_1 = rt1 / (1.0 + g1);
        r2_1 = rt1 - r1_1;
        r1_2 = rt2 / (1.0 + g2);
        r2_2 = rt2 - r1_2;

        // each string runs from an input to the opposite output
        I(INP, T1P)  <+ V(INP, T1P) / r1_1;
        I(T1P, S1N)  <+ V(T1P, S1N) / r2_1;
        I(INN, T1N)  <+ V(INN, T1N) / r1_1;
        I(T1N, S1P)  <+ V(T1N, S1P) / r2_1;
        I(S1P, T2P)  <+ V(S1P, T2P) / r1_2;
        I(T2P, OUTN) <+ V(T2P, OUTN) / r2_2;
        I(S1N, T2N)  <+ V(S1N, T2N) / r1_2;
        I(T2N, OUTP) <+ V(T2N, OUTP) / r2_2;

        // The transconductor's current reaches the tap through the switch,
        // so Ron adds to R2 in the offset loop: T = Gm*(R2 + Ron*(1 + R2/R1)).
        I(T1P, VG1P) <+ V(T1P, VG1P) / ron1;
        I(T1N, VG1N) <+ V(T1N, VG1N) / ron1;
        I(T2P, VG2P) <+ V(T2P, VG2P) / ron2;
        I(T2N, VG2N) <+ V(T2N, VG2N) / ron2;

        // lead capacitors across R2
        I(VG1P, S1N)  <+ ddt(cf1 * V(VG1P, S1N));
        I(VG1N, S1P)  <+ ddt(cf1 * V(VG1N, S1P));
        I(VG2P, OUTN) <+ ddt(cf2 * V(VG2P, OUTN));
        I(VG2N, OUTP) <+ ddt(cf2 * V(VG2N, OUTP));

        // virtual-ground load
        I(VG1P, VSS)  <+ gvg1 * V(VG1P, VSS) + ddt(cvg1 * V(VG1P, VSS));
        I(VG1N, VSS)  <+ gvg1 * V(VG1N, VSS) + ddt(cvg1 * V(VG1N, VSS));
        I(VG2P, VSS)  <+ gvg2 * V(VG2P, VSS) + ddt(cvg2 * V(VG2P, VSS));
        I(VG2N, VSS)  <+ gvg2 * V(VG2N, VSS) + ddt(cvg2 * V(VG2N, VSS));

        // ---------------------------------------------------------------------
        // op-amps, one pole: A(s) = a0 / (1 + s*a0/(2*pi*gbw))
        // ---------------------------------------------------------------------
        // The ladder closes the loop with the feedback factor R1/(R1 + R2)
        // (the source resistance counts in R1), so each stage's pole sits
        // near gbw*R1/(R1 + R2).
        tau1 = a0_1 / (`M_TWO_PI * gbw1);
        tau2 = a0_2 / (`M_TWO_PI * gbw2);
        I(X1, VSS) <+ V(X1, VSS) - a0_1 * (V(VG1P, VG1N) + vos1);
        I(X1, VSS) <+ ddt(tau1 * V(X1, VSS));
        I(X2, VSS) <+ V(X2, VSS) - a0_2 * (V(VG2P, VG2N) + vos2);
        I(X2, VSS) <+ ddt(tau2 * V(X2, VSS));

        // outputs about VCM: cubic a3, then the swing
        y1 = amp_out(V(X1, VSS), a3_1, vswing1);
        y2 = amp_out(V(X2, VSS), a3_2, vswing2);
        I(S1P, VSS)  <+ (V(S1P, VSS) - vcm - y1 / 2) / rout;
        I(S1N, VSS)  <+ (V(S1N, VSS) - vcm + y1 / 2) / rout;
        I(OUTP, VSS) <+ (V(OUTP, VSS) - vcm - y2 / 2) / rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - vcm + y2 / 2) / rout;

        // ---------------------------------------------------------------------
        // offset loops: Chu et al., section II.C, eqs. (4) to (8)
        // ---------------------------------------------------------------------
        // Low-pass R3 per side into C0, omega0 = 1/(2*R3*C0), eq. (6). R3f
        // joins R3s at the far end in fast mode, and HOLD opens both there,
        // so C0 holds.
        gsec    = `R3_SECTIONS / r3s;
        csec    = c3 / `R3_SECTIONS;
        gfast   = fast / r3f;
        gswitch = 1.0 - hold;
        I(S1P, R1P[1])  <+ gsec * V(S1P, R1P[1]);
        I(S1N, R1N[1])  <+ gsec * V(S1N, R1N[1]);
        I(OUTP, R2P[1]) <+ gsec * V(OUTP, R2P[1]);
        I(OUTN, R2N[1]) <+ gsec * V(OUTN, R2N[1]);
        for (k = 2; k <= `R3_SECTIONS; k = k + 1) begin
            I(R1P[k - 1], R1P[k]) <+ gsec * V(R1P[k - 1], R1P[k]);
            I(R1N[k - 1], R1N[k]) <+ gsec * V(R1N[k - 1], R1N[k]);
            I(R2P[k - 1], R2P[k]) <+ gsec * V(R2P[k - 1], R2P[k]);
            I(R2N[k - 1], R2N[k]) <+ gsec * V(R2N[k - 1], R2N[k]);
        end

        // strip capacitance, half of a strip's at the far end
        for (k = 1; k <= `R3_SECTIONS; k = k + 1) begin
            I(R1P[k], VSS) <+ ddt(csec * (k < `R3_SECTIONS ? 1.0 : 0.5) * V(R1P[k], VSS));
            I(R1N[k], VSS) <+ ddt(csec * (k < `R3_SECTIONS ? 1.0 : 0.5) * V(R1N[k], VSS));
            I(R2P[k], VSS) <+ ddt(csec * (k < `R3_SECTIONS ? 1.0 : 0.5) * V(R2P[k], VSS));
            I(R2N[k], VSS) <+ ddt(csec * (k < `R3_SECTIONS ? 1.0 : 0.5) * V(R2N[k], VSS));
        end

        // fast path and hold switch at the far end
        I(S1P, R1P[`R3_SECTIONS])  <+ gfast * V(S1P, R1P[`R3_SECTIONS]);
        I(S1N, R1N[`R3_SECTIONS])  <+ gfast * V(S1N, R1N[`R3_SECTIONS]);
        I(OUTP, R2P[`R3_SECTIONS]) <+ gfast * V(OUTP, R2P[`R3_SECTIONS]);
        I(OUTN, R2N[`R3_SECTIONS]) <+ gfast * V(OUTN, R2N[`R3_SECTIONS]);
        I(R1P[`R3_SECTIONS], LP1P) <+ gswitch * V(R1P[`R3_SECTIONS], LP1P);
        I(R1N[`R3_SECTIONS], LP1N) <+ gswitch * V(R1N[`R3_SECTIONS], LP1N);
        I(R2P[`R3_SECTIONS], LP2P) <+ gswitch * V(R2P[`R3_SECTIONS], LP2P);
        I(R2N[`R3_SECTIONS], LP2N) <+ gswitch * V(R2N[`R3_SECTIONS], LP2N);

        // C0 across the pair, the transconductor's input on each side, and
        // a small leak to VCM that also keeps a held node's DC defined
        I(LP1P, LP1N) <+ ddt(c0 * V(LP1P, LP1N));
        I(LP2P, LP2N) <+ ddt(c0 * V(LP2P, LP2N));
        I(LP1P, VSS)  <+ ddt(cgm * V(LP1P, VSS));
        I(LP1N, VSS)  <+ ddt(cgm * V(LP1N, VSS));
        I(LP2P, VSS)  <+ ddt(cgm * V(LP2P, VSS));
        I(LP2N, VSS)  <+ ddt(cgm * V(LP2N, VSS));
        I(LP1P, VCM)  <+ gleak * V(LP1P, VCM);
        I(LP1N, VCM)  <+ gleak * V(LP1N, VCM);
        I(LP2P, VCM)  <+ gleak * V(LP2P, VCM);
        I(LP2N, VCM)  <+ gleak * V(LP2N, VCM);

        // The transconductor sinks i from VGP and sources it into VGN, with
        // Gm = 2i/Vd, so T = Gm*R2 (beta*R2/R4 in the reference) plus the
        // switch's share, and the corner is (1 + T)*omega0, eq. (8); the DC
        // gain falls to G/(1 + T), eq. (10).
        i1 = imax1 * tanh(gm1 * (V(LP1P, LP1N) + vosgm1) / (2 * imax1));
        i2 = imax2 * tanh(gm2 * (V(LP2P, LP2N) + vosgm2) / (2 * imax2));
        I(VG1P, VSS) <+  i1;
        I(VG1N, VSS) <+ -i1;
        I(VG2P, VSS) <+  i2;
        I(VG2N, VSS) <+ -i2;
    end
endmodule
