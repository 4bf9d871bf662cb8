dobra-lna bias start-up after a supply ramp, VDDD on time or late
.param vdd=1.8 vddd=1.8 lbond=2n
.param tramp=1e-7 vddd_delay=0
* GAIN_LO as the tester holds it, 0 or 1, at VDDD's level
.param gain_lo=0
.param tdelay=50n

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/dobra_lna.spice

* supplies
vdda vdda 0 pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
vddd vddd 0 pwl(0 0 {tdelay+vddd_delay} 0 {tdelay+vddd_delay+tramp} {vddd})

* tester: clock on VDDD levels, reset, test enable and GAIN_LO held low
vclk_unit clk_unit 0 pulse(0 1 5n 1n 1n 9n 20n)
bclk clk_src 0 v = v(vddd) * v(clk_unit)
rclk clk_src clk 50
rrst rst_n 0 50
rtest test_en 0 50
egain gain_src 0 vddd 0 {gain_lo}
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

.csparam vdd_final={vdd}
.csparam tstop={tdelay+tramp+vddd_delay+4u}
.tran 1n {tdelay+tramp+vddd_delay+4u} 0 5n

.control
set num_threads=1
save v(vdda) l.xdut.xcore.xld.l1#branch l.xdut.xcore.xl2.l1#branch
run

let istage1 = -l.xdut.xcore.xld.l1#branch
let istage2 = -l.xdut.xcore.xl2.l1#branch

* final currents, averaged over the last 200 ns
let window = time ge (tstop - 200n)
let ifinal1 = mean(istage1 * window) / mean(window)
let ifinal2 = mean(istage2 * window) / mean(window)

* VDDA crossing 90 %
let t90 = vecmin(time + 1 * (v(vdda) lt 0.9 * vdd_final))

* last sample outside +-5 % of the final current
let outside1 = abs(istage1 - ifinal1) gt 0.05 * abs(ifinal1)
let outside2 = abs(istage2 - ifinal2) gt 0.05 * abs(ifinal2)
let tlast1 = vecmax(time * outside1)
let tlast2 = vecmax(time * outside2)
let startup = (tlast1 - t90) * 1e6
if tlast2 > tlast1
  let startup = (tlast2 - t90) * 1e6
end

* Currents that settle while VDDA is still below 90 % count as zero time.
if startup < 0
  let startup = 0
end

* A stage that never turned on, or a supply that never crossed 90 %, fails.
if t90 > tstop
  let startup = 1000
end
if ifinal1 < 1m
  let startup = 1000
end
if ifinal2 < 1m
  let startup = 1000
end

* curves for the datasheet
wrdata startup.dat v(vdda) istage1 istage2

let i_stage1_ma = ifinal1 * 1e3
let i_stage2_ma = ifinal2 * 1e3
echo "startup_us = $&startup"
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
.endc
.end
