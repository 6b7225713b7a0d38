latch
* ---------------------------------------------------------------------------
* latch.sp  outputs started near VDD must return to VCM
* ---------------------------------------------------------------------------

.include $ROOT/ip/pga_stage.spice
.include $ROOT/ip/driftcancel.spice
.include $ROOT/build/ties/code0.spice

* supply and bias current
vdd   VDD   0 {vdd}
iib   IBIAS 0 10u
rib   IBIAS 0 10meg
cib   IBIAS 0 1p

* source at rest, 1 k per side
vcmi  CMI   0   {vdd/3}
rsp   CMI   INP 1k
rsn   CMI   INN 1k

* load, 2 k per side to a floating centre
rlp   OUTP  LDC 2k
rln   OUTN  LDC 2k
clp   OUTP  0   100f
cln   OUTN  0   100f

* logic pins
vclk  CLK   0 0
vrstn RSTN  0 0
vg4   GAIN4 0 0
vg3   GAIN3 0 0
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

* sequencer outputs at code 0, held by tie cells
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

* both stages' outputs held near VDD for the initial solution, then released
.ic v(OUTP)=1.1 v(OUTN)=1.1 v(xdut.S1P)=1.1 v(xdut.S1N)=1.1

* KLU and a 1 GOhm shunt on every node: without them the held initial solution
* fails at fast_hot and slow_cold; the shunts move the final common mode by
* about 3 mV
.option klu rshunt=1e9

.control
save v(OUTP) v(OUTN) v(VCM) v(xdut.S1P) v(xdut.S1N)
tran 2n 12u 0 2n
let cmv2 = (v(OUTP) + v(OUTN)) / 2 - v(VCM)
let cmv1 = (v(xdut.S1P) + v(xdut.S1N)) / 2 - v(VCM)
let dmv2 = v(OUTP) - v(OUTN)
let cmo2 = (v(OUTP) + v(OUTN)) / 2
meas tran cm2 avg cmv2 from=11u to=12u
meas tran cm1 avg cmv1 from=11u to=12u
meas tran dm2 avg dmv2 from=11u to=12u
meas tran start2 find cmo2 at=0
let op_cm_err_mv = abs(cm2) * 1000
let op_cm1_err_mv = abs(cm1) * 1000
let op_dm_mv = abs(dm2) * 1000
let start_v = start2
print op_cm_err_mv op_cm1_err_mv op_dm_mv start_v
if (start_v lt 0.9)
  echo "ERROR: outputs did not start near VDD"
  quit 1
end
if (op_cm_err_mv gt 50) or (op_cm1_err_mv gt 50)
  echo "ERROR: outputs stayed high"
  quit 1
end
.endc
.end
