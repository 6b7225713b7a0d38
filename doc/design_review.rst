.. ---------------------------------------------------------------------------
.. design_review.rst  design-review findings and their coverage
.. ---------------------------------------------------------------------------

Design review
=============

Before design work began, concrete cases were worked through the plan by hand and with
small numeric models. A second reading of the plan against the
specification added two cases (R2-1, R2-2), and a reading of the first cut's simulation
records added four more (R3-1 to R3-4), and the sequencer's self-checking bench two
(R4-1, R4-2). A reading of the landed work against its netlists, extractions, logs and
records added R5-1 to R5-22. Each finding below gives the failing case,
its severity, the fix carried into the design, and the test or run that now covers it.

The table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Make-before-break took the old tap from the registered code, which sits at its
       reset value with RSTN low: static benches ran with the code-0 tap closed beside the
       chosen one, so code 24 read 16 to 18 dB per stage.
     - serious
     - SEL decodes the GAIN pins directly in reset; out of reset the old tap is added for
       one clock by a flag that reset clears.
     - Every static bench (ac, offset, noise, dcoc, hd3) prints the closed taps per stage
       and fails unless exactly one is closed; ``cosim_proof`` checks the overlap of one
       clock in a transient. Logic bench (row ``logic_bench``): cases ``reset_time0`` and
       ``reset_codes`` (one-hot SEL per stage in reset with no clock, at time 0 and for all
       32 codes) and ``make_before_break`` (two taps for exactly one clock).
   * - DR2
     - HD3 was budgeted with the loop gain at 1 MHz; the third harmonic sees the smaller
       loop gain at 3 MHz, so a -30 dBc output stage gives -44 to -41 dBc.
     - serious
     - Op-amp open-loop HD3 at most -40 dBc at 0.3 Vpk, 1 MHz, into its real load at
       slow_cold, with output branches of at least 0.45 mA per side.
     - Row ``opamp_hd3_open_loop`` (``opamp_ol.hd3ol_dbc``, at most -40 dBc at every
       corner); row ``hd3_48db`` at every corner.
   * - DR3
     - Absolute gain had no budget: a simple two-stage op-amp loaded by the next ladder
       has 40 to 49 dB of loaded gain, and code 24 reads 1.6 to 2.8 dB low.
     - serious
     - Cascoded first stage, loaded A0 of at least 58 dB at tt; stage 2 uses a 40 kOhm
       ladder to lighten stage 1's load.
     - Rows ``opamp_loaded_gain`` (52 dB, every corner) and ``opamp_loaded_gain_typ``
       (58 dB, tt); ``stability`` prints each stage's loop gain at 1 kHz; ``ac`` prints
       the gain of every code; ``function`` rows.
   * - DR4
     - With both outputs high the ladder lifts the virtual ground beyond the PMOS pair's
       reach; the second stage stays off and the state holds.
     - serious
     - Output-CM clamp in the op-amp pulls the outputs down whatever the first stage does.
     - ``startup`` row at codes 0 and 12; row ``latch_high_start``: an operating point
       started with every output at 1.1 V must return to within 50 mV of VCM.
   * - DR5
     - A hard fast-to-slow switch freezes the 1 MHz ripple on C0; the transconductor turns
       it into a DC step of up to 0.3 V at the output, decaying for 25 to 40 us.
     - serious
     - The R3f switch gate glides off through subthreshold over several microseconds.
     - ``function`` prints ``handover_mv``; ``filter_blk`` prints ``glide_us``.
   * - DR6
     - Fast settling at slow_cold counted only the resistor spread; the filter constant is
       1.6 times typical and settling reached 3.1 to 3.2 us with T = 10.
     - moderate
     - R3f near 80 kOhm; per-stage fast corner at least 420 kHz at slow_cold; T at least
       12 at every corner as the design target.
     - ``settle`` at every corner (``settling_fast``); ``dcoc`` (``dcoc_loop_gain``).
   * - DR7
     - T measured from DC gains with HOLD = 1 leaves the LPF node floating and reads T low.
     - moderate
     - T = G(1 MHz)/G(DC) - 1 in slow mode from AC analyses only.
     - ``dcoc`` bench method.
   * - DR8
     - Test mode frozen at a low code and read at 48 dB leaves mismatch offsets
       uncancelled; about a fifth of parts clip.
     - moderate
     - The tester freezes at code 24 and walks the codes down.
     - ``testmode`` bench; ``make testmode-mismatch`` runs it over 10 fixed-seed samples at
       tt and slow_cold, recorded in ``doc/testmode_mismatch.md``: every sample within
       0.3 dB, worst 0.194 dB (tt sample 4).
   * - DR9
     - Leaving test mode started no fast window; stage 2 stayed saturated for 150 to
       230 us.
     - moderate
     - The synchronised fall of TEST loads the fast-window counter.
     - In the RTL; ``cosim_proof`` shows a fast window after the fall of TEST (row
       ``cosim_transient``); logic bench case ``test_mode`` (row ``logic_bench``).
   * - DR10
     - Function bench slots of 4 us put fast mode inside the DFT window.
     - moderate
     - Slots of 14 us: FASTCNT = 60, the glide, 1 us, then a 2 us detrended window.
     - ``function`` bench design.
   * - DR11
     - The 0 dB stability fix lived outside the op-amp, so the op-amp alone showed 27 to
       48 degrees of margin.
     - moderate
     - Cf of 0.1 pF inside the op-amp cell.
     - ``opamp_loop`` (``opamp_pm``, on the extracted op-amp in
       ``signoff/pga_opamp.toml``); ``stability`` at codes 0, 12 and 24
       (``pm_differential``, ``pm_differential_typ``).
   * - DR12
     - Synthesised logic as transistors in every static bench breaks the CPU budget.
     - moderate
     - Static benches hold the control nets with kit tie cells from the RTL's decode; the
       logic runs through d_cosim where it acts.
     - CPU-minutes of the whole run stated in the README.
   * - DR13
     - A 285 Ohm segment of at least 2 squares is impossible in one strip.
     - moderate
     - Short segments from parallel strips.
     - Row ``ladder_ratio`` (``ladder_blk.ratio_err_db``); row ``step_error``.
   * - R2-1
     - GAIN, TEST and RSTN have no timing to CLK. A GAIN change at a CLK edge can be
       captured by the history flops while the compare path still sees the old code, so
       no fast window starts and the 0 to 48 dB step takes about 154 us.
     - serious
     - GAIN, TEST and the reset release are each synchronised by two flops; a code is
       accepted when two successive samples agree, and SEL and the counter load follow
       the accepted code. The pins are decoded directly only in reset.
     - In the RTL; ``cosim_proof`` changes GAIN right at a CLK edge and sees the full
       fast window (row ``cosim_transient``); logic bench cases ``edge_change`` and
       ``double_change`` (row ``logic_bench``).
   * - R2-2
     - In test mode the outputs move about 0.15 V from C0, so the off switches no longer
       sit at Vds = 0. An error of 2 fC on stage 1's C0 already costs the 0.3 dB limit;
       with readings milliseconds apart at 85 C, leakage can exceed that.
     - moderate
     - C0 leakage measured at fast_hot with the outputs displaced both ways; the datasheet
       states the longest hold time from it.
     - Row ``test_mode_hold`` (``filter_blk.hold_ms``, at least 1 ms at every corner),
       and row ``test_mode_hold_stage`` for the whole stage (R3-2, R3-4).
   * - R3-1
     - In the 30-sample offset run the output common mode read 0.280 V at slow_cold
       (VCM 0.36 V) and 0.497 V at fast_hot (VCM 0.44 V). At 0.28 V with 0.15 V peak per
       side the output NMOS leaves saturation.
     - serious
     - The CMFB pair is undegenerated and wide, on split tails tied by 330 Ohm, and the
       sink mirror uses L 0.5 fingers, so a mirror mismatch moves the output common mode
       by millivolts.
     - Row ``output_cm_mismatch`` (``offset.vcm_err_mv``, at most 30 mV in every one of 30
       samples at tt, slow_cold and fast_hot); the hd3 bench once on the worst sample
       (-70.5 dBc at slow_cold, schematic); rows
       ``latch_high_start`` and ``pm_common_mode``.
   * - R3-2
     - Test mode with the outputs displaced 0.15 V: the off R3 switches at C0 leaked 5 pA
       at fast_hot (0.40 ms for 2 fC) and 44 pA at ff, 1.08 V, 85 C (0.046 ms).
     - moderate
     - T-switches in both R3 paths, their middle node tied to VCM in HOLD, and one narrow
       inner switch at C0.
     - Row ``test_mode_hold`` at every corner; ``make crossings`` at the crossing corners
       (``doc/crossings.md``).
   * - R3-3
     - Each 10 pF half of C0 was one 81.6 um cmim, beyond the model's 75 um.
     - minor
     - Four 5 pF units of 57.68 um, placed 2 x 2 on a common centroid.
     - ``filter_blk`` (``c0_pf``); rows ``test_mode_gain`` and ``pm_dcoc``.
   * - R3-4
     - The filter-only hold row missed the transconductor's gate tunnelling current on the
       floating C0 (50 to 290 pA): C0 moved 2 fC in 0.18 to 0.36 ms, and its common mode
       ran away at up to 500 mV/ms.
     - serious
     - Constant-current PMOS followers at the transconductor's inputs, so both gates see
       one Vsg, and 1 pF cmim from each input to VSS for the common mode. The followers
       raise the input noise of the stretch row.
     - Row ``test_mode_hold_stage`` (``hold_stage.hold_ms``, at least 1 ms at every
       corner); row ``test_mode_gain``.
   * - R4-1
     - A GAIN change within the last three clocks before the synchronised reset release
       moved SEL from the pins to the lagging accepted code and back: new tap, old tap,
       both, new tap, the first step without overlap.
     - moderate
     - SEL takes the pins only until the first CLK edge after RSTN rises, and that edge
       loads the accepted code from the same pins, so SEL does not move there. Changes
       are accepted two clocks later, each with one clock of overlap.
     - Logic bench case ``release_overlap`` and the random sequence (row ``logic_bench``).
   * - R4-2
     - The synchroniser compared raw samples, so pins moving 10, 25, 26 were accepted one
       clock later than 10, 24, 24, although 25 to 31 act as 24.
     - minor
     - The synchroniser compares clamped samples.
     - Logic bench case ``clamp`` and the random sequence (row ``logic_bench``).
   * - R5-1
     - Input-referred noise of the stretch row 36.2 nV/rtHz at tt and 37.9 at slow_cold,
       against 15: the stage-1 transconductor's constant-current input followers alone gave
       19.2 nV/rtHz each.
     - serious (stretch)
     - The stage-1 transconductor was redesigned: followers at 115 uA with their drains
       held at a fixed distance from their sources, so both gate currents stay equal on a
       held C0; output copies at one eighth of the shunt current with the degeneration cut
       to one eighth; long-L output sources at low gm/ID that mirror the mean of the
       copies; 10 pF on each input for the held common mode. 14.0 nV/rtHz at tt and at most
       14.3 at the corners; hold keeps at least 1.9 ms.
     - Rows ``noise_stretch`` (every corner), ``noise_typ`` (15 nV/rtHz at tt) and
       ``gm_output_noise`` (the transconductor's own output noise current at 1 MHz on
       ``gm_blk``, at most 8 pA/rtHz at every corner); ``test_mode_hold`` and
       ``test_mode_hold_stage`` at every corner; the hold rows at fast_hot_low and
       ff_wcs_hot on ``records/crossings.toml`` (2.30 ms worst); ``latch_high_start``; the
       contribution tables in ``doc/failures.md``.
   * - R5-2
     - The start-up figure measured each output against its own final value, so a PGA whose
       outputs stayed at a rail read 0 us and passed.
     - serious
     - The figure is the time from VDD at 90 % until the output common mode is within 20 mV
       of VCM and the differential output within 20 mV of zero, staying there; a run that
       never gets there reads its whole transient, which ends 15 us after VDD reaches 90 %.
     - Row ``startup`` at codes 0 and 12; ``tests/test_post.py`` cases of a run stuck 0.4 V
       from VCM, a differential output settled at 30 mV, and a late common mode in both
       orders.
   * - R5-3
     - The model's one compared figure, the gain at 1 MHz and 48 dB, moves by about 0.16 dB
       for everything except the tap ratios: Gm twice, C0 halved, A0 twice or a flipped
       loop sign all stayed inside 0.5 dB.
     - moderate
     - The model bench also compares the slow and fast high-pass corners at 48 dB, taken 3
       dB under the passband peak, and the -3 dB bandwidth with the transistors. Known-answer tests run the compiled model with set parameters.
     - Rows ``model_corner_slow``, ``model_corner_fast`` and ``model_bandwidth`` (each
       within 10 % at every corner); ``tests/test_model_va.py``: DC gain G/(1+T), an op-amp
       offset divided by (1+T) in both signs, the corner (1+T)/(4 pi R3 C0) in slow and
       fast mode, and the 1 MHz gain with finite A0 and with finite GBW. A flipped loop
       sign, C0 halved and GBW doubled in the model were each caught by these tests.
   * - R5-4
     - The model records took the fast-mode corner 3 dB under the 1 MHz gain, which lies on
       the high-pass skirt, and read 711 kHz at tt where the two-stage cascade's corner is
       near 1.1 MHz.
     - minor
     - Corners and bandwidth are taken from the passband peak, and the model's HD3 stands
       beside the transistor hd3 bench at each corner.
     - ``make model-records`` (``doc/model_records.md``); datasheet section 6.
   * - R5-5
     - The model fault ``tap_decode_swap`` moves only the transistor side, so no planted
       circuit fault moved a figure of the model.
     - moderate
     - A second circuit fault, ``gm_degeneration_long``: the degeneration strips of pga_gm
       sized for eight strips in parallel while four are drawn, so Rdeg doubles and Gm and
       T halve. The model takes Gm from its block simulation, so its high-pass corners fall
       too.
     - The fault is caught on row ``dcoc_loop_gain`` (14.9 to 7.5 at tt); ``make
       model-records`` runs the model bench on a patched copy and records the model figures
       that moved (``doc/model_records.md``, section 2).
   * - R5-6
     - At the first clock edge after RSTN rose, code_q was loaded from the raw GAIN pins
       with no agreement, and the stage-2 decoder gave no tap for 25 to 31: a change from
       15 to 16 with 1 ns of skew across that edge put code 24 on SEL with no overlap for
       four clocks, and code 27 left stage 2 open loop. This replaces the fix of R4-1.
     - serious
     - Both decoders give exactly one tap per stage for every value; code_q takes only the
       first agreeing pair of synchronised samples, and the pin decode stays closed beside
       the first registered taps for one clock.
     - Logic bench cases ``handover_skew`` (8 code pairs, edges 1 to 8, three bit orders,
       four lead times, 1 ns skew, continuous monitor; the earlier RTL failed it 7026
       times), ``reset_codes`` and ``release_overlap`` (row ``logic_bench``).
   * - R5-7
     - SEL and FAST were combinational decodes of multi-bit state, so make-before-break and
       one closed tap held only in zero-delay simulation (24 to 7 could pass through 31;
       FAST could glitch on 128 to 127).
     - serious
     - SEL1, SEL2 and FAST come from registers of their own; the pin decode serves only the
       reset and the hand-over.
     - Logic bench case ``glitch_free``, also on the routed netlist (rows ``logic_bench``,
       ``logic_routed``); the flow bench checks that each SEL bit's cone holds only its own
       register and the hand-over terms.
   * - R5-8
     - A TEST pulse shorter than one clock froze the loops with no fast window after it,
       and a TEST pulse inside a running window gave FASTCNT + 1 periods.
     - moderate
     - A catcher flop holds any TEST pulse until a clock edge sees it, and TEST high
       empties the counter, so every fall of TEST is followed by exactly FASTCNT periods.
     - Logic bench cases ``test_short`` (pulses from 0.2 ns) and ``test_in_window``.
   * - R5-9
     - The reset test sampled the outputs only after clock edges and never released reset
       without a clock.
     - moderate
     - A monitor samples every 1 ns and at every output change; phases with no clock at all
       and with the clock stopped during reset.
     - Rows ``logic_reset`` and ``logic_routed_reset``; the log parser requires every
       phase.
   * - R5-10
     - ``flow.drc_violations`` counted only the router's own check; the kit's KLayout deck
       was never run, and the decap cells had been removed for rule M1.b.
     - serious
     - The flow runs the platform's DRC deck on the routed sequencer and counts every item,
       density included, into the row. The block is filled first: the kit's Activ, GatPoly
       and TopMetal fill inside a temporary seal-ring frame, and square tiles on Metal1 to
       Metal5 at the deck's filler rules (every layer 35 to 50 %). The decap cells are back
       in the fill, and the router and the deck both pass with them. Timing does not see
       the fill's capacitance.
     - Row ``flow_violations`` (router 0, deck 0); the flow bench prints the density per
       layer; ``tests/test_flow.py`` (deck report by rule, density report, fill spacing on
       a test block).
   * - R5-11
     - ``slack.tcl`` printed the corner's label, not the Liberty it had loaded.
     - moderate
     - The Liberty files and libraries are printed per corner, and the parser requires
       exactly the corner's own standard-cell library.
     - Rows ``flow_setup_*`` and ``flow_hold_*``; ``tests/test_flow.py``.
   * - R5-12
     - The SDC gave GAIN, TEST and RSTN input delays from CLK, although they are
       asynchronous.
     - minor
     - They are false paths into the first synchroniser stages, the clear pins and the
       reset-only paths; any other timed path from them fails the report.
     - Flow bench; ``tests/test_flow.py``.
   * - R5-13
     - Hold slack at the fast corner was 0.198 ns against a repair margin of 0.2 ns.
     - minor
     - HOLD_SLACK_MARGIN of 0.4 ns, with the repair's buffer budget raised to 60 %; the
       flow bench names the worst hold path's endpoints.
     - Rows ``flow_hold_slow`` and ``flow_hold_fast``.
   * - R5-14
     - In the op-amp layout the channel router put the two nets of each pair at different
       heights: OUTN had 307 um of Metal3 and 86 crossings against OUTP's 202 um and 28,
       and INP coupled 7.46 fF to sns against INN's 2.21 fF.
     - moderate
     - A hand-written track table per channel with both nets of a pair at one height and
       shared nets on the axis; the net-sorting router is gone. OUTP and OUTN now have
       121.8 um of Metal3 and 11 crossings each, and INP and INN couple 0.50 fF each to
       sns.
     - ``signoff run signoff/pga_opamp.toml`` (drc, lvs, pex, ``opamp_pm``); every op-amp
       row of ``signoff/driftcancel.toml`` on the new extraction.
   * - R5-15
     - OUTP and OUTN were 0.3 um wide for 600 uA (about 2 mA/um) with single vias and a 100
       um detour.
     - serious
     - 1.2 um Metal3 straps with 2 x 2 via arrays, joined directly between mp2 and mn2.
     - DRC and LVS of ``signoff/pga_opamp.toml``. No check in the flow judges current
       density, so the widths hold by construction.
   * - R5-16
     - Only the input pair was common-centroid; the loads, the sinks and the CMFB pair sat
       up to 49 um apart.
     - moderate
     - Common-centroid unit arrays around their references: mplp/mpln and mpcp/mpcn,
       mncp/mncn, mnsp/mnsn, mpcs/mpcr.
     - LVS (the units merge into the schematic's devices); row ``output_cm_mismatch``.
   * - R5-17
     - The odd-finger pairs mncp/mncn and mpcta/mpctb were mirrored, so their source and
       drain order differed.
     - minor
     - No transistor is mirrored; every pair is translated.
     - LVS.
   * - R5-18
     - Each rppd segment adds about 70 Ohm of end resistance, so the segmented rb1, rb2 and
       sense resistors read 1.05 to 1.2 % high in the extraction.
     - minor
     - The schematic lists the same segments with matching lengths; each total agrees with
       the single resistor within 0.1 % over temperature.
     - LVS; ``opamp_pm`` and the op-amp rows.
   * - R5-19
     - No guard ring around the input pair or between the output stage and the first stage;
       IB and VCM pins inside the cell.
     - minor
     - A VSS ring around the input pair, VSS guard stripes between the output columns and
       the first stage, every port on the cell edge; ``make layout`` runs in the
       environment that ``.ci/run`` builds.
     - DRC and LVS of ``signoff/pga_opamp.toml`` in CI.
   * - R5-20
     - The whole sign-off took 202 CPU-minutes against a budget of 180; the test-mode
       transient alone took 17.7 minutes per corner.
     - moderate
     - The test-mode transient acquires with FASTCNT = 100, freezes at 12 us and reads 0.7
       and 0.6 us levels (106 to 45.5 us); the function bench's slots are 12 us (71 to 60.5
       us) and the start-up transient ends at 24 us (30 us before).
     - CPU-minutes of the CI run stated in the README; rows ``test_mode_gain``,
       ``function``, ``function_typ`` and ``startup``.
   * - R5-21
     - A transient with -3.5 mV per side at the source and code 0, logic acting, stopped at
       its first time points at tt, after rhigh warnings of voltages beyond vmax on R3s;
       +3.5 mV ran. d_cosim leaves every SEL low at the operating point, and with no tap
       closed the virtual grounds had no DC path, so the offset loop alone closed each op-amp
       with a loop gain near 1e9.
     - serious
     - Tap 0 also closes whenever no other SEL is high, so a stage without a selected tap
       runs at 0 dB and its virtual grounds keep a DC path.
     - The settle bench runs +10 mV and -10 mV per side as two runs (rows ``settling_fast``
       and ``settling_fast_negative``).
   * - R5-22
     - CM margin from the response to VCM: 65.5 degrees at fast_hot; the loop, opened
       inside the CMFB, had 49.7.
     - moderate
     - CMFB pair halved to 48 um; its gate capacitance lagged the sense node.
     - Row ``pm_common_mode``, double injection at two breaks.
