dobra-lna bond-wire term of the inferred gain: test-path transfer against S21
.param vdd=1.8 vddd=1.8 lbond=2n

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* port 1 behind the bond wire and pad, port 2 at the mixer input
v1 src 0 dc 0 ac 1 portnum 1 z0 50
lbond src rf_in {lbond}
cpad rf_in 0 300f
cmixer rf_out 0 150f
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* tester tone into the test node through 50 ohm, ATEST pin load
vtester tester 0 dc 0 ac 0
rtester tester tnode 50
cpad_test tnode 0 300f
catest atest 0 5.5p

* output-detector state of the test pass: detectors on, clamp open
vdet_on det_on_drive 0 {vddd}
vtnode_free tnode_free_drive 0 {vddd}
vsel_out sel_out_drive 0 {vddd}
xbuf_det_on det_on_drive 0 0 vddd vddd det_on sky130_fd_sc_hd__buf_2
xbuf_tnode_free tnode_free_drive 0 0 vddd vddd tnode_free sky130_fd_sc_hd__buf_2
xbuf_sel_out sel_out_drive 0 0 vddd vddd sel_out sky130_fd_sc_hd__buf_2

xcore rf_in rf_out tnode atest 0 det_on 0 0 sel_out 0 tnode_free 0 vdda 0 lna_core

.control
set num_threads=1
let lbond_nh = @lbond[inductance] * 1e9
echo "lbond_nh = $&lbond_nh"

* 20 log |V(rf_out)/V(tnode)| less S21, at this wire and at the 2 nH of the bench
foreach pass 1 2
  if $pass = 2
    alterparam lbond=2e-9
    reset
  end
  sp lin 3 3.99G 4.01G
  let s21_db = db(S_2_1[1])
  set s21_value = "$&s21_db"
  alter v1 ac = 0
  alter vtester ac = 1
  ac lin 3 3.99G 4.01G
  let path_db = db(v(rf_out)[1] / v(tnode)[1]) - $s21_value
  if $pass = 1
    set path_given = "$&path_db"
    echo "s21_4g_db = $s21_value"
    echo "path_minus_s21_db = $&path_db"
  else
    set path_nominal = "$&path_db"
  end
end

* against 20 log(|50 + jwL| / |50 + jw 2 nH|)
let omega = 2 * pi * 4e9
let closed_form_db = 20 * log10(sqrt(2500 + (omega * lbond_nh * 1e-9)^2) / sqrt(2500 + (omega * 2e-9)^2))
let bond_term_db = $path_given - $path_nominal
let bond_term_error_db = bond_term_db - closed_form_db
echo "bond_term_db = $&bond_term_db"
echo "closed_form_db = $&closed_form_db"
echo "bond_term_error_db = $&bond_term_error_db"
.endc
.end
