dobra-lna detector steps against the tester's tone level, both detectors on, LNA at full gain
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-25 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xcore rf_in rf_out test_in atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free 0 vdda 0 lna_core

* load board: terminated RF input, mixer load, tester pin
rsrc rf_src 0 50
lbond rf_src rf_in {lbond}
cpad rf_in 0 300f
rload rf_out 0 50
cload rf_out 0 150f
catest atest 0 5.5p

* tester tone from 200 ns
vtone tone_envelope 0 pwl(0 0 200n 0 200.1n 1)
btone tester_emf 0 v = {tone_emf} * v(tone_envelope) * sin(2*pi*ftone*time)
rtone tester_emf test_in 50
ctest test_in 0 300f

* test mode with both detectors on and ATEST open, through the kit buffers
vlna_off lna_off_drive 0 0
vdet_on det_on_drive 0 {vddd}
vtnode_free tnode_free_drive 0 {vddd}
vsel_bias sel_bias_drive 0 0
vsel_ref sel_ref_drive 0 0
vsel_out sel_out_drive 0 0
vatest_dis atest_dis_drive 0 0
xbuf_lna_off lna_off_drive 0 0 vddd vddd lna_off sky130_fd_sc_hd__buf_2
xbuf_det_on det_on_drive 0 0 vddd vddd det_on sky130_fd_sc_hd__buf_2
xbuf_tnode_free tnode_free_drive 0 0 vddd vddd tnode_free sky130_fd_sc_hd__buf_2
xbuf_sel_bias sel_bias_drive 0 0 vddd vddd sel_bias sky130_fd_sc_hd__buf_2
xbuf_sel_ref sel_ref_drive 0 0 vddd vddd sel_ref sky130_fd_sc_hd__buf_2
xbuf_sel_out sel_out_drive 0 0 vddd vddd sel_out sky130_fd_sc_hd__buf_2
xbuf_atest_dis atest_dis_drive 0 0 vddd vddd atest_dis sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set numdgt=12

* Each level is its own run. The tone-off level is read in the run itself
* and not taken from the operating point, because the hold nodes move by a
* few microvolts in the first 100 ns after it.
foreach level -37 -34 -31 -28 -25 -22 -19 -16 -13
  alterparam tone_dbm = $level
  reset
  * reset takes the options back to the deck's own
  option reltol=1e-5 klu
  save v(xcore.xtop.ref_det) v(xcore.xtop.out_det)
  tran 10p 450n 0 100p
  meas tran ref_off avg v(xcore.xtop.ref_det) from=150n to=200n
  meas tran ref_on avg v(xcore.xtop.ref_det) from=400n to=450n
  meas tran out_off avg v(xcore.xtop.out_det) from=150n to=200n
  meas tran out_on avg v(xcore.xtop.out_det) from=400n to=450n
  let ref_mv = (ref_on - ref_off)*1e3
  let out_mv = (out_on - out_off)*1e3
  let ratio_db = 10*log10(out_mv/ref_mv)
  let tag = abs($level)
  echo "ref_step_mv_m$&tag = $&ref_mv"
  echo "out_step_mv_m$&tag = $&out_mv"
  echo "step_ratio_db_m$&tag = $&ratio_db"
  destroy
end
.endc
.end
