Detector reading noise on ATEST, with the tone steps it is judged against
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-25 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

* KLU gives wrong .noise results
.options sparse

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xcore rf_in rf_out tnode atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free 0 vdda 0 lna_core

* load board: terminated RF input, mixer load, tester pin
vrf rf_emf 0 dc 0 ac 1
rsource rf_emf rf_pkg 50
lwire rf_pkg rf_in {lbond}
cpad_rf rf_in 0 300f
rmixer rf_out 0 50
cmixer rf_out 0 150f
ctester atest 0 5p
cpad_atest atest 0 0.5p

* tester tone, off until the transient switches it on
venvelope envelope 0 dc 0 pwl(0 0 200n 0 201n 1)
btone tone 0 v = {tone_emf}*v(envelope)*sin(2*3.14159265359*{ftone}*time)
rtone tone tnode 50
cpad_test tnode 0 300f

* detector-reading state, output detector on ATEST
vlna_off lna_off_drive 0 0
vdet_on det_on_drive 0 {vddd}
vtnode_free tnode_free_drive 0 {vddd}
vsel_bias sel_bias_drive 0 0
vsel_ref sel_ref_drive 0 0
vsel_out sel_out_drive 0 {vddd}
vatest_dis atest_dis_drive 0 0

* kit buffers between the sequencer and the analog pins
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

op
set supply = $&v(vddd)

* output detector selected
noise v(atest) vrf dec 20 1 10G
setplot noise1
let out_density = onoise_spectrum

* reference detector selected
alter vsel_out dc=0
alter vsel_ref dc=$supply
noise v(atest) vrf dec 20 1 10G
setplot noise3
let ref_density = onoise_spectrum
setplot noise1
let ref_density = noise3.ref_density
wrdata detector_noise.dat out_density ref_density

* S21 at the tone frequency in the same state, for the scaling to the floor
ac lin 1 4G 4G
let s21_db = db(2*v(rf_out))
set gain_plot = $curplot

* tone steps of both hold nodes, read directly because the mux passes DC
option reltol=1e-5
save v(xcore.xtop.ref_det) v(xcore.xtop.out_det)
tran 10p 400n 0 10p
meas tran ref_off avg v(xcore.xtop.ref_det) from=150n to=200n
meas tran ref_on avg v(xcore.xtop.ref_det) from=350n to=400n
meas tran out_off avg v(xcore.xtop.out_det) from=150n to=200n
meas tran out_on avg v(xcore.xtop.out_det) from=350n to=400n
let ref_step = ref_on - ref_off
let out_step = out_on - out_off
let s21_db = {$gain_plot}.s21_db
print ref_step out_step s21_db > detector_steps.txt
.endc
.end
