dobra-lna production gain test with the gain loaded down: S21 at 4 GHz, then the test states
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-25 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
.param probe_dbm=-40
.param probe_emf={2*sqrt(2*50*1e-3*pwr(10, probe_dbm/10))}

* S21 the load at RF_OUT is set for, and the load itself (found below)
.param s21_target=8
.param rload=50
.csparam target={s21_target}

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xcore rf_in rf_out test_in atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free 0 vdda 0 lna_core

* RF input terminated in 50 ohm through the package; a -40 dBm probe tone
* from 40 to 80 ns measures S21 in normal mode, and vac drives the AC runs
brf rf_mid 0 v = {probe_emf} * v(probe_envelope) * sin(2*pi*ftone*time)
vprobe probe_envelope 0 pwl(0 0 40n 0 40.1n 1 80n 1 80.1n 0)
vac rf_emf rf_mid dc 0 ac 1
rsrc rf_emf rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

* mixer input, with its resistance as the lever that lowers the gain
rload rf_out 0 {rload}
cload rf_out 0 150f

* Test states as the sequencer steps them at 50 MHz: BIAS_MON from 100 ns,
* then REF, OUT and OFF, each a 40 ns discharge, a tone-off half of 400 ns
* and a tone-on half of 400 ns. The tester here turns its tone on as the infer
* bench's does, 240 ns into a tone-on half (80 ns before READY, later than the
* datasheet's SETTLE less 150 ns), and off 35 ns into the next half.
vlna_off lna_off_drive 0 pwl(0 0 2180n 0 2181n {vddd})
vdet_on det_on_drive 0 pwl(0 0 100n 0 101n {vddd})
vtnode_free tnode_free_drive 0 pwl(0 0 100n 0 101n {vddd})
vsel_bias sel_bias_drive 0 pwl(0 0 100n 0 101n {vddd} 500n {vddd} 501n 0)
vsel_ref sel_ref_drive 0 pwl(0 0 540n 0 541n {vddd} 1340n {vddd} 1341n 0)
vsel_out sel_out_drive 0 pwl(0 0 1380n 0 1381n {vddd} 2180n {vddd} 2181n 0 2220n 0 2221n {vddd})
vatest_dis atest_dis_drive 0 pwl(0 0 500n 0 501n {vddd} 540n {vddd} 541n 0
+ 1340n 0 1341n {vddd} 1380n {vddd} 1381n 0 2180n 0 2181n {vddd} 2220n {vddd} 2221n 0)
vtone tone_envelope 0 pwl(0 0 1180n 0 1180.1n 1 1375n 1 1375.1n 0 2020n 0 2020.1n 1
+ 2215n 1 2215.1n 0 2860n 0 2860.1n 1)
btone tester_emf 0 v = {tone_emf} * v(tone_envelope) * sin(2*pi*ftone*time)
rtone tester_emf test_in 50
ctest test_in 0 300f

* kit buffers between the sequencer and the analog pins, with their wire loads
xbuf_lna_off lna_off_drive 0 0 vddd vddd lna_off sky130_fd_sc_hd__buf_2
xbuf_det_on det_on_drive 0 0 vddd vddd det_on sky130_fd_sc_hd__buf_2
xbuf_tnode_free tnode_free_drive 0 0 vddd vddd tnode_free sky130_fd_sc_hd__buf_2
xbuf_sel_bias sel_bias_drive 0 0 vddd vddd sel_bias sky130_fd_sc_hd__buf_2
xbuf_sel_ref sel_ref_drive 0 0 vddd vddd sel_ref sky130_fd_sc_hd__buf_2
xbuf_sel_out sel_out_drive 0 0 vddd vddd sel_out sky130_fd_sc_hd__buf_2
xbuf_atest_dis atest_dis_drive 0 0 vddd vddd atest_dis sky130_fd_sc_hd__buf_2
cw_lna_off lna_off 0 10f
cw_det_on det_on 0 10f
cw_tnode_free tnode_free 0 10f
cw_sel_bias sel_bias 0 10f
cw_sel_ref sel_ref 0 10f
cw_sel_out sel_out 0 10f
cw_atest_dis atest_dis 0 10f

* test pin load
catest atest 0 5.5p

.control
set num_threads=1
set numdgt=12

* Load search in normal mode. With rload at 50 and at 25 ohm the output is a
* Norton source into the load's conductance, so one more AC run at the
* conductance that gives the target S21 lands on it.
ac lin 1 4e9 4e9
let v_50 = v(rf_out)
alterparam rload=25
reset
ac lin 1 4e9 4e9
let v_25 = v(rf_out)
let v_50 = ac1.v_50
let g_50 = 1/50
let g_25 = 1/25
let y_out = (v_25*g_25 - v_50*g_50)/(v_50 - v_25)
let i_norton = v_50*(y_out + g_50)
let v_target = 10^(target/20)/2
let g_load = sqrt((mag(i_norton)/v_target)^2 - imag(y_out)^2) - real(y_out)
* a target above the reach of an open output leaves a 100 kohm load
if g_load lt 1e-5
  let g_load = 1e-5
end
let load_ohm = 1/g_load
echo "load_ohm = $&load_ohm"
alterparam rload = $&load_ohm
reset
ac lin 1 4e9 4e9
let s21_ac_db = 20*log10(2*mag(v(rf_out)))
echo "s21_ac_db = $&s21_ac_db"

* the test states, from the normal-mode operating point
option reltol=1e-5 klu
save v(atest) v(rf_out) v(rf_emf)
tran 10p 3005n 0 100p

* S21 from the probe tone, as the infer bench takes it
meas tran probe_out pp v(rf_out) from=60n to=80n
meas tran probe_in pp v(rf_emf) from=60n to=80n
let s21_db = 20*log10(2*probe_out/probe_in)
echo "s21_db = $&s21_db"

* READY windows of the sequencer, averaged 10 ns after the rise to 20 ns before the fall
meas tran ref_off avg v(atest) from=870n to=920n
meas tran ref_on avg v(atest) from=1270n to=1320n
meas tran out_off avg v(atest) from=1710n to=1760n
meas tran out_on avg v(atest) from=2110n to=2160n
meas tran lnaoff_off avg v(atest) from=2550n to=2600n
meas tran lnaoff_on avg v(atest) from=2950n to=3000n
print ref_off ref_on out_off out_on lnaoff_off lnaoff_on s21_db > readings.txt
.endc
.end
