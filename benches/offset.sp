offset
* ---------------------------------------------------------------------------
* offset.sp  output offset at 48 dB with 10 mV in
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
vsp   SP    CMI dc 5m
vsn   CMI   SN  dc 5m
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
* raise the source until the pins see 10 mV: the pins also carry the
* virtual grounds' offset, so the source is solved from two points
let vp1 = v(INP) - v(INN)
alter @vsp[dc] = 0.01
alter @vsn[dc] = 0.01
op
let vp2 = v(INP) - v(INN)
let slope = (vp2 - op1.vp1) / 10m
let vhalfsrc = 10m + (10.05m - vp2) / slope / 2
alter @vsp[dc] = $&vhalfsrc
alter @vsn[dc] = $&vhalfsrc
op
let vhalf = v(VDD)/2
let taps1 = (v(SEL1_0) gt vhalf) + (v(SEL1_1) gt vhalf) + (v(SEL1_2) gt vhalf) + (v(SEL1_3) gt vhalf) + (v(SEL1_4) gt vhalf) + (v(SEL1_5) gt vhalf) + (v(SEL1_6) gt vhalf) + (v(SEL1_7) gt vhalf) + (v(SEL1_8) gt vhalf) + (v(SEL1_9) gt vhalf) + (v(SEL1_10) gt vhalf) + (v(SEL1_11) gt vhalf) + (v(SEL1_12) gt vhalf)
let taps2 = (v(SEL2_0) gt vhalf) + (v(SEL2_1) gt vhalf) + (v(SEL2_2) gt vhalf) + (v(SEL2_3) gt vhalf) + (v(SEL2_4) gt vhalf) + (v(SEL2_5) gt vhalf) + (v(SEL2_6) gt vhalf) + (v(SEL2_7) gt vhalf) + (v(SEL2_8) gt vhalf) + (v(SEL2_9) gt vhalf) + (v(SEL2_10) gt vhalf) + (v(SEL2_11) gt vhalf) + (v(SEL2_12) gt vhalf)
let vin_pins_mv = (v(INP) - v(INN)) * 1000
let vos_out_mv = abs(v(OUTP) - v(OUTN)) * 1000
let vcm_err_mv = abs((v(OUTP) + v(OUTN)) / 2 - v(VCM)) * 1000
let vout_cm_v = (v(OUTP) + v(OUTN)) / 2
print vin_pins_mv vos_out_mv vcm_err_mv vout_cm_v taps1 taps2
if (taps1 ne 1) or (taps2 ne 1) or (vin_pins_mv lt 10)
  echo "ERROR: taps or input level wrong"
  quit 1
end
.endc
.end
