# Design failures

Each entry gives the symptom, the cause and the fix. Figures are from schematic
simulations with the kit's models.

## Op-amp (pga_opamp)

- **Output common mode 28 mV off VCM.** The CMFB pair's current reaches the folding
  sinks through a mirror whose ratio was off by finger width and drain voltage. Equal
  finger widths, a cascoded mirror input, a dummy diode on the reference side and a
  trimmed ratio bring it to -14 to +5 mV over the corners.
- **Common-mode phase margin 25 degrees.** The mirror pole of the long-channel controlled
  sinks (about 115 MHz) sat inside the CM loop. L 0.26 sinks, a larger sense bypass and a
  15 kOhm resistor between the CMFB pair's split tails give 68 to 91 degrees.
- **Loaded A0 51.5 dB at fast_hot.** The first-stage output sat at only 0.40 V, so the NMOS
  cascode was in triode. An L 0.18 output NMOS lifts that node by about 50 mV; with L 0.75
  cascodes and 0.6 mA output branches A0 is 56.5 dB.
- **PMOS top loads at the edge of saturation.** Their cascode gate was only 0.2 V below the
  reference. The offset resistor went from 20 to 30 kOhm.
- **Rz hardly sets the margin.** With Rz bypassed the differential margin falls from 71.5
  to 58.1 degrees at tt (62.7 at slow_cold, 53.7 at fast_hot), still above the
  specification's 50 degrees, because Cf sets most of it. The planted Rz fault is judged
  against the 60 degree typical margin target instead.

## Offset-loop filter (pga_dcoc_filter)

- **Fast-to-slow onset 6 to 10 us.** After FAST fell the R3f gate had to fall from VDD to the
  switch's turn-off region before any glide began, which lengthened every fast window and
  forced 20 us slots in the function bench. A PMOS follower now pulls the gate within about
  50 ns to a knee set by a diode replica of the switch on a local VDD/3 node; the glide
  starts there. Onset is 0.14 to 0.54 us.
- **Glide 9.6 us at slow_cold.** The glide current came from a long-L PMOS, whose current
  falls at the cold, slow corner while the gate swing needed does not. The current is now a
  fraction of an rppd reference, which tracks cmim and the swing: 3.4 to 5.5 us.
- **Glide 1.3 us instead of 4.5 us.** The mirror ratio was set by channel length alone;
  output resistance and the length dependence of Vt put it far off W/L. One unit device
  (W 1 um, L 8 um) is used throughout, with ratios made of units in parallel or in series.
- **Local VDD/3 node 57 mV high.** The replica current fed in and the sink taking it back out
  did not match, and the difference flowed in the divider's 400 kOhm Thevenin resistance.
  L 8 units, a 200 kOhm Thevenin and a trimmed sink leave it 5 to 11 mV low.

## Transconductor (pga_gm)

- **Output common-mode current 17.7 uA.** The replica sink used 2.2 um fingers and the output
  sinks 8.8 um fingers, a 22 % narrow-width error. Equal finger widths give 0.01 uA at tt.

## Benches and co-simulation

- **Operating points with the co-simulated logic.** d_cosim sets no output at time 0, and a
  second analysis in the same ngspice run finds no Icarus ports ("mismatched input counts
  16/0", every output at 0 V). Static benches therefore hold the control nets with kit tie
  cells written from the RTL's own decode in reset (tools/seq_ties.py); every run with the
  logic acting holds exactly one transient, so the start-up bench runs codes 0 and 12 in
  two runs.
- **Start-up bench oscillating with every tap open.** The scripted decks included the
  co-simulation netlist with its image path still written as `$ROOT/...`, which only plain
  decks have expanded. Icarus found no image, every control net stayed at 0 V, the op-amps
  ran open loop and the outputs swung 1.6 Vppd. The scripts now write the absolute path and
  fail on a missing image or a port mismatch.
- **Common-mode loop read at the wrong point.** A break at the op-amp outputs leaves the CMFB
  loop, which senses inside the cell, closed; the first reading was the small ladder
  common-mode path (T = -0.03). The stability bench now injects in series with each op-amp's
  VCM input and takes T = H/(1 - H) from the sense node.
- **Operating points at slow_cold falling back to a transient one.** At -40 C the sparse
  solver's Newton, gmin and source stepping all failed on several static decks (singular
  matrices at the internal nodes of the 1 MOhm rhigh segments of R3s), and ngspice silently
  used a pseudo-transient whose C0 had not settled: one offset sample read 836 mV instead
  of 8.7 mV. Static decks now use KLU, 1000 DC iterations and a shunt on every node
  (100 GOhm where DC figures are read, 0.04 mV at the output; 1 GOhm in the AC-only
  scripted decks), and every static run fails if its log shows the transient fallback.
- **Offset bench input below 10 mV with mismatch.** The pins also carry the virtual
  grounds' offset, so scaling the source once from one operating point missed the 10 mV
  by up to 17 %. The source is now solved from two operating points.
