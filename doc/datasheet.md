# driftcancel datasheet

## 1. Description

driftcancel is one I or Q channel of the receive baseband of a direct-conversion
WLAN-class radio in IHP SG13G2. It is a fully differential programmable gain amplifier
from 0 to 48 dB in 2 dB steps. Two inverting resistive-feedback stages of 0 to 24 dB each
are built from tapped rppd strings, whose chosen tap reaches the op-amp's virtual ground
through an NMOS switch that carries no signal current. Each stage holds its own output
offset with a voltage-to-current loop: the output is low-pass filtered by R3 (rhigh) and
C0 (cmim), and a degenerated transconductor feeds the filtered output back as current
into the virtual ground. No external capacitor is needed. The loop bandwidth is switched
wide for a programmable time after each gain change and narrow afterwards, and a test
mode freezes both loops for the production tester. A SystemVerilog sequencer clocked at
20 MHz decodes the gain code and times the wide-bandwidth window.

## 2. Pins

The IP has the following pins.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | differential input, common mode VDD/3 |
| OUTP, OUTN | analog out | differential output, common mode VDD/3 |
| IBIAS | analog | bias reference, 10 uA drawn out of the pin by the system |
| VCM | analog out | VDD/3 reference (bypassed inside) |
| CLK | in | sequencer clock, 20 MHz |
| RSTN | in | asynchronous reset, active low |
| GAIN[4:0] | in | gain code, 2 dB per step; 25 to 31 act as 24 |
| TEST | in | frozen-offset test mode, active high |
| FASTCNT[7:0] | in | length of the fast window in clock periods; 0 keeps slow mode |

The analog core's control nets SEL1[12:0], SEL2[12:0] (one tap per stage), FAST and HOLD
are driven by the sequencer and are internal to the IP.

## 3. Operating conditions

The IP is specified over the following conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Bias current drawn from IBIAS | | 10 | | uA |
| Source impedance, per side | | 1 | | kOhm |
| Load, per side | | 2 kOhm and 100 fF | | |
| Clock | | 20 | | MHz |

## 4. Gain codes

The code is split between the stages so that stage 1 takes the gain first, which keeps
the input-referred noise low at high gain. Stage 1 uses tap min(code, 12) and stage 2
tap max(code - 12, 0), so the gain is 2 dB per code in every case.

Every gain figure of this datasheet is taken at the input pins INP and INN. The input
resistance per side is stage 1's R1 = 20 kOhm / (1 + G1), where G1 is stage 1's gain
as a ratio: about 10 kOhm at code 0 and about 1.2 kOhm from code 12 up. A source
resistance Rs per side lowers the gain by 20 log(1 + Rs/R1), so with the 1 kOhm source of
section 3 the steps of codes 0 to 12 are smaller than 2 dB and the gains from code 12 up
lose about 5 dB.

| Code | Stage 1 | Stage 2 | Gain (dB) |
|---|---|---|---|
| 0 to 12 | tap = code | tap 0 | 2 x code |
| 13 to 24 | tap 12 | tap = code - 12 | 2 x code |
| 25 to 31 | tap 12 | tap 12 | 48 |

## 5. Sequencer

The sequencer (rtl/dc_seq.sv) takes GAIN, TEST and the release of RSTN through two-flop
synchronisers, because the pins have no timing to CLK. A code is taken only when two
synchronised samples agree, and SEL1, SEL2 and FAST leave the sequencer from registers of
their own, so the taps never pass through a third code on the way, as long as every GAIN
bit changes within one clock period (50 ns) of the others; a wider skew can put an
intermediate code on the taps, with a fast window of its own. Its timing is given in
the following table, at 20 MHz. SEL reaches the pins within 2 ns of the clock edge at the
slow corner.

| Event | Response |
|---|---|
| RSTN low, with or without a clock | SEL decodes the GAIN pins directly, one tap per stage for every code 0 to 31, FAST low |
| RSTN rises | the code is taken at the fourth clock edge and the registered taps follow at the fifth; the pin decode stays closed beside them until the sixth edge (250 to 300 ns) |
| RSTN rises | a fast window of FASTCNT periods starts at the fifth edge (200 to 250 ns) |
| GAIN changes | the new tap closes 200 to 250 ns after the change and the old tap opens one period later (250 to 300 ns); FAST rises with the new tap |
| TEST rises | HOLD rises at once, FAST falls 100 to 150 ns later |
| TEST falls, after a pulse of any length | a fast window of exactly FASTCNT periods starts 200 to 250 ns after the fall |

FASTCNT is read without a synchroniser and must be held static while the clock runs.
FASTCNT = 0 gives slow mode only. GAIN must be held static for 300 ns after RSTN rises:
a change inside that time reaches SEL at once through the pin decode, with one tap
closed at every step but no overlap period. A tester waits 0.3 us after setting GAIN,
until the old tap has opened.

## 6. Offset loop and its modes

Each stage's loop gain is T = Gm x (R2 + Ron (1 + G)), where R2 is the feedback part of
the string at the stage's highest gain and Ron the tap switch, through which the
transconductor's current reaches the tap. T is 14.6 to 21.4 over tt, slow_cold and
fast_hot. The offset at the output is divided by about 1 + T, and each stage's signal
sees a high-pass corner near (1 + T) / (4 pi R3 C0), following "A CMOS Programmable Gain
Amplifier with a Novel DC-offset Cancellation Technique" (Chu et al.), section II.C. At
tt that is 7.4 to 8.3 kHz per stage in slow mode and 0.81 to 0.90 MHz in fast mode. The
two stages in cascade give the corners of the whole PGA at 48 dB, taken 3 dB under the
passband peak: 7.5 to 16.7 kHz in slow mode and 0.77 to 1.60 MHz in fast mode on the
transistors (model bench at tt, slow_cold and fast_hot in `make model-records`, schematic
blocks with the extracted op-amp), with the model within 4.3 % of them
(doc/model_records.md). The stage values are given in the
following table.

| Quantity | Stage 1 | Stage 2 | Unit |
|---|---|---|---|
| Transconductance Gm | 0.69 | 0.345 | mS |
| String total | 20 | 40 | kOhm |
| R3, slow mode | 8.6 | 8.6 | MOhm |
| R3 added in fast mode (parallel path) | 80 | 80 | kOhm |
| C0, differential | 20 | 20 | pF |

The sequencer sets the mode from the pins as follows.

| Mode | FAST | HOLD | Entered by | High-pass corner at 48 dB |
|---|---|---|---|---|
| Fast | 1 | 0 | a code change, the reset release, or the fall of TEST, for FASTCNT clocks | 1.0 MHz at tt (0.77 to 1.60 MHz) |
| Slow | 0 | 0 | the end of the fast window | 10 kHz at tt (7.5 to 16.7 kHz) |
| Hold | 0 | 1 | TEST high | none (C0 holds its charge) |

The fast path's switch gate glides off through subthreshold over several signal
periods, so R3 rises smoothly at the end of the fast window. A switch that opened at once
would freeze the 1 MHz ripple on C0 at a random phase and leave a DC step at the output.

## 7. Test mode and tester procedure

In test mode (TEST high) both R3 paths open and each C0 holds the offset correction that
the loop had reached. The stages are then DC-coupled with their offsets still cancelled,
and the tester can measure gain with DC levels. Because mismatch offsets at 48 dB would
drive a part into clipping if the loops were frozen at a low code, the loops are frozen at
code 24 and the codes are walked down.

The tester applies the following sequence. Times are from the testmode bench.

| Step | Pins | Time |
|---|---|---|
| 1 | CLK running, RSTN low, GAIN = 24, TEST = 0, FASTCNT = 100 (5 us fast window), input at 0 V differential | |
| 2 | RSTN high. The fast window runs, the fast path glides off, then slow mode | at least 12 us before step 3 |
| 3 | TEST high. HOLD rises at once, FAST is low within three clocks | 1 us before step 4 |
| 4 | For each code from 24 down to 0: set GAIN and apply level A, then level B | 1.3 us per code |
| 5 | TEST low. A fast window starts, and the loops take up the offset again | |

At each code two differential DC levels are applied at the source, +0.15 V / G(code) and
then -0.15 V / G(code), where G(code) is the gain from the source, so the output moves
0.15 V either way from its frozen point. Level A starts with the code and is held for
0.7 us, level B for 0.6 us, and the output is averaged over the last 0.2 us of each. The
old tap opens at most 0.3 us after GAIN changes, and the stage settles within 0.2 us
after that, so the first reading starts 0.5 us after the code is set. The last reading
of a code ends when the next code is set, at least 0.2 us before its tap closes. The DC gain
is the output step divided by the input step, measured at the pins. Each reading is held
to these limits:

| Reading | Limit |
|---|---|
| DC gain against the 1 MHz AC gain of the same code, slow mode | within 0.3 dB |
| Time from TEST high to the last reading | less than the hold time below |

The hold time is the shorter of two figures of the sign-off run, each the time until
leakage moves stage 1's C0 by 2 fC, which is 0.3 dB of test-mode gain at 48 dB. One
(test_mode_hold) takes the filter alone with its outputs displaced 0.15 V both ways. The
other (test_mode_hold_stage) takes the filter and the transconductor with C0 holding
50 mV and the outputs moved 0.15 V apart, together and apart. The whole walk of 25 codes
takes 32.5 us. The stage figure stops at its 5 ms transient, so 5 ms there means that the
2 fC were not reached within the run and the hold time is at least 5 ms.

<!-- hold begin -->
<!-- generated by tools/readme_table.py; do not edit -->

The hold time at each corner is given in the following table (CI run of .ci/run on a clean clone of commit ac3e1e2 with an empty HOME, 2026-12-24; the op-amp is its extracted layout in both stages, every other block a schematic).

| Corner | test_mode_hold (ms) | test_mode_hold_stage (ms) | Hold time (ms) |
|---|---|---|---|
| tt | 52.4 | 5 | 5 |
| slow_cold | 402 | 4.1 | 4.1 |
| fast_hot | 4.85 | 1.93 | 1.93 |
<!-- hold end -->

## 8. Results

<!-- results begin -->
<!-- generated by tools/readme_table.py; do not edit -->

Every row of the sign-off configurations is given in the tables below, with its limit, its worst figure and where that figure occurred. A status of "met" marks a figure whose bench holds only the extracted op-amp, "met on the schematic" one whose bench also holds schematic blocks. The model rows compare the model with the transistors, and the logic and flow rows come from the RTL in Icarus and the routed sequencer.

Configuration `signoff/driftcancel.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|G(k+1) - G(k) - 2 dB\| over the 24 steps, at 1 MHz, slow mode, at the input pins | at most 0.3 | 0.034836 | dB | fast_hot | 0.027867 | 0.034836 | met on the schematic |
| -3 dB bandwidth at the 48 dB code, with the extracted op-amp once it is drawn | at least 5 | 9.6952 | MHz | slow_cold | 9.6952 | 11.35 | met on the schematic |
| HD3 at the 48 dB code, 1 MHz, 0.6 Vppd differential output, from a transient | at most -46 | -70.888 | dBc | slow_cold | -76.822 | -70.888 | met on the schematic |
| stretch: HD3 at the 48 dB code, 1 MHz, 0.6 Vppd | at most -55 | -70.888 | dBc | slow_cold | -76.822 | -70.888 | met on the schematic (stretch) |
| \|output DC offset\| at the 48 dB code, untrimmed, 10 mV differential DC at the input pins, slow mode, every mismatch sample | at most 50 | 19.658 | mV | fast_hot sample 11 | 0.15012 | 19.658 | met on the schematic |
| mean VDD current over the last microsecond of a transient, clock running | at most 5 | 4.565 | mA | tt | 4.565 | 4.565 | met on the schematic |
| gain step 0 to 48 dB in fast mode, 10 mV differential DC at the input: time after the code change until the output stays within 20 mV of its final DC | at most 3 | 2.2083 | us | slow_cold | 1.0059 | 2.2083 | met on the schematic |
| test mode (R3 open, C0 holding): worst \|DC gain from two input levels - 1 MHz AC gain\| over the 25 codes | at most 0.3 | 0.099121 | dB | fast_hot | 0.020722 | 0.099121 | met on the schematic |
| stretch: input-referred noise at 1 MHz, 48 dB, slow mode, source resistors noiseless, from .noise | at most 15 | 14.271 | nV/rtHz | fast_hot | 14.002 | 14.271 | met on the schematic (stretch) |
| DC loop gain Gm*R2 of the DC-offset loop at the stage's highest gain, the smaller of the two stages | at least 10 | 14.414 |  | fast_hot | 14.414 | 16.827 | met on the schematic |
| differential loop phase margin of each stage's op-amp, worst over both stages at codes 0, 12 and 24 | at least 50 | 68.96 | deg | fast_hot | 68.96 | 76.452 | met on the schematic |
| common-mode feedback loop phase margin, worst over both op-amps, from the loop gain with the loop opened inside the CMFB path by double injection (not from the closed-loop response to VCM) | at least 50 | 54.638 | deg | fast_hot | 54.638 | 74.244 | met on the schematic |
| DC-offset loop phase margin in fast mode at the 48 dB code, worst over both stages | at least 60 | 81 | deg | fast_hot | 81 | 88.796 | met on the schematic |
| time from VDD reaching 90% until the output common mode is within 20 mV of VCM and the differential output within 20 mV of zero, and stays there; a run that never gets there counts its whole transient | at most 10 | 0 | us | tt | 0 | 0 | met on the schematic |
| whole IP with its logic acting: codes stepped through the GAIN pins, worst \|gain at 1 MHz - 2*code dB\| from the transient | at most 0.5 | 0.12511 | dB | tt | 0.12511 | 0.12511 | met on the schematic |
| whole IP with its logic acting, at every corner | at most 1 | 0.14434 | dB | fast_hot | 0.050952 | 0.14434 | met on the schematic |
| \|model gain - transistor gain\| at 1 MHz and the 48 dB code; model parameters from block simulations at the same corner | at most 0.5 | 0.0031909 | dB | slow_cold | 0.001038 | 0.0031909 | met on the schematic |
| failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations after detailed routing of the sequencer: the router's own check and the kit's KLayout DRC deck | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer at the slow Liberty corner, 5% derate, 50 ns clock | at least 0 | 37.756 | ns | tt | 37.756 | 37.756 | met |
| worst hold slack of the routed sequencer at the slow Liberty corner, 5% derate, 50 ns clock | at least 0 | 1.1125 | ns | tt | 1.1125 | 1.1125 | met |
| worst setup slack of the routed sequencer at the fast Liberty corner, 5% derate, 50 ns clock | at least 0 | 38.91 | ns | tt | 38.91 | 38.91 | met |
| worst hold slack of the routed sequencer at the fast Liberty corner, 5% derate, 50 ns clock | at least 0 | 0.4014 | ns | tt | 0.4014 | 0.4014 | met |
| \|I-channel gain - Q-channel gain\| at 1 MHz, slow mode, worst over the 25 codes, I and Q sharing one sequencer, every mismatch sample | at most 0.1 |  | dB |  |  |  | not measured |
| differential loop phase margin at typical, worst over both stages at codes 0, 12 and 24 | at least 60 | 73.031 | deg | tt | 73.031 | 73.031 | met on the schematic |
| operating point started with every output at 1.1 V: output common mode from VCM, code 0 | at most 50 | 3.834 | mV | slow_cold | 1.3553 | 3.834 | met on the schematic |
| op-amp open-loop HD3 at 0.3 Vpk differential, 1 MHz, into its stage-1 load | at most -40 | -49.912 | dBc | slow_cold | -51.73 | -49.912 | met |
| op-amp DC gain loaded by 1.05 kOhm per side | at least 52 | 58.474 | dB | fast_hot | 58.474 | 62.597 | met |
| op-amp DC gain loaded by 1.05 kOhm per side, typical | at least 58 | 60.779 | dB | tt | 60.779 | 60.779 | met |
| ladder tap ratios: worst step error with an ideal amplifier, 20 k and 40 k strings | at most 0.1 | 0.0044823 | dB | fast_hot | 4.8144e-05 | 0.0044823 | met on the schematic |
| d_cosim transient: reset decode, fast windows, make-before-break overlap and taps right | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| failed checks of the sequencer's testbench on the routed netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset on the routed netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| stage-1 transconductor alone: differential output noise current at 1 MHz into 100 ohm loads, inside the share of 15 nV/rtHz at the PGA input that the op-amp and ladder leave at fast_hot (8.7 pA/rtHz through 1.24 kOhm); the noise rows hold the total at every corner | at most 8 | 7.8776 | pA/rtHz | fast_hot | 6.0533 | 7.8776 | met on the schematic |
| input-referred noise at 1 MHz, 48 dB, slow mode, source resistors noiseless, from .noise, typical | at most 15 | 14.002 | nV/rtHz | tt | 14.002 | 14.002 | met on the schematic |
| \|output common mode - VCM\| at the 48 dB code in the offset bench, every mismatch sample | at most 30 | 13.169 | mV | fast_hot sample 6 | 0.063621 | 13.169 | met on the schematic |
| \|model - transistors\| of the slow-mode high-pass corner at 48 dB, 3 dB under the passband peak, over the transistors' figure | at most 10 | 3.3891 | % | slow_cold | 0.17106 | 3.3891 | met on the schematic |
| \|model - transistors\| of the fast-mode high-pass corner at 48 dB, 3 dB under the passband peak, over the transistors' figure | at most 10 | 4.0733 | % | tt | 0.62973 | 4.0733 | met on the schematic |
| \|model - transistors\| of the -3 dB bandwidth at 48 dB, slow mode, from the passband peak, over the transistors' figure | at most 10 | 1.4552 | % | fast_hot | 0.87463 | 1.4552 | met on the schematic |
| settling_fast with the input DC reversed (-10 mV per side at the source): time after the code change until the output stays within 20 mV of its final DC | at most 3 | 2.2083 | us | slow_cold | 1.0059 | 2.2083 | met on the schematic |
| time for C0 leakage, outputs displaced 0.15 V both ways, to move stage 1's C0 by 2 fC (0.3 dB of test-mode gain at 48 dB) | at least 1 | 4.8455 | ms | fast_hot | 4.8455 | 402.49 | met on the schematic |
| stage-1 filter and transconductor in test mode, C0 holding 50 mV, outputs moved 0.15 V apart, together and apart in fast mode: time until the transconductor's differential output current has moved by what 2 fC on C0 would make; a case that never gets there counts the whole 5 ms transient | at least 1 | 1.9334 | ms | fast_hot | 1.9334 | 4.995 | met on the schematic |

Configuration `signoff/pga_opamp.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential phase margin of the op-amp alone in kit resistors equal to the 0 dB network (10 k and 10 k per side), loaded as stage 2 | at least 50 | 75.311 | deg | fast_hot | 75.311 | 81.451 | met |

Run: CI run of .ci/run on a clean clone of commit ac3e1e2 with an empty HOME, 2026-12-24; the op-amp is its extracted layout in both stages, every other block a schematic. CPU time of both `signoff run` commands: 156 CPU-minutes.
<!-- results end -->

## 9. Curves

The curves below are drawn by `make datasheet` (tools/datasheet_plots.py), and each
names on its face the commit it ran on. The gain and settling curves are simulations of
the whole PGA on transistors at typical, with the stage-1 op-amp from its extracted
layout and every other block a schematic. The spectrum and the high-pass responses come
from the model with the parameters that the model bench took at typical. Further model
figures at three corners are in doc/model_records.md.

Gain against frequency at every code, slow mode:

![gain curves](gain_curves.png)

Step from code 0 to code 24 in fast mode with 10 mV DC per side at the source:

![settling step](settle_step.png)

Output spectrum at 48 dB, 1 MHz, 0.6 Vppd:

![HD3 spectrum](hd3_spectrum.png)

Gain against frequency at 48 dB in slow, fast and hold mode:

![high-pass response](highpass.png)

Layout of the stage-1 op-amp (`make layout-png`):

![op-amp layout](pga_opamp_layout.png)

## 10. Model

The Verilog-A model (model/driftcancel.va) is continuous-time and written for OpenVAF,
with every threshold a tanh and every state a capacitor. The model bench
(benches/model.py) simulates the five leaf blocks at the corner in question, takes the
parameters from them, and compares the model with the transistor PGA at 1 MHz and 48 dB
(row model_agreement, within 0.5 dB), and at 48 dB on the slow and fast high-pass corners
and the -3 dB bandwidth, each taken from the passband peak (rows model_corner_slow,
model_corner_fast and model_bandwidth, each within 10 %). Known-answer tests run the
compiled model with set parameters (tests/test_model_va.py). The equations follow "A CMOS Programmable Gain
Amplifier with a Novel DC-offset Cancellation Technique" (Chu et al.), sections II.A and
II.C, and are listed in the following table.

| Part | Equation | Parameters from |
|---|---|---|
| Ladder | G = R2/R1, R1 = Rt/(1+G), R2 = Rt - R1 | tap ratios of both strings, Ron of the tap switch |
| Op-amp | A(s) = A0 / (1 + s A0 / (2 pi GBW)) | loaded A0, GBW matched at 1 MHz |
| Distortion | y = Vk tanh(x/Vk), Vk = 1/sqrt(3 a3), then a soft clip at the swing | a3 from the open-loop HD3, swing from an overdriven run |
| Stage | H = -G (s + w0) / (s + (1+T) w0) / (1 + 1/(A beta)) | Cf, virtual-ground load, source resistance in beta |
| Offset loop | w0 = 1/(2 R3 C0), corner (1+T) w0, DC gain G/(1+T) | Gm, R3s as an eight-section RC line, R3f, C0 |
| Loop gain | T = Gm (R2 + Ron (1+G)) | the transconductor's current reaches the tap through the switch |
| Transconductor | i = imax tanh(Gm (vd + vos) / (2 imax)) | DC sweep of each transconductor |

The model is taken at the code-24 load of the op-amps. At lighter codes the real A0 is
higher, and the model reads up to 0.04 dB low at codes 12 to 18 at typical.
