dobra-lna whole macro: power-up, aborted test pass, 4 GHz gain in normal mode
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-40 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
.param tstart=3.84u tstop=4.34u

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/dobra_lna.spice

* supplies ramp up together
vdda vdda 0 pwl(0 0 10n 0 210n {vdd})
vddd vddd 0 pwl(0 0 10n 0 210n {vddd})

* tester: 50 MHz clock, reset, GAIN_LO held low, a test pass aborted in the
* LNA-off state
vclk clk_src 0 pulse(0 {vddd} 300n 1n 1n 9n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {vddd})
rrst rst_src rst_n 50
rgain gain_lo 0 50
vtest test_src 0 pwl(0 0 600n 0 601n {vddd} 3.64u {vddd} 3.641u 0)
rtest test_src test_en 50

* RF source through the package, a small tone once the abort is over
brf rf_emf 0 v = {tone_emf} * sin(2*pi*ftone*time) * (time > {tstart} ? 1 : 0)
rsrc rf_emf rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

* mixer input, test pin and tester side of the test node
cload rf_out 0 150f
rload rf_out 0 50
catest atest 0 5.5p
ctest test_in 0 300f
rtester test_in 0 50

xdut rf_in rf_out test_in atest clk rst_n test_en gain_lo tone_req ready state0 state1 state2 vdda vddd 0 dobra_lna
cout_ready ready 0 2p
cout_tone tone_req 0 2p
cout_s0 state0 0 2p
cout_s1 state1 0 2p
cout_s2 state2 0 2p

.control
set num_threads=1
save v(rf_out) v(rf_emf) v(vddd) v(xdut.lna_off) v(xdut.gain_lo_core) v(xdut.tnode_free) v(state2) vdda#branch vddd#branch
* A step limit keeps the co-simulation clear of a timestep collapse that
* ngspice otherwise meets at some clock edges.
tran 5p 4.34u 0 100p

* the sequence passed through OUTLO and reached LNA-off before the abort
meas tran gain_lo_seen max v(xdut.gain_lo_core) from=2.75u to=3.5u
meas tran gain_lo_after max v(xdut.gain_lo_core) from=3.6u to=4.34u
meas tran lna_off_seen max v(xdut.lna_off) from=3.55u to=3.63u
meas tran lna_off_after max v(xdut.lna_off) from=3.65u to=4.34u
meas tran vout_pp pp v(rf_out) from=4.14u to=4.34u
meas tran vemf_pp pp v(rf_emf) from=4.14u to=4.34u
meas tran vddd_level avg v(vddd) from=4.14u to=4.34u
meas tran idda avg vdda#branch from=4.14u to=4.34u
let gain_db = 20*log10((vout_pp/2)/(vemf_pp/4))

* A sequencer that never ran would leave normal mode too, so the gain only
* counts when the test pass reached LNA-off and the abort cleared it, and the
* pass took the gain low in OUTLO and back.
if (lna_off_seen < 0.5*vddd_level) | (lna_off_after > 0.1*vddd_level)
  echo "chip: the sequencer did not reach LNA-off or the abort did not clear it"
  let gain_db = -100
end
if (gain_lo_seen < 0.5*vddd_level) | (gain_lo_after > 0.1*vddd_level)
  echo "chip: the sequencer did not set gain_lo in OUTLO or did not clear it"
  let gain_db = -100
end
let lna_off_seen_v = lna_off_seen
let lna_off_after_v = lna_off_after
let idd_ma = -idda*1e3
echo "gain_db = $&gain_db"
echo "lna_off_during_test_v = $&lna_off_seen_v"
echo "lna_off_after_abort_v = $&lna_off_after_v"
let gain_lo_seen_v = gain_lo_seen
echo "gain_lo_during_test_v = $&gain_lo_seen_v"
echo "idda_ma = $&idd_ma"
.endc
.end
