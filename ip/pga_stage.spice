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
xfilter VDD VSS OUTP OUTN LPP LPN FAST HOLD pga_dcoc_filter
xgm     VDD VSS LPP LPN VGP VGN IB_GM VCM pga_gm gm={gm}

* routing between the blocks
xw_vgp  VGP  VSS cparasitic c=6f
xw_vgn  VGN  VSS cparasitic c=6f
xw_lpp  LPP  VSS cparasitic c=4f
xw_lpn  LPN  VSS cparasitic c=4f
xw_outp OUTP VSS cparasitic c=8f
xw_outn OUTN VSS cparasitic c=8f
.ends pga_stage
