* ---------------------------------------------------------------------------
* pga_opamp.spice  fully differential two-stage Miller op-amp
* ---------------------------------------------------------------------------
* PMOS input pair folded into NMOS cascodes, PMOS cascode loads; NMOS
* common-source outputs with PMOS current-source loads; Rz + Cc per side;
* lead caps Cf from each output to the opposite input.
* CMFB: rppd sense (cmim bypass) into a PMOS pair against VCM; the sense
* side current, mirrored, sets most of the folding sink current. With both
* outputs high the sense side turns off, the controlled sinks drop to zero,
* the fixed sinks (below the top load current) let the first-stage outputs
* rise and the output stage pulls both outputs down: no all-high latch.
* All currents from the IB diode (10 uA in): tail 160 uA, cascode branches
* 2 x 40 uA, CMFB 120 uA, bias 20 uA, output stages 2 x 600 uA.
* The long rppd resistors are listed in the series segments that the layout
* draws. Each segment adds the model's end resistance (about 70 Ohm), so the
* segments are shorter than an equal share of the single resistor's length
* and keep its value, within 0.1 % at every corner from -40 to 85 C.

.subckt pga_opamp VDD VSS INP INN OUTP OUTN VCM IB

* bias
* gm/ID 10, L 0.5: IB diode, reference of all PMOS sources
xmp0 IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 10, L 0.5: 10 uA into the NMOS reference
xmpb1 vbnc IB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* rppd 20k, as 77.5 um in one: NMOS cascode gate 0.2 V above vbn
xrb1_1 vbnc   rb1_1  VSS rppd w=1u l=19.17u b=0
xrb1_2 rb1_1  rb1_2  VSS rppd w=1u l=19.17u b=0
xrb1_3 rb1_2  rb1_3  VSS rppd w=1u l=19.17u b=0
xrb1_4 rb1_3  vbn    VSS rppd w=1u l=19.17u b=0
* gm/ID 13, L 0.5: NMOS reference diode, low Vdsat
xmnb0 vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 10, L 0.5: PMOS cascode reference diode
xmpb2 pbx pbx VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* rppd 30k, as 116.5 um in one: PMOS cascode gate 0.3 V below pbx
xrb2_1 pbx    rb2_1  VSS rppd w=1u l=19.19u b=0
xrb2_2 rb2_1  rb2_2  VSS rppd w=1u l=19.19u b=0
xrb2_3 rb2_2  rb2_3  VSS rppd w=1u l=19.19u b=0
xrb2_4 rb2_3  rb2_4  VSS rppd w=1u l=19.19u b=0
xrb2_5 rb2_4  rb2_5  VSS rppd w=1u l=19.19u b=0
xrb2_6 rb2_5  pbc    VSS rppd w=1u l=19.19u b=0
* gm/ID 13, L 0.5: 10 uA sink of the PMOS cascode reference
xmnb2 pbc vbn VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage: tail and input pair (bulk at the common source)
* gm/ID 10, L 0.5: tail 160 uA
xmpt ts IB VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u
* gm/ID 18, L 0.18: input pair, low Vsg for headroom, small Cgs
xmp1p fp INP ts ts sg13_lv_pmos w=64u l=0.18u ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u
xmp1n fn INN ts ts sg13_lv_pmos w=64u l=0.18u ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u

* folding sinks: fixed part and CMFB-controlled part
* gm/ID 13, L 0.5: fixed sink 20 uA, below the top load current
xmnsp fp vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnsn fn vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 13, L 0.5: controlled sink 90 uA, area for the mirror ratio
xmncp fp vcmc VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmncn fn vcmc VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* gm/ID 16, L 0.75: NMOS cascodes, output resistance
xmnkp xp vbnc fp VSS sg13_lv_nmos w=24u l=0.75u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmnkn xn vbnc fn VSS sg13_lv_nmos w=24u l=0.75u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* gm/ID 10, L 0.5: top loads 40 uA
xmplp tp IB VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpln tn IB VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* gm/ID 10, L 0.5: PMOS cascodes, output resistance
xmpcp xp pbc tp VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpcn xn pbc tn VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* second stage
* gm/ID 10, L 0.18: output NMOS 600 uA, short L lifts the first-stage output
xmn2p OUTP xp VSS VSS sg13_lv_nmos w=24u l=0.18u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmn2n OUTN xn VSS VSS sg13_lv_nmos w=24u l=0.18u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* gm/ID 10, L 0.5: output loads 600 uA
xmp2p OUTP IB VDD VDD sg13_lv_pmos w=240u l=0.5u ng=30 as=81.6p ad=81.6p ps=480.68u pd=480.68u
xmp2n OUTN IB VDD VDD sg13_lv_pmos w=240u l=0.5u ng=30 as=81.6p ad=81.6p ps=480.68u pd=480.68u

* Miller compensation, nulling resistor
* rppd 2.2k: Rz, left-half-plane zero near twice the loop crossing
xrzp xp zp VSS rppd w=1u l=8.3u b=0
xrzn xn zn VSS rppd w=1u l=8.3u b=0
* cmim Cc 0.39 pF
xccp zp OUTP cap_cmim w=16u l=16u
xccn zn OUTN cap_cmim w=16u l=16u
* cmim Cf 0.1 pF: lead caps to the opposite inputs
xcfp OUTP INN cap_cmim w=8.1u l=8.1u
xcfn OUTN INP cap_cmim w=8.1u l=8.1u

* CMFB
* rppd 40k, as 155.4 um in one: output CM sense
xrsp_1 OUTP   rsp_1  VSS rppd w=1u l=19.185u b=0
xrsp_2 rsp_1  rsp_2  VSS rppd w=1u l=19.185u b=0
xrsp_3 rsp_2  rsp_3  VSS rppd w=1u l=19.185u b=0
xrsp_4 rsp_3  rsp_4  VSS rppd w=1u l=19.185u b=0
xrsp_5 rsp_4  rsp_5  VSS rppd w=1u l=19.185u b=0
xrsp_6 rsp_5  rsp_6  VSS rppd w=1u l=19.185u b=0
xrsp_7 rsp_6  rsp_7  VSS rppd w=1u l=19.185u b=0
xrsp_8 rsp_7  sns    VSS rppd w=1u l=19.185u b=0
xrsn_1 OUTN   rsn_1  VSS rppd w=1u l=19.185u b=0
xrsn_2 rsn_1  rsn_2  VSS rppd w=1u l=19.185u b=0
xrsn_3 rsn_2  rsn_3  VSS rppd w=1u l=19.185u b=0
xrsn_4 rsn_3  rsn_4  VSS rppd w=1u l=19.185u b=0
xrsn_5 rsn_4  rsn_5  VSS rppd w=1u l=19.185u b=0
xrsn_6 rsn_5  rsn_6  VSS rppd w=1u l=19.185u b=0
xrsn_7 rsn_6  rsn_7  VSS rppd w=1u l=19.185u b=0
xrsn_8 rsn_7  sns    VSS rppd w=1u l=19.185u b=0
* cmim sense bypass
xcsp OUTP sns cap_cmim w=8u l=8u
xcsn OUTN sns cap_cmim w=8u l=8u
* A mismatch of the sink mirror is a current error at the folding nodes,
* and it moves the output CM by that error over the pair's transconductance.
* The pair is therefore nearly undegenerated, and the mirror input runs
* 60 uA in L 0.5 fingers. The pair's gate capacitance loads the sense node
* against the bypass caps and lags the CM loop, so the pair is held to 48 um
* (5 degrees more CM margin at fast_hot than 96 um).
* gm/ID 10, L 0.5: CMFB split tails 2 x 60 uA
xmpcta ctsa IB VDD VDD sg13_lv_pmos w=24u l=0.5u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmpctb ctsb IB VDD VDD sg13_lv_pmos w=24u l=0.5u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* rppd 330 ohm ties the split tails. One merged tail lost the DC solution
* of the held all-high start at slow_cold.
xrcd ctsa ctsb VSS rppd w=1u l=1u b=0
* gm/ID 16, L 0.26: CMFB pair, sense side to the sink mirror; 60 fF of gate
xmpcs vcmc sns ctsa ctsa sg13_lv_pmos w=48u l=0.26u ng=6 as=16.32p ad=16.32p ps=96.68u pd=96.68u
xmpcr vcr VCM ctsb ctsb sg13_lv_pmos w=48u l=0.26u ng=6 as=16.32p ad=16.32p ps=96.68u pd=96.68u
* gm/ID 13, L 0.5: sink mirror input, 3 fingers to 5, trimmed finger width
xmncd vcd vcmc VSS VSS sg13_lv_nmos w=12.24u l=0.5u ng=3 as=4.1616p ad=4.1616p ps=25.16u pd=25.16u
* gm/ID 16, L 0.75: cascode of the mirror input, drain voltage as the sinks
xmnkr vcmc vbnc vcd VSS sg13_lv_nmos w=36u l=0.75u ng=3 as=12.24p ad=12.24p ps=72.68u pd=72.68u
* gm/ID 13, L 0.5: dummy diode, equal drain voltage on the reference side
xmncr vcr vcr VSS VSS sg13_lv_nmos w=12.24u l=0.5u ng=3 as=4.1616p ad=4.1616p ps=25.16u pd=25.16u
.ends pga_opamp
