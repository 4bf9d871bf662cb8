Model bench: short two-tone run at 3.95 and 4.05 GHz
.include @HEADER@
.include @NETLIST@
.param lbond=2n
.param tone_dbm=-30
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
.include @ROOT@/spice/ind_q8.spice
.include @ROOT@/spice/lna_core.spice

vdda vdda 0 {vdd}

vtone1 emf1 0 sin(0 {tone_emf} 3.95G)
vtone2 emf emf1 sin(0 {tone_emf} 4.05G)
rsrc emf rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

cload rf_out 0 150f
rload rf_out 0 50
catest atest 0 5p
cpad_test tnode 0 300f

xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 0 vdda 0 lna_core

.control
set num_threads=1
save v(rf_out) v(emf1)
tran 2p 30n 10n 2p

meas tran emf_peak max v(emf1)
let pin_dbm = 10*log10(emf_peak^2 / 8 / 50 / 1e-3)
set pin = "$&pin_dbm"

* 20 ns hold whole cycles of both tones and of 3.85 and 4.15 GHz
linearize v(rf_out)
let vout = v(rf_out)
let phase = 2*pi*(time - time[0])
let fund_lo = 2*sqrt(mean(vout*cos(3.95e9*phase))^2 + mean(vout*sin(3.95e9*phase))^2)
let fund_hi = 2*sqrt(mean(vout*cos(4.05e9*phase))^2 + mean(vout*sin(4.05e9*phase))^2)
let im3_lo = 2*sqrt(mean(vout*cos(3.85e9*phase))^2 + mean(vout*sin(3.85e9*phase))^2)
let im3_hi = 2*sqrt(mean(vout*cos(4.15e9*phase))^2 + mean(vout*sin(4.15e9*phase))^2)
let fund_db = (db(fund_lo) + db(fund_hi)) / 2
let im3_db = (db(im3_lo) + db(im3_hi)) / 2
let iip3 = $pin + (fund_db - im3_db) / 2
echo "iip3_dbm = $&iip3"
.endc
.end
