dobra-lna gain step at 4 GHz between the two gain modes
.param vdd=1.8 vddd=1.8 lbond=2n gain_lo=0

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}

* 50 ohm source through the package
vsrc src 0 dc 0 ac 1
rsrc src rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

* mixer input
cload rf_out 0 150f
rload rf_out 0 50

catest atest 0 5p
cpad_test tnode 0 300f

vgain_lo gain_lo_bit 0 {gain_lo}
egain_lo gain_lo gain_lo_bit 0 0 {vddd}
xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 gain_lo vdda 0 lna_core

.control
set num_threads=1

* high gain, then low gain
ac lin 1 4e9 4e9
let s21_high = 20*log10(2*mag(v(rf_out)))
alterparam gain_lo=1
reset
ac lin 1 4e9 4e9
let s21_low = 20*log10(2*mag(v(rf_out)))
let s21_high = ac1.s21_high
let step = s21_high - s21_low
echo "s21_high_db = $&s21_high"
echo "s21_low_db = $&s21_low"
echo "step_db = $&step"
.endc
.end
