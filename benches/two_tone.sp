dobra-lna two-tone intermodulation at 4 GHz
.param vdd=1.8 vddd=1.8 lbond=2n gain_lo=0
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

* normal mode, every test control at 0 V; gain_lo = 1 selects low gain
vgain_lo gain_lo_bit 0 {gain_lo}
egain_lo gain_lo gain_lo_bit 0 0 {vddd}
xcore rf_in rf_out test_in atest 0 0 0 0 0 0 0 gain_lo vdda 0 lna_core

.control
set num_threads=1
save v(rf_out) v(emf1)
tran 2p 160n 60n 2p

meas tran emf_peak max v(emf1)
let pin_dbm = 10*log10(emf_peak^2 / 8 / 50 / 1e-3)
set pin = "$&pin_dbm"

* 100 ns of record holds a whole number of cycles of both tones and both
* third-order products, so a plain DFT at each frequency is exact.
linearize v(rf_out)
let vout = v(rf_out)
let phase = 2*pi*time
let fund_lo = 2*sqrt(mean(vout*cos(3.99e9*phase))^2 + mean(vout*sin(3.99e9*phase))^2)
let fund_hi = 2*sqrt(mean(vout*cos(4.01e9*phase))^2 + mean(vout*sin(4.01e9*phase))^2)
let im3_lo = 2*sqrt(mean(vout*cos(3.97e9*phase))^2 + mean(vout*sin(3.97e9*phase))^2)
let im3_hi = 2*sqrt(mean(vout*cos(4.03e9*phase))^2 + mean(vout*sin(4.03e9*phase))^2)
let fund_db = (db(fund_lo) + db(fund_hi)) / 2
let im3_db = (db(im3_lo) + db(im3_hi)) / 2
let iip3 = $pin + (fund_db - im3_db) / 2
echo "iip3_dbm = $&iip3"
let im3_below = fund_db - im3_db
echo "im3_below_db = $&im3_below"
.endc
.end
