dobra-lna S-parameters through the bond wire into the mixer input
.param vdd=1.8 vddd=1.8 lbond=2n gain_lo=0

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}

* port 1 behind the bond wire and pad
v1 src 0 dc 0 ac 1 portnum 1 z0 50
lbond src rf_in {lbond}
cpad rf_in 0 300f

* port 2 with the mixer input capacitance
cmixer rf_out 0 150f
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* tester pin loads, no tester attached
catest atest 0 5p
cpad_test tnode 0 300f

* normal mode, every test control low; gain_lo = 1 selects low gain
vgain_lo gain_lo_bit 0 {gain_lo}
egain_lo gain_lo gain_lo_bit 0 0 {vddd}
xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 gain_lo vdda 0 lna_core

.control
set num_threads=1
sp lin 797 0.1G 20G

let f = frequency
let in_band = (f ge 3.0999e9) and (f le 4.8001e9)
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s12_db = db(S_1_2)
let s21_min = vecmin(s21_db + 1000*(1 - in_band))
let s11_max = vecmax(s11_db - 1000*(1 - in_band))
let s12_max = vecmax(s12_db - 1000*(1 - in_band))

* Rollett factor over the whole sweep
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_lowest = vecmin(rollett)

* curves for the datasheet
wrdata sp_curves.dat s21_db s11_db s12_db

echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
echo "s12_max_db = $&s12_max"
echo "k_min = $&k_lowest"
.endc
.end
