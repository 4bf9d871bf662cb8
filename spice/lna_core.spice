* dobra-lna analog core: leaf cells, lumped inductors and wire loads
.subckt lna_core rf_in rf_out tnode atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free vdda vss

* stage 1 and its inductors
xs1 rf_in tnode g1 d1 tnode_free vdda vss lna_stage1
xlg g1 vb1 ind_q8 l=5n
xld d1 vdda ind_q8 l=10n

* stage 2 and its tank
xs2 d1 vb2 vbc d2 rf_out vdda vss lna_stage2
xl2 d2 vdda ind_q8 l=2.5n

* test path
xdet tnode rf_out ref_det out_det vbd vbn det_on vdda vss det_pair
xmux vmon ref_det out_det atest sel_bias sel_ref sel_out atest_dis vdda vss atest_mux

* bias
xbias vb1 vb2 vbc vbd vbn vmon lna_off vdda vss lna_bias

* wires between the cells and to the inductors, from the floorplan
* The drawn cells bring their own wiring in their extracted netlists.
cw_rf_in rf_in vss 3f
cw_g1 g1 vss 4f
cw_d1 d1 vss 9f
cw_d2 d2 vss 4f
cw_rf_out rf_out vss 11f
cw_tnode tnode vss 21f
cw_vb1 vb1 vss 12f
cw_vb2 vb2 vss 12f
cw_vbc vbc vss 12f
cw_vbd vbd vss 7f
cw_vbn vbn vss 7f
cw_vmon vmon vss 8f
cw_ref_det ref_det vss 3f
cw_out_det out_det vss 3f
cw_atest atest vss 8f
.ends lna_core
