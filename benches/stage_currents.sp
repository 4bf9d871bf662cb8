dobra-lna stage currents at the operating point, from the inductor branches of the whole core
.param vdd=1.8 vddd=1.8 lbond=2n

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}

* The core is one extraction with a single vss, so the stage currents are read
* from the tanks. L_2 carries all of M2's current. R_L sits across L_D and
* carries a sixth of M1's, so its current is the voltage across L_D over a kit
* resistor of R_L's size (res_high_po_5p73, 1.5 um), measured here at the corner.
xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 0 vdda 0 lna_core
xrl_copy rl_copy 0 0 sky130_fd_pr__res_high_po_5p73 l=1.5
irl_copy 0 rl_copy 1m

* terminated RF ports and test node, normal mode
rsrc rf_pkg 0 50
lbond rf_pkg rf_in {lbond}
rload rf_out 0 50
rtest tnode 0 50

.control
set num_threads=1
op
let r_l = v(rl_copy) / 1m
let i_ld = -l.xcore.xld.l1#branch
let i_l2 = -l.xcore.xl2.l1#branch
let i_rl = (v(vdda) - v(xcore.d1)) / r_l
let i_m1_ma = (i_ld + i_rl) * 1e3
let i_m2_ma = i_l2 * 1e3
let i_bias_ua = (-i(vdda) - i_ld - i_l2 - i_rl) * 1e6
let vb1_v = v(xcore.vb1)
let vb2_v = v(xcore.xtop.vb2)
let vbc_v = v(xcore.xtop.vbc)
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_bias_ua = $&i_bias_ua"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vbc_v = $&vbc_v"
.endc
.end
