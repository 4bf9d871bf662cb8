* dobra-lna macro: analog core, sequencer and pin buffers
.subckt dobra_lna rf_in rf_out test_in atest clk rst_n test_en gain_lo tone_req ready state0 state1 state2 vdda vddd vss

* analog core
xcore rf_in rf_out test_in atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free gain_lo_core vdda vss lna_core

* weak pull-downs, about 100 kohm
xpd_clk clk vss vss sky130_fd_pr__res_high_po_0p35 l=100
xpd_rst rst_n vss vss sky130_fd_pr__res_high_po_0p35 l=100
xpd_test test_en vss vss sky130_fd_pr__res_high_po_0p35 l=100
xpd_gain gain_lo vss vss sky130_fd_pr__res_high_po_0p35 l=100

* input buffers
xbi_clk clk vss vss vddd vddd clk_b sky130_fd_sc_hd__buf_2
xbi_rst rst_n vss vss vddd vddd rst_n_b sky130_fd_sc_hd__buf_2
xbi_test test_en vss vss vddd vddd test_en_b sky130_fd_sc_hd__buf_2
xbi_gain gain_lo vss vss vddd vddd gain_lo_b sky130_fd_sc_hd__buf_2

* sequencer
* The logic runs in Icarus through d_cosim. Bridges stand where the
* synthesised gates would meet the buffers, with real edges, and every
* pin that reaches the analog blocks is driven by a kit buffer on VDDD.
aadc [clk_b rst_n_b test_en_b gain_lo_b] [clk_d rst_n_d test_en_d gain_lo_d] seq_adc
* d_cosim takes the first node of a list as the top bit of the vector.
aseq [gain_lo_d test_en_d rst_n_d clk_d]
+ [gain_lo_q_d state2_d state1_d state0_d ready_d tone_req_d tnode_free_d atest_dis_d
+  sel_out_d sel_ref_d sel_bias_d det_on_d lna_off_d] seq_logic
adac [lna_off_d det_on_d sel_bias_d sel_ref_d sel_out_d atest_dis_d tnode_free_d
+     tone_req_d ready_d state0_d state1_d state2_d gain_lo_q_d]
+    [lna_off_l det_on_l sel_bias_l sel_ref_l sel_out_l atest_dis_l tnode_free_l
+     tone_req_l ready_l state0_l state1_l state2_l gain_lo_l] seq_dac
* One threshold, so the bridge never passes an unknown between 0 and 1. Icarus
* takes 0 to x and x to 1 as two rising edges, which doubled the clock once
* the time steps were fine enough to resolve the band between two thresholds.
.model seq_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p)
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=150p t_fall=150p)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_seq.vvp"]

* control and output buffers
xbo_off lna_off_l vss vss vddd vddd lna_off sky130_fd_sc_hd__buf_2
xbo_det det_on_l vss vss vddd vddd det_on sky130_fd_sc_hd__buf_2
xbo_bias sel_bias_l vss vss vddd vddd sel_bias sky130_fd_sc_hd__buf_2
xbo_ref sel_ref_l vss vss vddd vddd sel_ref sky130_fd_sc_hd__buf_2
xbo_out sel_out_l vss vss vddd vddd sel_out sky130_fd_sc_hd__buf_2
xbo_dis atest_dis_l vss vss vddd vddd atest_dis sky130_fd_sc_hd__buf_2
xbo_free tnode_free_l vss vss vddd vddd tnode_free sky130_fd_sc_hd__buf_2
xbo_gain gain_lo_l vss vss vddd vddd gain_lo_core sky130_fd_sc_hd__buf_2
xbo_tone tone_req_l vss vss vddd vddd tone_req sky130_fd_sc_hd__buf_2
xbo_ready ready_l vss vss vddd vddd ready sky130_fd_sc_hd__buf_2
xbo_s0 state0_l vss vss vddd vddd state0 sky130_fd_sc_hd__buf_2
xbo_s1 state1_l vss vss vddd vddd state1 sky130_fd_sc_hd__buf_2
xbo_s2 state2_l vss vss vddd vddd state2 sky130_fd_sc_hd__buf_2

* estimated wiring from the buffers to the core's control pins
cw_lna_off lna_off vss 10f
cw_det_on det_on vss 10f
cw_sel_bias sel_bias vss 10f
cw_sel_ref sel_ref vss 10f
cw_sel_out sel_out vss 10f
cw_atest_dis atest_dis vss 10f
cw_tnode_free tnode_free vss 10f
cw_gain_lo gain_lo_core vss 10f
.ends dobra_lna
