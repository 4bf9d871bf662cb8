* dobra-lna analog core: the drawn top cell and its three lumped inductors
* Every wire inside the core comes from the top cell's extraction. The loads
* below are the pins' own wiring beyond the core's edge to the inductors, about
* 40 um to L_G and L_2 and 60 um to L_D at 0.1 fF/um. The package (pad and
* bond wire) and the tester and mixer loads are in the benches.
.subckt lna_core rf_in rf_out tnode atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free gain_lo vdda vss

xtop rf_in rf_out tnode atest g1 vb1 d1 d2 lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free gain_lo vdda vss lna_top

* inductors
xlg g1 vb1 ind_q8 l=5n
xld d1 vdda ind_q8 l=10n
xl2 d2 vdda ind_q8 l=2.5n

* wiring to the inductors
cw_g1 g1 vss 4f
cw_vb1 vb1 vss 4f
cw_d1 d1 vss 6f
cw_d2 d2 vss 4f
.ends lna_core
