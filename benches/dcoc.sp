dcoc
* ---------------------------------------------------------------------------
* dcoc.sp  DC-offset loop gain of each stage at 24 dB
* ---------------------------------------------------------------------------

.include $ROOT/ip/pga_stage.spice
.include $ROOT/ip/driftcancel.spice
.include $ROOT/build/ties/code24.spice

* supply and bias current
vdd   VDD   0 {vdd}
iib   IBIAS 0 10u
rib   IBIAS 0 10meg
cib   IBIAS 0 1p

* source, 1 k per side, common mode VDD/3
vcmi  CMI   0   {vdd/3}
vsp   SP    CMI dc 0 ac 0.5
vsn   CMI   SN  dc 0 ac 0.5
rsp   SP    INP 1k
rsn   SN    INN 1k

* load, 2 k per side to a floating centre
rlp   OUTP  LDC 2k
rln   OUTN  LDC 2k
clp   OUTP  0   100f
cln   OUTN  0   100f

* logic pins
vclk  CLK   0 0
vrstn RSTN  0 0
vg4   GAIN4 0 {vdd}
vg3   GAIN3 0 {vdd}
vg2   GAIN2 0 0
vg1   GAIN1 0 0
vg0   GAIN0 0 0
vtest TEST  0 0
vf7   FASTCNT7 0 0
vf6   FASTCNT6 0 0
vf5   FASTCNT5 0 0
vf4   FASTCNT4 0 0
vf3   FASTCNT3 0 0
vf2   FASTCNT2 0 0
vf1   FASTCNT1 0 0
vf0   FASTCNT0 0 0

* sequencer outputs at code 24, held by tie cells
xlogic VDD 0 CLK RSTN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 TEST
+ FASTCNT7 FASTCNT6 FASTCNT5 FASTCNT4 FASTCNT3 FASTCNT2 FASTCNT1 FASTCNT0
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD dc_seq_ties

* the PGA
xdut  VDD 0 INP INN OUTP OUTN IBIAS VCM
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD driftcancel

* KLU and a 100 GOhm shunt on every node: without them the operating point
* fails at slow_cold on the megohm R3 strings; the shunts move the output by
* about 0.04 mV at 48 dB
.option klu rshunt=1e11

.control
op
let vhalf = v(VDD)/2
let taps1 = (v(SEL1_0) gt vhalf) + (v(SEL1_1) gt vhalf) + (v(SEL1_2) gt vhalf) + (v(SEL1_3) gt vhalf) + (v(SEL1_4) gt vhalf) + (v(SEL1_5) gt vhalf) + (v(SEL1_6) gt vhalf) + (v(SEL1_7) gt vhalf) + (v(SEL1_8) gt vhalf) + (v(SEL1_9) gt vhalf) + (v(SEL1_10) gt vhalf) + (v(SEL1_11) gt vhalf) + (v(SEL1_12) gt vhalf)
let taps2 = (v(SEL2_0) gt vhalf) + (v(SEL2_1) gt vhalf) + (v(SEL2_2) gt vhalf) + (v(SEL2_3) gt vhalf) + (v(SEL2_4) gt vhalf) + (v(SEL2_5) gt vhalf) + (v(SEL2_6) gt vhalf) + (v(SEL2_7) gt vhalf) + (v(SEL2_8) gt vhalf) + (v(SEL2_9) gt vhalf) + (v(SEL2_10) gt vhalf) + (v(SEL2_11) gt vhalf) + (v(SEL2_12) gt vhalf)

* loop gain from the gain at DC and above the high-pass corner
ac dec 1 0.1 0.1
let g1dc = abs((v(xdut.S1P) - v(xdut.S1N)) / (v(INP) - v(INN)))
let g2dc = abs((v(OUTP) - v(OUTN)) / (v(xdut.S1P) - v(xdut.S1N)))
ac lin 1 1meg 1meg
let g1 = abs((v(xdut.S1P) - v(xdut.S1N)) / (v(INP) - v(INN)))
let g2 = abs((v(OUTP) - v(OUTN)) / (v(xdut.S1P) - v(xdut.S1N)))
let t1 = g1 / ac1.g1dc - 1
let t2 = g2 / ac1.g2dc - 1
let loop_gain = t1
if t2 lt t1
  let loop_gain = t2
end
let g1_db = db(g1)
let g2_db = db(g2)
print t1 t2 loop_gain g1_db g2_db op1.taps1 op1.taps2
if (op1.taps1 ne 1) or (op1.taps2 ne 1)
  echo "ERROR: taps"
  quit 1
end
.endc
.end
