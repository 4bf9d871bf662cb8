dobra-lna supply power in normal mode, detectors off
.param vdd=1.8 vddd=1.8 lbond=2n

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/dobra_lna.spice

* supplies
vdda vdda 0 pwl(0 0 10n 0 110n {vdd})
vddd vddd 0 pwl(0 0 10n 0 110n {vddd})

* tester: clock on VDDD levels, reset and test enable held low, GAIN_LO high from 4 us
vclk clk_src 0 pulse(0 {vddd} 200n 1n 1n 9n 20n)
rclk clk_src clk 50
rrst rst_n 0 50
rtest test_en 0 50
vgain gain_src 0 pwl(0 0 4u 0 4.001u {vddd})
rgain gain_src gain_lo 50

* RF input terminated through the package
rsrc rf_pkg 0 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

* mixer input, test pin and test node pad
cload rf_out 0 150f
rload rf_out 0 50
catest atest 0 5.5p
ctest test_in 0 300f

xdut rf_in rf_out test_in atest clk rst_n test_en gain_lo tone_req ready state0 state1 state2 vdda vddd 0 dobra_lna
cout_ready ready 0 2p
cout_tone tone_req 0 2p
cout_s0 state0 0 2p
cout_s1 state1 0 2p
cout_s2 state2 0 2p

.tran 1n 5u 0 5n

.control
set num_threads=1
save v(vdda) v(vddd) i(vdda) i(vddd) l.xdut.xcore.xld.l1#branch l.xdut.xcore.xl2.l1#branch
run

* averages over 3 to 4 us in high gain and 4.5 to 5 us in low gain
* Each is taken from a running integral, which rises monotonically because
* power and both stage currents are positive after start-up.
let energy = integ(-(v(vdda) * i(vdda) + v(vddd) * i(vddd)))
let charge1 = integ(-l.xdut.xcore.xld.l1#branch)
let charge2 = integ(-l.xdut.xcore.xl2.l1#branch)
let low_gain = 0
while low_gain < 2
  let from = 3u + low_gain*1.5u
  let to = 4u + low_gain*1u
  let before = time lt from
  let after = time gt to
  let span = vecmax(time*(1 - after)) - vecmin(time + 1*before)
  let power = (vecmax(energy*(1 - after)) - vecmin(energy + 1*before)) / span * 1e3
  let stage1 = (vecmax(charge1*(1 - after)) - vecmin(charge1 + 1*before)) / span * 1e3
  let stage2 = (vecmax(charge2*(1 - after)) - vecmin(charge2 + 1*before)) / span * 1e3
  if low_gain eq 0
    echo "power_mw = $&power"
    echo "i_stage1_ma = $&stage1"
    echo "i_stage2_ma = $&stage2"
  else
    echo "power_lo_mw = $&power"
    echo "i_stage1_lo_ma = $&stage1"
    echo "i_stage2_lo_ma = $&stage2"
  end
  let low_gain = low_gain + 1
end
.endc
.end
