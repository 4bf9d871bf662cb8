dobra-lna production gain test: S21 at 4 GHz in both gains, then the test sequence
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-25 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
.param probe_dbm=-40
.param probe_emf={2*sqrt(2*50*1e-3*pwr(10, probe_dbm/10))}

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/dobra_lna.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* RF input terminated in 50 ohm through the package, as on the load board
* Before the test pass two -40 dBm probe bursts measure |S21| at 4 GHz between
* 50 ohm terminations, in high gain from 40 to 80 ns and with GAIN_LO high from
* 200 to 240 ns, each read over its last 20 ns (80 periods). ngspice runs the
* Icarus co-simulation only once per deck, so S21 comes from this transient
* and not from a second analysis.
brf rf_emf 0 v = {probe_emf} * sin(2*pi*ftone*time)
+ * ((time > 40n ? 1 : 0) * (time < 80n ? 1 : 0) + (time > 200n ? 1 : 0) * (time < 240n ? 1 : 0))
rsrc rf_emf rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

* mixer input
rload rf_out 0 50
cload rf_out 0 150f

* tester: clock, reset, GAIN_LO, TEST_EN, and a tone that follows TONE_REQ
vclk clk_src 0 pulse(0 {vddd} 10n 1n 1n 9n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 40n 0 41n {vddd})
rrst rst_src rst_n 50
vgain gain_src 0 pwl(0 0 80n 0 81n {vddd} 240n {vddd} 241n 0)
rgain gain_src gain_lo 50
vtest test_src 0 pwl(0 0 260n 0 261n {vddd})
rtest test_src test_en 50

* The tester turns its tone on 240 ns after TONE_REQ rises, 80 ns before READY
* and 70 ns later than the datasheet allows a tester (SETTLE less 150 ns), so
* the detectors get less time to settle than on any tester in the datasheet's
* terms. It turns the tone off 35 ns after TONE_REQ falls. The 4 GHz tone sets
* the time step, and each pair carries 195 ns of it.
atone_adc [tone_req] [tone_req_d] tone_adc
atone_delay tone_req_d tone_gate_d tone_delay
atone_dac [tone_gate_d] [tone_gate] tone_dac
.model tone_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model tone_delay d_buffer(rise_delay=240n fall_delay=35n)
.model tone_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
btone tester_emf 0 v = {tone_emf} * sin(2*pi*ftone*time) * (v(tone_gate) > 0.5 ? 1 : 0)
rtone tester_emf test_in 50
ctest test_in 0 300f

* test pin load
catest atest 0 5.5p

xdut rf_in rf_out test_in atest clk rst_n test_en gain_lo tone_req ready state0 state1 state2 vdda vddd 0 dobra_lna
cout_tone tone_req 0 2p
cout_ready ready 0 2p
cout_s0 state0 0 2p
cout_s1 state1 0 2p
cout_s2 state2 0 2p

.control
set num_threads=1
set numdgt=12
* ngspice drops trtol from 7 to 1 whenever XSPICE devices are present, which
* made the extracted core's run take over 20 minutes. The bridges have real
* edges and the step is capped at 100 ps, so the default trtol is kept.
set xtrtol=7

* the whole test sequence
option reltol=1e-5 klu
save v(atest) v(ready) v(vddd) v(rf_out) v(rf_emf)
* A step limit keeps the co-simulation clear of a timestep collapse that
* ngspice otherwise meets at some clock edges.
tran 10p 4.045u 0 100p

* S21 from the last 20 ns of each probe burst
meas tran probe_out pp v(rf_out) from=60n to=80n
meas tran probe_in pp v(rf_emf) from=60n to=80n
let s21_db = 20*log10(2*probe_out/probe_in)
echo "s21_db = $&s21_db"
meas tran probe_lo_out pp v(rf_out) from=220n to=240n
meas tran probe_lo_in pp v(rf_emf) from=220n to=240n
let s21_lo_db = 20*log10(2*probe_lo_out/probe_lo_in)
echo "s21_lo_db = $&s21_lo_db"

* one reading per READY window: BIAS_MON, then the off and on halves of REF,
* OUT, OUTLO and OFF
* READY falls on the edge that starts the next state, and the pin load makes
* it fall late, so the discharge of ATEST shows in its last nanoseconds. The
* tester averages inside the window, clear of both edges.
meas tran vddd_level avg v(vddd) from=1u to=2u
let half = vddd_level/2
let reading = vector(9)
let index = 0
while index < 9
  let pulse = index + 1
  meas tran ready_rise when v(ready)=$&half rise=$&pulse
  meas tran ready_fall when v(ready)=$&half fall=$&pulse
  let window_start = ready_rise + 10n
  let window_end = ready_fall - 20n
  meas tran window avg v(atest) from=$&window_start to=$&window_end
  let reading[index] = window
  let index = index + 1
end

let vmon = reading[0]
let ref_off = reading[1]
let ref_on = reading[2]
let out_off = reading[3]
let out_on = reading[4]
let outlo_off = reading[5]
let outlo_on = reading[6]
let lnaoff_off = reading[7]
let lnaoff_on = reading[8]
echo "vmon_v = $&vmon"
print ref_off ref_on out_off out_on outlo_off outlo_on lnaoff_off lnaoff_on s21_db s21_lo_db > readings.txt
.endc
.end
