dobra-lna stage currents at the operating point, read in each stage's vss return
.param vdd=1.8 vddd=1.8 lbond=2n

.include $ROOT/spice/ind_q8.spice

vdda vdda 0 {vdd}

* The stages and the bias joined as in lna_core, with a 0 V source between each
* stage's vss pin and ground. M1 and M2 are the only devices with a DC path to
* those pins, so the sources read their currents even from extracted netlists,
* which rename the devices. The L_D branch would miss the sixth of M1's current
* that R_L carries.
xs1 rf_in tnode g1 d1 0 vdda s1_vss lna_stage1
vs1 s1_vss 0 0
xlg g1 vb1 ind_q8 l=5n
xld d1 vdda ind_q8 l=10n
xs2 d1 vb2 vbc d2 rf_out vdda s2_vss lna_stage2
vs2 s2_vss 0 0
xl2 d2 vdda ind_q8 l=2.5n
xbias vb1 vb2 vbc vbd vbn vmon 0 vdda 0 lna_bias

* terminated RF ports and test node, normal mode
rsrc rf_pkg 0 50
lbond rf_pkg rf_in {lbond}
rload rf_out 0 50
rtest tnode 0 50

.control
set num_threads=1
op
let i_m1_ma = i(vs1) * 1e3
let i_m2_ma = i(vs2) * 1e3
let i_bias_ua = (-i(vdda) - i(vs1) - i(vs2)) * 1e6
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vbc_v = v(vbc)
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_bias_ua = $&i_bias_ua"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vbc_v = $&vbc_v"
.endc
.end
