.. ---------------------------------------------------------------------------
.. design_review.rst  design-review findings and their coverage
.. ---------------------------------------------------------------------------

Design review
=============

Before design work began, concrete cases were worked through the plan by hand and with
small numeric models. A second reading of the plan against the
specification added two cases (R2-1, R2-2), and a reading of the first cut's simulation
records added four more (R3-1 to R3-4), and the sequencer's self-checking bench two
(R4-1, R4-2). Each finding below gives the failing case,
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
