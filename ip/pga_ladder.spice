* ---------------------------------------------------------------------------
* pga_ladder.spice  tapped feedback ladder, 0-24 dB in 2 dB taps
* ---------------------------------------------------------------------------
* Two rppd strings: INP to OUTN (taps to VGP) and INN to OUTP (taps to VGN).
* Tap k sits R1(k) = rt/(1+10^(k/10)) from the input end, gain 2k dB.
* rppd w=1u strip: 70.0 ohm of heads plus 256.92 ohm/um (tt); every strip
* length is set for its share of rt, so rt scales all segments together.
* Short segments are two parallel strips of at least two squares.
* NMOS tap switches carry no signal current; one inverter pair per SEL.
.subckt pga_ladder VDD VSS INP INN OUTP OUTN VGP VGN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 rt=20k

* string P: INP to OUTN
* 1187.0 ohm at rt=20k: 1 strip of 1187.0, l 4.35u
xrp0 INP tp12 VSS rppd w=1u l={(1187.02*rt/20000-70.0)/256.92*1e-6} b=0
* 284.7 ohm at rt=20k: 2 strips of 569.5, l 1.94u
xrp1a tp12 tp11 VSS rppd w=1u l={(569.46*rt/20000-70.0)/256.92*1e-6} b=0
xrp1b tp12 tp11 VSS rppd w=1u l={(569.46*rt/20000-70.0)/256.92*1e-6} b=0
* 346.4 ohm at rt=20k: 2 strips of 692.9, l 2.42u
xrp2a tp11 tp10 VSS rppd w=1u l={(692.86*rt/20000-70.0)/256.92*1e-6} b=0
xrp2b tp11 tp10 VSS rppd w=1u l={(692.86*rt/20000-70.0)/256.92*1e-6} b=0
* 418.1 ohm at rt=20k: 2 strips of 836.3, l 2.98u
xrp3a tp10 tp9 VSS rppd w=1u l={(836.27*rt/20000-70.0)/256.92*1e-6} b=0
xrp3b tp10 tp9 VSS rppd w=1u l={(836.27*rt/20000-70.0)/256.92*1e-6} b=0
* 499.8 ohm at rt=20k: 2 strips of 999.6, l 3.62u
xrp4a tp9 tp8 VSS rppd w=1u l={(999.64*rt/20000-70.0)/256.92*1e-6} b=0
xrp4b tp9 tp8 VSS rppd w=1u l={(999.64*rt/20000-70.0)/256.92*1e-6} b=0
* 590.6 ohm at rt=20k: 2 strips of 1181.2, l 4.33u
xrp5a tp8 tp7 VSS rppd w=1u l={(1181.23*rt/20000-70.0)/256.92*1e-6} b=0
xrp5b tp8 tp7 VSS rppd w=1u l={(1181.23*rt/20000-70.0)/256.92*1e-6} b=0
* 688.4 ohm at rt=20k: 2 strips of 1376.9, l 5.09u
xrp6a tp7 tp6 VSS rppd w=1u l={(1376.90*rt/20000-70.0)/256.92*1e-6} b=0
xrp6b tp7 tp6 VSS rppd w=1u l={(1376.90*rt/20000-70.0)/256.92*1e-6} b=0
* 789.9 ohm at rt=20k: 1 strip of 789.9, l 2.80u
xrp7 tp6 tp5 VSS rppd w=1u l={(789.86*rt/20000-70.0)/256.92*1e-6} b=0
* 889.9 ohm at rt=20k: 1 strip of 889.9, l 3.19u
xrp8 tp5 tp4 VSS rppd w=1u l={(889.88*rt/20000-70.0)/256.92*1e-6} b=0
* 982.3 ohm at rt=20k: 1 strip of 982.3, l 3.55u
xrp9 tp4 tp3 VSS rppd w=1u l={(982.27*rt/20000-70.0)/256.92*1e-6} b=0
* 1060.1 ohm at rt=20k: 1 strip of 1060.1, l 3.85u
xrp10 tp3 tp2 VSS rppd w=1u l={(1060.05*rt/20000-70.0)/256.92*1e-6} b=0
* 1116.5 ohm at rt=20k: 1 strip of 1116.5, l 4.07u
xrp11 tp2 tp1 VSS rppd w=1u l={(1116.50*rt/20000-70.0)/256.92*1e-6} b=0
* 1146.2 ohm at rt=20k: 1 strip of 1146.2, l 4.19u
xrp12 tp1 tp0 VSS rppd w=1u l={(1146.23*rt/20000-70.0)/256.92*1e-6} b=0
* 10000.0 ohm at rt=20k: 1 strip of 10000.0, l 38.65u
xrp13 tp0 OUTN VSS rppd w=1u l={(10000.00*rt/20000-70.0)/256.92*1e-6} b=0

* string N: INN to OUTP
* 1187.0 ohm at rt=20k: 1 strip of 1187.0, l 4.35u
xrn0 INN tn12 VSS rppd w=1u l={(1187.02*rt/20000-70.0)/256.92*1e-6} b=0
* 284.7 ohm at rt=20k: 2 strips of 569.5, l 1.94u
xrn1a tn12 tn11 VSS rppd w=1u l={(569.46*rt/20000-70.0)/256.92*1e-6} b=0
xrn1b tn12 tn11 VSS rppd w=1u l={(569.46*rt/20000-70.0)/256.92*1e-6} b=0
* 346.4 ohm at rt=20k: 2 strips of 692.9, l 2.42u
xrn2a tn11 tn10 VSS rppd w=1u l={(692.86*rt/20000-70.0)/256.92*1e-6} b=0
xrn2b tn11 tn10 VSS rppd w=1u l={(692.86*rt/20000-70.0)/256.92*1e-6} b=0
* 418.1 ohm at rt=20k: 2 strips of 836.3, l 2.98u
xrn3a tn10 tn9 VSS rppd w=1u l={(836.27*rt/20000-70.0)/256.92*1e-6} b=0
xrn3b tn10 tn9 VSS rppd w=1u l={(836.27*rt/20000-70.0)/256.92*1e-6} b=0
* 499.8 ohm at rt=20k: 2 strips of 999.6, l 3.62u
xrn4a tn9 tn8 VSS rppd w=1u l={(999.64*rt/20000-70.0)/256.92*1e-6} b=0
xrn4b tn9 tn8 VSS rppd w=1u l={(999.64*rt/20000-70.0)/256.92*1e-6} b=0
* 590.6 ohm at rt=20k: 2 strips of 1181.2, l 4.33u
xrn5a tn8 tn7 VSS rppd w=1u l={(1181.23*rt/20000-70.0)/256.92*1e-6} b=0
xrn5b tn8 tn7 VSS rppd w=1u l={(1181.23*rt/20000-70.0)/256.92*1e-6} b=0
* 688.4 ohm at rt=20k: 2 strips of 1376.9, l 5.09u
xrn6a tn7 tn6 VSS rppd w=1u l={(1376.90*rt/20000-70.0)/256.92*1e-6} b=0
xrn6b tn7 tn6 VSS rppd w=1u l={(1376.90*rt/20000-70.0)/256.92*1e-6} b=0
* 789.9 ohm at rt=20k: 1 strip of 789.9, l 2.80u
xrn7 tn6 tn5 VSS rppd w=1u l={(789.86*rt/20000-70.0)/256.92*1e-6} b=0
* 889.9 ohm at rt=20k: 1 strip of 889.9, l 3.19u
xrn8 tn5 tn4 VSS rppd w=1u l={(889.88*rt/20000-70.0)/256.92*1e-6} b=0
* 982.3 ohm at rt=20k: 1 strip of 982.3, l 3.55u
xrn9 tn4 tn3 VSS rppd w=1u l={(982.27*rt/20000-70.0)/256.92*1e-6} b=0
* 1060.1 ohm at rt=20k: 1 strip of 1060.1, l 3.85u
xrn10 tn3 tn2 VSS rppd w=1u l={(1060.05*rt/20000-70.0)/256.92*1e-6} b=0
* 1116.5 ohm at rt=20k: 1 strip of 1116.5, l 4.07u
xrn11 tn2 tn1 VSS rppd w=1u l={(1116.50*rt/20000-70.0)/256.92*1e-6} b=0
* 1146.2 ohm at rt=20k: 1 strip of 1146.2, l 4.19u
xrn12 tn1 tn0 VSS rppd w=1u l={(1146.23*rt/20000-70.0)/256.92*1e-6} b=0
* 10000.0 ohm at rt=20k: 1 strip of 10000.0, l 38.65u
xrn13 tn0 OUTP VSS rppd w=1u l={(10000.00*rt/20000-70.0)/256.92*1e-6} b=0

* tap switches to VGP
* L 0.13, W 5u: Ron against junction C on the virtual ground
xsp0 tp0 g0 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp1 tp1 g1 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp2 tp2 g2 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp3 tp3 g3 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp4 tp4 g4 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp5 tp5 g5 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp6 tp6 g6 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp7 tp7 g7 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp8 tp8 g8 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp9 tp9 g9 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp10 tp10 g10 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp11 tp11 g11 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsp12 tp12 g12 VGP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tap switches to VGN
* L 0.13, W 5u: Ron against junction C on the virtual ground
xsn0 tn0 g0 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn1 tn1 g1 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn2 tn2 g2 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn3 tn3 g3 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn4 tn4 g4 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn5 tn5 g5 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn6 tn6 g6 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn7 tn7 g7 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn8 tn8 g8 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn9 tn9 g9 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn10 tn10 g10 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn11 tn11 g11 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn12 tn12 g12 VGN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* SEL drivers, inverter pairs
* L 0.13: logic, minimum size first stage, x2 second stage
xd0n sb0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd0p sb0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1n sb1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p sb1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1n g1 sb1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1p g1 sb1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2n sb2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p sb2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2n g2 sb2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2p g2 sb2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3n sb3 SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3p sb3 SEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe3n g3 sb3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe3p g3 sb3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4n sb4 SEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd4p sb4 SEL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe4n g4 sb4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe4p g4 sb4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd5n sb5 SEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd5p sb5 SEL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe5n g5 sb5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe5p g5 sb5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd6n sb6 SEL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd6p sb6 SEL6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe6n g6 sb6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe6p g6 sb6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd7n sb7 SEL7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd7p sb7 SEL7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe7n g7 sb7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe7p g7 sb7 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd8n sb8 SEL8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8p sb8 SEL8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe8n g8 sb8 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe8p g8 sb8 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd9n sb9 SEL9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd9p sb9 SEL9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe9n g9 sb9 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe9p g9 sb9 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd10n sb10 SEL10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd10p sb10 SEL10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe10n g10 sb10 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe10p g10 sb10 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd11n sb11 SEL11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd11p sb11 SEL11 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe11n g11 sb11 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe11p g11 sb11 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd12n sb12 SEL12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd12p sb12 SEL12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe12n g12 sb12 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe12p g12 sb12 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tap 0 also closes when no SEL is high
* With every SEL low the virtual grounds have no DC path and the offset loop
* alone closes the op-amp, with a loop gain near 1e9, so the stage falls
* back to tap 0 instead.
* L 0.13: NOR3 of SEL1..SEL12, three series PMOS at 3x
xo0na no0 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo0nb no0 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo0nc no0 SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo0pa po0a SEL1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo0pb po0b SEL2 po0a VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo0pc no0 SEL3 po0b VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo1na no1 SEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1nb no1 SEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1nc no1 SEL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1pa po1a SEL4 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo1pb po1b SEL5 po1a VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo1pc no1 SEL6 po1b VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo2na no2 SEL7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo2nb no2 SEL8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo2nc no2 SEL9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo2pa po2a SEL7 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo2pb po2b SEL8 po2a VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo2pc no2 SEL9 po2b VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo3na no3 SEL10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo3nb no3 SEL11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo3nc no3 SEL12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo3pa po3a SEL10 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo3pb po3b SEL11 po3a VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo3pc no3 SEL12 po3b VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* L 0.13: NAND4 of the NOR3 outputs, high when any SEL1..SEL12 is
xa0n any no0 ya1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1n ya1 no1 ya2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2n ya2 no2 ya3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3n ya3 no3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa0p any no0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1p any no1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2p any no2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3p any no3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.13: NAND2 into the tap-0 gate, g0 = SEL0 or no other tap
xe0na g0 sb0 ye0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe0nb ye0 any VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe0pa g0 sb0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe0pb g0 any VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
cw_tp0 tp0 VSS 1f
cw_tn0 tn0 VSS 1f
cw_tp1 tp1 VSS 1f
cw_tn1 tn1 VSS 1f
cw_tp2 tp2 VSS 1f
cw_tn2 tn2 VSS 1f
cw_tp3 tp3 VSS 1f
cw_tn3 tn3 VSS 1f
cw_tp4 tp4 VSS 1f
cw_tn4 tn4 VSS 1f
cw_tp5 tp5 VSS 1f
cw_tn5 tn5 VSS 1f
cw_tp6 tp6 VSS 1f
cw_tn6 tn6 VSS 1f
cw_tp7 tp7 VSS 1f
cw_tn7 tn7 VSS 1f
cw_tp8 tp8 VSS 1f
cw_tn8 tn8 VSS 1f
cw_tp9 tp9 VSS 1f
cw_tn9 tn9 VSS 1f
cw_tp10 tp10 VSS 1f
cw_tn10 tn10 VSS 1f
cw_tp11 tp11 VSS 1f
cw_tn11 tn11 VSS 1f
cw_tp12 tp12 VSS 1f
cw_tn12 tn12 VSS 1f
cw_sb0 sb0 VSS 1f
cw_g0 g0 VSS 3f
cw_sb1 sb1 VSS 1f
cw_g1 g1 VSS 3f
cw_sb2 sb2 VSS 1f
cw_g2 g2 VSS 3f
cw_sb3 sb3 VSS 1f
cw_g3 g3 VSS 3f
cw_sb4 sb4 VSS 1f
cw_g4 g4 VSS 3f
cw_sb5 sb5 VSS 1f
cw_g5 g5 VSS 3f
cw_sb6 sb6 VSS 1f
cw_g6 g6 VSS 3f
cw_sb7 sb7 VSS 1f
cw_g7 g7 VSS 3f
cw_sb8 sb8 VSS 1f
cw_g8 g8 VSS 3f
cw_sb9 sb9 VSS 1f
cw_g9 g9 VSS 3f
cw_sb10 sb10 VSS 1f
cw_g10 g10 VSS 3f
cw_sb11 sb11 VSS 1f
cw_g11 g11 VSS 3f
cw_sb12 sb12 VSS 1f
cw_g12 g12 VSS 3f
cw_no0 no0 VSS 1f
cw_no1 no1 VSS 1f
cw_no2 no2 VSS 1f
cw_no3 no3 VSS 1f
cw_any any VSS 2f
.ends pga_ladder
