* ---------------------------------------------------------------------------
* pga_stage.spice  one 0-24 dB stage with its offset loop
* ---------------------------------------------------------------------------
.subckt pga_stage VDD VSS INP INN OUTP OUTN VCM IB_OA IB_GM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 FAST HOLD
+ params: rt=20k gm=0.69m

* feedback ladder, taps to the virtual grounds
xladder VDD VSS INP INN OUTP OUTN VGP VGN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 pga_ladder rt={rt}

* amplifier
xopamp  VDD VSS VGP VGN OUTP OUTN VCM IB_OA pga_opamp

* offset loop: output low-pass, then current back into the virtual grounds
xfilter VDD VSS OUTP OUTN LPP LPN VCM FAST HOLD pga_dcoc_filter
xgm     VDD VSS LPP LPN VGP VGN IB_GM VCM pga_gm gm={gm}

* routing between the blocks
cw_vgp  VGP  VSS 6f
cw_vgn  VGN  VSS 6f
cw_lpp  LPP  VSS 4f
cw_lpn  LPN  VSS 4f
cw_outp OUTP VSS 8f
cw_outn OUTN VSS 8f
.ends pga_stage
