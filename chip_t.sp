dobra-lna whole macro: power-up, aborted test pass, 4 GHz gain in normal mode
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-40 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
.param tstart=3.0u tstop=3.5u

.include /work/main/spice/ind_q8.spice
.include /work/main/spice/lna_core.spice
.include stubs.spice
.include /tmp/dobra_dev/models_tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /tmp/lead/dobra_lna_t.spice

* supplies ramp up together
vdda vdda 0 pwl(0 0 10n 0 210n {vdd})
vddd vddd 0 pwl(0 0 10n 0 210n {vddd})

* tester: 50 MHz clock, reset, a test pass aborted in the LNA-off state
vclk clk_src 0 pulse(0 {vddd} 300n 1n 1n 9n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {vddd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 600n 0 601n {vddd} 2.8u {vddd} 2.801u 0)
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

xdut rf_in rf_out test_in atest clk rst_n test_en tone_req ready state0 state1 state2 vdda vddd 0 dobra_lna
cout_ready ready 0 2p
cout_tone tone_req 0 2p
cout_s0 state0 0 2p
cout_s1 state1 0 2p
cout_s2 state2 0 2p

.control
set num_threads=1
save v(rf_out) v(rf_emf) v(vddd) v(xdut.lna_off) v(xdut.tnode_free) v(state2) vdda#branch vddd#branch
tran 5p 3.5u

* the sequence reached LNA-off before the abort
meas tran lna_off_seen max v(xdut.lna_off) from=2.3u to=2.79u
meas tran lna_off_after max v(xdut.lna_off) from=2.81u to=3.5u
meas tran vout_pp pp v(rf_out) from=3.3u to=3.5u
meas tran vemf_pp pp v(rf_emf) from=3.3u to=3.5u
meas tran vddd_level avg v(vddd) from=3.3u to=3.5u
meas tran idda avg vdda#branch from=3.3u to=3.5u
let gain_db = 20*log10((vout_pp/2)/(vemf_pp/4))

* A sequencer that never ran would leave normal mode too, so the gain only
* counts when the test pass reached LNA-off and the abort cleared it.
if (lna_off_seen < 0.5*vddd_level) | (lna_off_after > 0.1*vddd_level)
  echo "chip: the sequencer did not reach LNA-off or the abort did not clear it"
  let gain_db = -100
end
let lna_off_seen_v = lna_off_seen
let lna_off_after_v = lna_off_after
let idd_ma = -idda*1e3
echo "gain_db = $&gain_db"
echo "lna_off_during_test_v = $&lna_off_seen_v"
echo "lna_off_after_abort_v = $&lna_off_after_v"
echo "idda_ma = $&idd_ma"
.endc
.end
