* ---------------------------------------------------------------------------
* driftcancel.spice  two-stage PGA, analog top level
* ---------------------------------------------------------------------------
* Stage 1 takes the gain first; stage 2 has a 40 k ladder to lighten
* stage 1's load, and half the transconductance to keep T = Gm*R2 at 13.
.subckt driftcancel VDD VSS INP INN OUTP OUTN IBIAS VCM
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD

* bias and common mode
xbias   VDD VSS IBIAS IB_OA1 IB_OA2 IB_GM1 IB_GM2 VCM pga_bias

* stage 1
xstage1 VDD VSS INP INN S1P S1N VCM IB_OA1 IB_GM1
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ FAST HOLD pga_stage rt=20k gm=0.69m

* stage 2
xstage2 VDD VSS S1P S1N OUTP OUTN VCM IB_OA2 IB_GM2
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD pga_stage rt=40k gm=0.345m

* routing
cw_s1p   S1P    VSS 12f
cw_s1n   S1N    VSS 12f
cw_vcm   VCM    VSS 20f
cw_ib1   IB_OA1 VSS 10f
cw_ib2   IB_OA2 VSS 15f
cw_ib3   IB_GM1 VSS 10f
cw_ib4   IB_GM2 VSS 15f
cw_fast  FAST   VSS 10f
cw_hold  HOLD   VSS 10f
.ends driftcancel
