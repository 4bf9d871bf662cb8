dobra-lna production gain test: the test sequence, then S21 at 4 GHz
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-25 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/dobra_lna.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* RF input terminated in 50 ohm through the package, as on the load board
vport1 rf_term 0 dc 0 ac 1 portnum 1 z0 50
lbond rf_term rf_in {lbond}
cpad rf_in 0 300f

* mixer input: the 50 ohm port and 150 fF
vport2 rf_port 0 dc 0 ac 0 portnum 2 z0 50
rport2 rf_out rf_port 1m
cload rf_out 0 150f

* tester: clock, reset, TEST_EN, and a tone that follows TONE_REQ
* The tester switches its tone about 35 ns after TONE_REQ, well inside the
* time the sequencer allows.
vclk clk_src 0 pulse(0 {vddd} 10n 1n 1n 9n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 40n 0 41n {vddd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 100n 0 101n {vddd})
rtest test_src test_en 50
rtone_req tone_req tone_seen 10k
ctone_req tone_seen 0 5p
btone tone_emf 0 v = {tone_emf} * sin(2*pi*ftone*time) * (v(tone_seen) > {vddd/2} ? 1 : 0)
rtone tone_emf test_in 50
ctest test_in 0 300f

* test pin load
catest atest 0 5.5p

xdut rf_in rf_out test_in atest clk rst_n test_en tone_req ready state0 state1 state2 vdda vddd 0 dobra_lna
cout_ready ready 0 2p
cout_s0 state0 0 2p
cout_s1 state1 0 2p
cout_s2 state2 0 2p

.control
set num_threads=1
set numdgt=12

* the whole test sequence
option reltol=1e-5
save v(atest) v(ready) v(vddd) v(tone_req) v(xdut.lna_off)
* A step limit keeps the co-simulation clear of a timestep collapse that
* ngspice otherwise meets at some clock edges.
tran 10p 3.1u 0 100p

* one reading per READY window: BIAS_MON, then the off and on halves of REF, OUT and OFF
meas tran vddd_level avg v(vddd) from=1u to=2u
let half = vddd_level/2
let reading = vector(7)
let index = 0
while index < 7
  let pulse = index + 1
  meas tran ready_rise when v(ready)=$&half rise=$&pulse
  meas tran ready_fall when v(ready)=$&half fall=$&pulse
  meas tran window avg v(atest) from=$&ready_rise to=$&ready_fall
  let reading[index] = window
  let index = index + 1
end

let vmon = reading[0]
let ref_off = reading[1]
let ref_on = reading[2]
let out_off = reading[3]
let out_on = reading[4]
let lnaoff_off = reading[5]
let lnaoff_on = reading[6]
echo "vmon_v = $&vmon"
print ref_off ref_on out_off out_on lnaoff_off lnaoff_on > readings.txt

* S21 in normal mode
* The Icarus co-simulation cannot start again for a second analysis, and its
* outputs then stay at logic 0, which is normal mode, as TEST_EN low gives.
* The controls are read back so that any other state fails the run.
save all
op
let control_max = vecmax(abs(v(xdut.lna_off)))
let control_max = control_max + vecmax(abs(v(xdut.det_on))) + vecmax(abs(v(xdut.tnode_free)))
let control_max = control_max + vecmax(abs(v(xdut.sel_ref))) + vecmax(abs(v(xdut.sel_out)))
sp lin 1 4G 4G
let s21_db = db(s_2_1)
if control_max > 0.1
  echo "infer: the controls are not in normal mode during the .sp"
  let s21_db = 1000
end
echo "s21_db = $&s21_db"
print s21_db >> readings.txt
.endc
.end
