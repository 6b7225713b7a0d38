cosim_proof  sequencer logic through d_cosim, and its tie-cell stand-in
* ---------------------------------------------------------------------------
* d_cosim (Icarus) runs rtl/dc_seq.sv in a transient at 20 MHz:
*   reset decode from the pins, reset-release window, gain 18 -> 7 changed
*   right at a CLK edge (make before break, fast window), TEST fall window.
* Operating point (the transient's t = 0 solution): d_cosim gives no
*   output at time 0, so static benches use tie cells from
*   tools/seq_ties.py; two such files (code 18, and code 7 with TEST
*   high) are checked there. One analysis only: a second analysis in the
*   same ngspice finds no Icarus ports (mismatched counts 16/0).
* Build first: make rtl (build/rtl/dc_seq_cosim.vvp, build/ties/proof_*.spice)
* ---------------------------------------------------------------------------
.include $ROOT/ip/dc_seq_cosim.spice
.include $ROOT/build/ties/proof_code18.spice
.include $ROOT/build/ties/proof_code7.spice

vdd VDD 0 {vdd}

* 20 MHz clock, 100 ps edges, rising edges at 25 ns + k 50 ns
vclk CLK 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* reset released at 200 ns
vrst RSTN 0 pwl(0 0 200n 0 200.1n {vdd})
* gain 18 (10010) -> 7 (00111) with its edge centred on the CLK edge at 1.225 us
vg4 GAIN4 0 pwl(0 {vdd} 1.225u {vdd} 1.2251u 0)
vg3 GAIN3 0 0
vg2 GAIN2 0 pwl(0 0 1.225u 0 1.2251u {vdd})
vg1 GAIN1 0 {vdd}
vg0 GAIN0 0 pwl(0 0 1.225u 0 1.2251u {vdd})
* test mode 2.5 us .. 3.0 us
vtest TEST 0 pwl(0 0 2.5u 0 2.5001u {vdd} 3.0u {vdd} 3.0001u 0)
* FASTCNT = 10
vf7 FASTCNT7 0 0
vf6 FASTCNT6 0 0
vf5 FASTCNT5 0 0
vf4 FASTCNT4 0 0
vf3 FASTCNT3 0 {vdd}
vf2 FASTCNT2 0 0
vf1 FASTCNT1 0 {vdd}
vf0 FASTCNT0 0 0

* logic under test
xlogic VDD 0 CLK RSTN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 TEST FASTCNT7 FASTCNT6 FASTCNT5 FASTCNT4 FASTCNT3 FASTCNT2 FASTCNT1 FASTCNT0
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD dc_seq_logic vdd={vdd}
* tie-cell stand-ins, inputs open
xties_a VDD 0 A_CLK A_RSTN A_G4 A_G3 A_G2 A_G1 A_G0 A_TEST A_F7 A_F6 A_F5 A_F4 A_F3 A_F2 A_F1 A_F0
+ A_SEL1_0 A_SEL1_1 A_SEL1_2 A_SEL1_3 A_SEL1_4 A_SEL1_5 A_SEL1_6 A_SEL1_7 A_SEL1_8 A_SEL1_9 A_SEL1_10 A_SEL1_11 A_SEL1_12
+ A_SEL2_0 A_SEL2_1 A_SEL2_2 A_SEL2_3 A_SEL2_4 A_SEL2_5 A_SEL2_6 A_SEL2_7 A_SEL2_8 A_SEL2_9 A_SEL2_10 A_SEL2_11 A_SEL2_12
+ A_FAST A_HOLD dc_seq_ties_a
xties_b VDD 0 B_CLK B_RSTN B_G4 B_G3 B_G2 B_G1 B_G0 B_TEST B_F7 B_F6 B_F5 B_F4 B_F3 B_F2 B_F1 B_F0
+ B_SEL1_0 B_SEL1_1 B_SEL1_2 B_SEL1_3 B_SEL1_4 B_SEL1_5 B_SEL1_6 B_SEL1_7 B_SEL1_8 B_SEL1_9 B_SEL1_10 B_SEL1_11 B_SEL1_12
+ B_SEL2_0 B_SEL2_1 B_SEL2_2 B_SEL2_3 B_SEL2_4 B_SEL2_5 B_SEL2_6 B_SEL2_7 B_SEL2_8 B_SEL2_9 B_SEL2_10 B_SEL2_11 B_SEL2_12
+ B_FAST B_HOLD dc_seq_ties_b

* control-line loads
cw_fast FAST 0 10f
cw_hold HOLD 0 10f

.control
save v(vdd) v(fast) v(hold) v(sel1_0) v(sel2_0) v(sel1_1) v(sel2_1) v(sel1_2) v(sel2_2) v(sel1_3) v(sel2_3) v(sel1_4) v(sel2_4) v(sel1_5) v(sel2_5) v(sel1_6) v(sel2_6) v(sel1_7) v(sel2_7) v(sel1_8) v(sel2_8) v(sel1_9) v(sel2_9) v(sel1_10) v(sel2_10) v(sel1_11) v(sel2_11) v(sel1_12) v(sel2_12)
save v(a_sel1_0) v(a_sel1_1) v(a_sel1_2) v(a_sel1_3) v(a_sel1_4) v(a_sel1_5) v(a_sel1_6) v(a_sel1_7) v(a_sel1_8) v(a_sel1_9) v(a_sel1_10) v(a_sel1_11) v(a_sel1_12) v(a_sel2_0) v(a_sel2_1) v(a_sel2_2) v(a_sel2_3) v(a_sel2_4) v(a_sel2_5) v(a_sel2_6) v(a_sel2_7) v(a_sel2_8) v(a_sel2_9) v(a_sel2_10) v(a_sel2_11) v(a_sel2_12) v(b_sel1_0) v(b_sel1_1) v(b_sel1_2) v(b_sel1_3) v(b_sel1_4) v(b_sel1_5) v(b_sel1_6) v(b_sel1_7) v(b_sel1_8) v(b_sel1_9) v(b_sel1_10) v(b_sel1_11) v(b_sel1_12) v(b_sel2_0) v(b_sel2_1) v(b_sel2_2) v(b_sel2_3) v(b_sel2_4) v(b_sel2_5) v(b_sel2_6) v(b_sel2_7) v(b_sel2_8) v(b_sel2_9) v(b_sel2_10) v(b_sel2_11) v(b_sel2_12) v(a_fast) v(a_hold) v(b_fast) v(b_hold)
tran 1n 4u
let vth = 0.5 * v(vdd)[0]
let tclk = 50n
let n1 = (v(sel1_0) gt vth) + (v(sel1_1) gt vth) + (v(sel1_2) gt vth) + (v(sel1_3) gt vth) + (v(sel1_4) gt vth) + (v(sel1_5) gt vth) + (v(sel1_6) gt vth) + (v(sel1_7) gt vth) + (v(sel1_8) gt vth) + (v(sel1_9) gt vth) + (v(sel1_10) gt vth) + (v(sel1_11) gt vth) + (v(sel1_12) gt vth)
let n2 = (v(sel2_0) gt vth) + (v(sel2_1) gt vth) + (v(sel2_2) gt vth) + (v(sel2_3) gt vth) + (v(sel2_4) gt vth) + (v(sel2_5) gt vth) + (v(sel2_6) gt vth) + (v(sel2_7) gt vth) + (v(sel2_8) gt vth) + (v(sel2_9) gt vth) + (v(sel2_10) gt vth) + (v(sel2_11) gt vth) + (v(sel2_12) gt vth)
* reset: decode from the pins
meas tran t0_taps1 find n1 at=5n
meas tran t0_taps2 find n2 at=5n
meas tran rst_taps1 find n1 at=150n
meas tran rst_taps2 find n2 at=150n
meas tran rst_s1 find v(sel1_12) at=150n
meas tran rst_s2 find v(sel2_6) at=150n
meas tran t_sel_valid when v(sel1_12)=$&vth rise=1
* release window
meas tran f1_on when v(fast)=$&vth rise=1
meas tran f1_off when v(fast)=$&vth fall=1
* gain change at the CLK edge
meas tran t_new1 when v(sel1_7)=$&vth rise=1
meas tran t_old1 when v(sel1_12)=$&vth fall=1
meas tran t_new2 when v(sel2_0)=$&vth rise=1
meas tran t_old2 when v(sel2_6)=$&vth fall=1
meas tran f2_on when v(fast)=$&vth rise=2
meas tran f2_off when v(fast)=$&vth fall=2
meas tran max_taps1 max n1 from=300n to=3.9u
meas tran max_taps2 max n2 from=300n to=3.9u
meas tran min_taps1 min n1 from=5n to=3.9u
meas tran min_taps2 min n2 from=5n to=3.9u
meas tran chg_taps1 find n1 at=2.2u
meas tran chg_taps2 find n2 at=2.2u
meas tran chg_s1 find v(sel1_7) at=2.2u
meas tran chg_s2 find v(sel2_0) at=2.2u
* test mode, then its fall
meas tran test_hold find v(hold) at=2.8u
meas tran test_fast find v(fast) at=2.8u
meas tran f3_on when v(fast)=$&vth rise=3
meas tran f3_off when v(fast)=$&vth fall=3
meas tran end_fast find v(fast) at=3.95u

let release_win = (f1_off - f1_on) / tclk
let change_win = (f2_off - f2_on) / tclk
let testfall_win = (f3_off - f3_on) / tclk
let mbb1 = (t_old1 - t_new1) / tclk
let mbb2 = (t_old2 - t_new2) / tclk
let change_latency = (t_new1 - 1.22505u) / tclk
let release_latency = (f1_on - 200.05n) / tclk
let testfall_latency = (f3_on - 3.00005u) / tclk
let tran_ok = (t0_taps1 eq 1) and (t0_taps2 eq 1) and (rst_taps1 eq 1) and (rst_taps2 eq 1)
let tran_ok = tran_ok and (rst_s1 gt vth) and (rst_s2 gt vth) and (t_sel_valid lt 2n)
let tran_ok = tran_ok and (abs(release_win - 10) lt 0.1) and (abs(change_win - 10) lt 0.1) and (abs(testfall_win - 10) lt 0.1)
let tran_ok = tran_ok and (abs(mbb1 - 1) lt 0.1) and (abs(mbb2 - 1) lt 0.1)
let tran_ok = tran_ok and (max_taps1 eq 2) and (max_taps2 eq 2) and (min_taps1 eq 1) and (min_taps2 eq 1)
let tran_ok = tran_ok and (chg_taps1 eq 1) and (chg_taps2 eq 1) and (chg_s1 gt vth) and (chg_s2 gt vth)
let tran_ok = tran_ok and (test_hold gt vth) and (test_fast lt 0.1 * vth) and (end_fast lt 0.1 * vth)
* registered outputs: the new tap 4 to 5 clocks after a change, the window
* with it, and the windows after the release and the fall of TEST 4 to 5
* clocks after their pins
let tran_ok = tran_ok and (change_latency gt 3.9) and (change_latency lt 5.1) and (abs(f2_on - t_new1) lt 0.1 * tclk)
let tran_ok = tran_ok and (release_latency gt 3.9) and (release_latency lt 5.1) and (testfall_latency gt 3.9) and (testfall_latency lt 5.1)
print release_win change_win testfall_win mbb1 mbb2
print change_latency release_latency testfall_latency
print tran_ok

* operating point = the transient's initial solution (t = 0): d_cosim
* has set no output yet; the tie-cell files hold theirs
let na1 = (v(a_sel1_0) gt vth) + (v(a_sel1_1) gt vth) + (v(a_sel1_2) gt vth) + (v(a_sel1_3) gt vth) + (v(a_sel1_4) gt vth) + (v(a_sel1_5) gt vth) + (v(a_sel1_6) gt vth) + (v(a_sel1_7) gt vth) + (v(a_sel1_8) gt vth) + (v(a_sel1_9) gt vth) + (v(a_sel1_10) gt vth) + (v(a_sel1_11) gt vth) + (v(a_sel1_12) gt vth)
let na2 = (v(a_sel2_0) gt vth) + (v(a_sel2_1) gt vth) + (v(a_sel2_2) gt vth) + (v(a_sel2_3) gt vth) + (v(a_sel2_4) gt vth) + (v(a_sel2_5) gt vth) + (v(a_sel2_6) gt vth) + (v(a_sel2_7) gt vth) + (v(a_sel2_8) gt vth) + (v(a_sel2_9) gt vth) + (v(a_sel2_10) gt vth) + (v(a_sel2_11) gt vth) + (v(a_sel2_12) gt vth)
let nb1 = (v(b_sel1_0) gt vth) + (v(b_sel1_1) gt vth) + (v(b_sel1_2) gt vth) + (v(b_sel1_3) gt vth) + (v(b_sel1_4) gt vth) + (v(b_sel1_5) gt vth) + (v(b_sel1_6) gt vth) + (v(b_sel1_7) gt vth) + (v(b_sel1_8) gt vth) + (v(b_sel1_9) gt vth) + (v(b_sel1_10) gt vth) + (v(b_sel1_11) gt vth) + (v(b_sel1_12) gt vth)
let nb2 = (v(b_sel2_0) gt vth) + (v(b_sel2_1) gt vth) + (v(b_sel2_2) gt vth) + (v(b_sel2_3) gt vth) + (v(b_sel2_4) gt vth) + (v(b_sel2_5) gt vth) + (v(b_sel2_6) gt vth) + (v(b_sel2_7) gt vth) + (v(b_sel2_8) gt vth) + (v(b_sel2_9) gt vth) + (v(b_sel2_10) gt vth) + (v(b_sel2_11) gt vth) + (v(b_sel2_12) gt vth)
meas tran cosim_op_taps1 find n1 at=0
meas tran cosim_op_taps2 find n2 at=0
meas tran op_taps1 find na1 at=0
meas tran op_taps2 find na2 at=0
meas tran op_a_s1 find v(a_sel1_12) at=0
meas tran op_a_s2 find v(a_sel2_6) at=0
meas tran op_a_fast find v(a_fast) at=0
meas tran op_a_hold find v(a_hold) at=0
meas tran alt_taps1 find nb1 at=0
meas tran alt_taps2 find nb2 at=0
meas tran op_b_s1 find v(b_sel1_7) at=0
meas tran op_b_s2 find v(b_sel2_0) at=0
meas tran op_b_fast find v(b_fast) at=0
meas tran op_b_hold find v(b_hold) at=0
meas tran tie_lo_v find v(a_sel1_0) at=0
let op_code_ok = (op_taps1 eq 1) and (op_taps2 eq 1) and (op_a_s1 gt vth) and (op_a_s2 gt vth) and (op_a_fast lt 0.1 * vth) and (op_a_hold lt 0.1 * vth)
let alt_code_ok = (alt_taps1 eq 1) and (alt_taps2 eq 1) and (op_b_s1 gt vth) and (op_b_s2 gt vth) and (op_b_fast lt 0.1 * vth) and (op_b_hold gt vth)
print op_code_ok alt_code_ok

if tran_ok eq 0
  echo "ERROR d_cosim transient: wrong reset decode, window, overlap or taps"
  quit 1
end
if op_code_ok eq 0
  echo "ERROR tie cells at the op: wrong taps for code 18"
  quit 1
end
if alt_code_ok eq 0
  echo "ERROR tie cells at the op: wrong taps for code 7 / TEST"
  quit 1
end
.endc
.end
