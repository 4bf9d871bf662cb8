Model bench: test path at 4 GHz, detector levels, steps and settling
.include @HEADER@
.include @NETLIST@
.param lbond=2n
.param tone_emf=35.6m
.include @ROOT@/spice/ind_q8.spice
.include @ROOT@/spice/lna_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xcore rf_in rf_out tnode atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free 0 vdda 0 lna_core

* load board: terminated RF input, mixer load, tester pin
rsource rf_source 0 50
lwire rf_source rf_in {lbond}
cpad_rf rf_in 0 300f
rmixer rf_out 0 50
cmixer rf_out 0 150f
ctester atest 0 5p
cpad_atest atest 0 0.5p

* tester tone from 120 ns, -25 dBm available; vac carries the small-signal runs
venvelope envelope 0 pwl(0 0 120n 0 121n 1)
btone tone 0 v = {tone_emf}*v(envelope)*sin(2*3.14159265359*4e9*time)
vac tone tone_ac dc 0 ac 1
rtone tone_ac tnode 50
cpad_test tnode 0 300f

* output detector state, controls held at VDDD
vlna_off lna_off 0 0
vdet_on det_on 0 {vddd}
vtnode_free tnode_free 0 {vddd}
vsel_bias sel_bias 0 0
vsel_ref sel_ref 0 0
vsel_out sel_out 0 {vddd}
vatest_dis atest_dis 0 0

.control
set num_threads=1
option numdgt=10

op
set supply = $&v(vddd)
let vmon = v(xcore.xtop.vmon)
echo "vmon = $&vmon"

ac lin 1 4G 4G
let tnode_gain = mag(v(tnode))
let couple = mag(v(rf_in)/v(tnode))
let path_gain = mag(v(rf_out)/v(tnode))
echo "tnode_gain = $&tnode_gain"
echo "couple = $&couple"
echo "path_gain = $&path_gain"

* LNA off: what reaches the output from RF_IN
alter vlna_off dc=$supply
ac lin 1 4G 4G
let off_gain = mag(v(rf_out)/v(rf_in))
echo "off_gain = $&off_gain"
alter vlna_off dc=0

* clamp on: tnode's share of the tone in normal mode
alter vtnode_free dc=0
ac lin 1 4G 4G
let clamp_gain = mag(v(tnode))
echo "clamp_gain = $&clamp_gain"
alter vtnode_free dc=$supply

option reltol=1e-5
save xcore.xtop.ref_det xcore.xtop.out_det
tran 10p 300n 0 10p
linearize xcore.xtop.ref_det xcore.xtop.out_det
set wr_singlescale
wrdata detectors.dat xcore.xtop.ref_det xcore.xtop.out_det
.endc
.end
