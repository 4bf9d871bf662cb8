atest_mux on-resistance of each transmission gate at the levels it passes
.param vdd=1.8

vdda vdda 0 {vdd}
vsel_bias sel_bias 0 0
vsel_ref sel_ref 0 0
vsel_out sel_out 0 0
vatest_dis atest_dis 0 0

* inputs at the level under test, ATEST held 1 mV below them
vmon vmon 0 0.6
vref ref_det 0 0.3
vout out_det 0 0.3
vprobe atest 0 0.299

xdut vmon ref_det out_det atest sel_bias sel_ref sel_out atest_dis vdda 0 atest_mux

.control
set num_threads=1
op
let supply = v(vdda)
set supply_level = "$&supply"
set r_on_max = 0

* Each op starts a new plot, so the running worst is kept in a variable.
* detector gates over 0.1 to 0.4 V
foreach gate ref out
  alter vsel_$gate dc = $supply_level
  foreach level 0.1 0.15 0.2 0.25 0.3 0.35 0.4
    alter vmon dc = $level
    alter vref dc = $level
    alter vout dc = $level
    alter vprobe dc = $level - 1e-3
    op
    let r_on = 1e-3 / i(vprobe)
    let millivolts = $level * 1000
    echo "r_{$gate}_$&millivolts = $&r_on"
    if r_on > $r_on_max
      set r_on_max = "$&r_on"
    end
  end
  alter vsel_$gate dc = 0
end

* bias monitor gate over 0.4 to 0.65 V, where VMON sits from ss_cold to ss_hot
set gate = bias
alter vsel_bias dc = $supply_level
foreach level 0.4 0.45 0.5 0.55 0.6 0.65
  alter vmon dc = $level
  alter vref dc = $level
  alter vout dc = $level
  alter vprobe dc = $level - 1e-3
  op
  let r_on = 1e-3 / i(vprobe)
  let millivolts = $level * 1000
  echo "r_{$gate}_$&millivolts = $&r_on"
  if r_on > $r_on_max
    set r_on_max = "$&r_on"
  end
end
echo "r_on_max_ohm = $r_on_max"
.endc
.end
