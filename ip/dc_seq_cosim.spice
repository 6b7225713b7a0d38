* ---------------------------------------------------------------------------
* dc_seq_cosim.spice  sequencer logic through d_cosim (Icarus)
* ---------------------------------------------------------------------------
* Runs rtl/dc_seq.sv (wrapper rtl/dc_seq_cosim.sv) compiled to
* $ROOT/build/rtl/dc_seq_cosim.vvp by `make rtl`. Bridges only: no devices.
* d_cosim sets no output at time 0, so an operating point sees every
* output low; static benches hold the controls with tie cells instead.
* Parameter vdd sets the bridge threshold and the output high level.
.subckt dc_seq_logic VDD VSS CLK RSTN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 TEST
+ FASTCNT7 FASTCNT6 FASTCNT5 FASTCNT4 FASTCNT3 FASTCNT2 FASTCNT1 FASTCNT0
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ FAST HOLD vdd=1.2

* input bridges, threshold vdd/2
.model dcs_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aadc [CLK RSTN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 TEST FASTCNT7 FASTCNT6 FASTCNT5 FASTCNT4 FASTCNT3 FASTCNT2 FASTCNT1 FASTCNT0]
+ [d_clk d_rstn d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_test d_fastcnt7 d_fastcnt6 d_fastcnt5 d_fastcnt4 d_fastcnt3 d_fastcnt2 d_fastcnt1 d_fastcnt0] dcs_adc

* Icarus simulation of dc_seq_cosim
.model dcs_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dc_seq_cosim.vvp"] delay=50p
acosim [d_clk d_rstn d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_test d_fastcnt7 d_fastcnt6 d_fastcnt5 d_fastcnt4 d_fastcnt3 d_fastcnt2 d_fastcnt1 d_fastcnt0]
+ [d_sel1_12 d_sel1_11 d_sel1_10 d_sel1_9 d_sel1_8 d_sel1_7 d_sel1_6 d_sel1_5 d_sel1_4 d_sel1_3 d_sel1_2 d_sel1_1 d_sel1_0 d_sel2_12 d_sel2_11 d_sel2_10 d_sel2_9 d_sel2_8 d_sel2_7 d_sel2_6 d_sel2_5 d_sel2_4 d_sel2_3 d_sel2_2 d_sel2_1 d_sel2_0 d_fast d_hold] dcs_vlog

* output bridges, 0 / vdd, 100 ps edges
.model dcs_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
adac [d_sel1_12 d_sel1_11 d_sel1_10 d_sel1_9 d_sel1_8 d_sel1_7 d_sel1_6 d_sel1_5 d_sel1_4 d_sel1_3 d_sel1_2 d_sel1_1 d_sel1_0 d_sel2_12 d_sel2_11 d_sel2_10 d_sel2_9 d_sel2_8 d_sel2_7 d_sel2_6 d_sel2_5 d_sel2_4 d_sel2_3 d_sel2_2 d_sel2_1 d_sel2_0 d_fast d_hold]
+ [SEL1_12 SEL1_11 SEL1_10 SEL1_9 SEL1_8 SEL1_7 SEL1_6 SEL1_5 SEL1_4 SEL1_3 SEL1_2 SEL1_1 SEL1_0 SEL2_12 SEL2_11 SEL2_10 SEL2_9 SEL2_8 SEL2_7 SEL2_6 SEL2_5 SEL2_4 SEL2_3 SEL2_2 SEL2_1 SEL2_0 FAST HOLD] dcs_dac
.ends dc_seq_logic
