function
* ---------------------------------------------------------------------------
* function.sp  whole IP, codes stepped through the GAIN pins
* ---------------------------------------------------------------------------

.include $ROOT/ip/pga_stage.spice
.include $ROOT/ip/driftcancel.spice
.include $ROOT/ip/dc_seq_cosim.spice

* supply and bias current
vdd   VDD   0 {vdd}
iib   IBIAS 0 10u
rib   IBIAS 0 10meg
cib   IBIAS 0 1p

* source, 1 k per side, common mode VDD/3
vcmi  CMI   0   {vdd/3}
vsp   SP    CMI dc 0 sin(0 0.55m 1meg)
vsn   CMI   SN  dc 0 sin(0 0.55m 1meg)
rsp   SP    INP 1k
rsn   SN    INN 1k

* load, 2 k per side to a floating centre
rlp   OUTP  LDC 2k
rln   OUTN  LDC 2k
clp   OUTP  0   100f
cln   OUTN  0   100f

* logic pins: codes 0 6 12 18 24, 12 us apart, FASTCNT 60
vclk  CLK   0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vrstn RSTN  0 pwl(0 0 0.2u 0 0.2001u {vdd})
vg4   GAIN4 0 pwl(0 0 36510.0n 0 36510.1n {vdd})
vg3   GAIN3 0 pwl(0 0 24510.0n 0 24510.1n {vdd} 36510.0n {vdd} 36510.1n 0 48510.0n 0 48510.1n {vdd})
vg2   GAIN2 0 pwl(0 0 12510.0n 0 12510.1n {vdd} 36510.0n {vdd} 36510.1n 0)
vg1   GAIN1 0 pwl(0 0 12510.0n 0 12510.1n {vdd} 24510.0n {vdd} 24510.1n 0 36510.0n 0 36510.1n {vdd} 48510.0n {vdd} 48510.1n 0)
vg0   GAIN0 0 0
vtest TEST  0 0
vf7   FASTCNT7 0 0
vf6   FASTCNT6 0 0
vf5   FASTCNT5 0 {vdd}
vf4   FASTCNT4 0 {vdd}
vf3   FASTCNT3 0 {vdd}
vf2   FASTCNT2 0 {vdd}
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
save v(OUTP) v(OUTN) v(INP) v(INN)
tran 2n 60.5u 0 5n
wrdata function.wrdata v(OUTP)-v(OUTN) v(INP)-v(INN)
.endc
.end
