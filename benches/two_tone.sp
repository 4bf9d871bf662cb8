dobra-lna two-tone intermodulation at 4 GHz
.param vdd=1.8 lbond=2n
.param tone_dbm=-30
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}

* two tones 20 MHz apart, each at tone_dbm available power
vtone1 emf1 0 sin(0 {tone_emf} 3.99G)
vtone2 emf emf1 sin(0 {tone_emf} 4.01G)
rsrc emf rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

cload rf_out 0 150f
rload rf_out 0 50
catest atest 0 5.5p
ctest test_in 0 300f

* normal mode: every control at 0 V
xcore rf_in rf_out test_in atest 0 0 0 0 0 0 0 vdda 0 lna_core

.control
set num_threads=1
set specwindow=none
save v(rf_out) v(emf1)
tran 2p 160n 60n 2p

meas tran emf_peak max v(emf1)
let pin_dbm = 10*log10(emf_peak^2 / 8 / 50 / 1e-3)

* 100 ns of record gives 10 MHz bins, coherent with both tones
linearize v(rf_out)
fft v(rf_out)
let fund_db = (db(v(rf_out)[399]) + db(v(rf_out)[401])) / 2
let im3_db = (db(v(rf_out)[397]) + db(v(rf_out)[403])) / 2
let iip3 = pin_dbm + (fund_db - im3_db) / 2
echo "iip3_dbm = $&iip3"
let im3_below = fund_db - im3_db
echo "im3_below_db = $&im3_below"
.endc
.end
