* dobra-lna analog core: the five drawn cells as layout/lna_top.tcl places and wires them
.subckt lna_top rf_in rf_out tnode atest g1 vb1 d1 d2 lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free gain_lo vdda vss
xs1 rf_in tnode g1 d1 tnode_free vdda vss lna_stage1
xs2 d1 vb2 vbc d2 rf_out gain_lo vdda vss lna_stage2
xdet tnode rf_out ref_det out_det vbd vbn det_on vdda vss det_pair
xmux vmon ref_det out_det atest sel_bias sel_ref sel_out atest_dis vdda vss atest_mux
xbias vb1 vb2 vbc vbd vbn vmon lna_off vdda vss lna_bias
.ends lna_top
