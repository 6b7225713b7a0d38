startup
* ---------------------------------------------------------------------------
* startup.sp  power-up at codes 0 and 12
* ---------------------------------------------------------------------------

.include $ROOT/ip/pga_stage.spice
.include $ROOT/ip/driftcancel.spice
.include $ROOT/ip/dc_seq_cosim.spice

.param c12 = 0

* supply ramp 0 -> vdd in 10 us, bias current with it
vdd   VDD   0 pwl(0 0 10u {vdd})
iib   IBIAS 0 pwl(0 0 10u 10u)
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

* logic pins: reset released 1 us after the ramp, FASTCNT 100
vclk  CLK   0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vrstn RSTN  0 pwl(0 0 11u 0 11.0001u {vdd})
vg4   GAIN4 0 0
vg3   GAIN3 0 pwl(0 0 10u {vdd*c12})
vg2   GAIN2 0 pwl(0 0 10u {vdd*c12})
vg1   GAIN1 0 0
vg0   GAIN0 0 0
vtest TEST  0 0
vf7   FASTCNT7 0 0
vf6   FASTCNT6 0 pwl(0 0 10u {vdd})
vf5   FASTCNT5 0 pwl(0 0 10u {vdd})
vf4   FASTCNT4 0 0
vf3   FASTCNT3 0 0
vf2   FASTCNT2 0 pwl(0 0 10u {vdd})
vf1   FASTCNT1 0 0
vf0   FASTCNT0 0 0

* sequencer
xlogic VDD 0 CLK RSTN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 TEST
+ FASTCNT7 FASTCNT6 FASTCNT5 FASTCNT4 FASTCNT3 FASTCNT2 FASTCNT1 FASTCNT0
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD dc_seq_logic vdd={vdd}

* the PGA
xdut  VDD 0 INP INN OUTP OUTN IBIAS VCM
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD driftcancel

.control
save v(OUTP) v(OUTN) v(VCM) v(VDD)
tran 5n 30u 0 5n
wrdata startup0.wrdata v(OUTP)-v(OUTN) (v(OUTP)+v(OUTN))/2-v(VCM) v(VDD)

alterparam c12 = 1
reset
tran 5n 30u 0 5n
wrdata startup12.wrdata v(OUTP)-v(OUTN) (v(OUTP)+v(OUTN))/2-v(VCM) v(VDD)
.endc
.end
