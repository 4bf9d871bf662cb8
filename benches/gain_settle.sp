dobra-lna gain settling after GAIN_LO changes, with a 4 GHz tone through the amplifier
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_dbm=-40 ftone=4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
* GAIN_LO rises at t_low and falls at t_high
.param t_low=100n t_high=350n
.csparam toggle_low={t_low}
.csparam toggle_high={t_high}
.csparam carrier_hz={ftone}

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

brf rf_emf 0 v = {tone_emf} * sin(2*pi*ftone*time) * (time > 10n ? 1 : 0)
rsrc rf_emf rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

cload rf_out 0 150f
rload rf_out 0 50
catest atest 0 5p
cpad_test tnode 0 300f

* GAIN_LO through a kit buffer on VDDD, as the macro drives it
vgain_lo gain_lo_drive 0 pwl(0 0 {t_low} 0 {t_low+0.2n} {vddd} {t_high} {vddd} {t_high+0.2n} 0)
xbuf_gain_lo gain_lo_drive 0 0 vddd vddd gain_lo sky130_fd_sc_hd__buf_2
cw_gain_lo gain_lo 0 10f

xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 gain_lo vdda 0 lna_core

* M2's saturation margin: a copy of M2 outside the core, at M2's own gate and
* drain voltages, reports the vdsat that the extraction's renumbered devices
* hide. The two nets carry the extraction's flat names.
eshadow_gate shadow_gate 0 xcore.xtop.xs2_g2 0 1
eshadow_drain shadow_drain 0 xcore.xtop.xs2_cascode 0 1
xshadow shadow_drain shadow_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=14
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
option reltol=1e-4
save v(rf_out) v(shadow_drain) @m.xshadow.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 600n 0 20p

* M2's V_DS less vdsat, least over the run and just before the first change
let margin = v(shadow_drain) - @m.xshadow.msky130_fd_pr__nfet_01v8[vdsat]
let margin_min = vecmin(margin)*1000
echo "m2_vds_margin_mv = $&margin_min"

* 4 GHz amplitude in 2 ns windows (eight cycles each), on the 5 ps grid
linearize v(rf_out) margin
let margin_before = margin[toggle_low/5p - 1]*1000
echo "m2_vds_margin_before_mv = $&margin_before"
let carrier = 2*pi*carrier_hz*time
let in_phase = v(rf_out)*cos(carrier)
let quadrature = v(rf_out)*sin(carrier)
let points = 400
let settle = vector(2)
let levels = vector(2)
let toggles = vector(2)
let toggles[0] = toggle_low
let toggles[1] = toggle_high
let index = 0
while index < 2
  let first = toggles[index]/5p
  let final_from = first + 46*points
  let final_to = final_from + 4*points - 1
  let final_db = 20*log10(2*sqrt(mean(in_phase[final_from,final_to])^2 + mean(quadrature[final_from,final_to])^2))
  let last_out = 0
  let window = 0
  while window < 50
    let from = first + window*points
    let to = from + points - 1
    let part_db = 20*log10(2*sqrt(mean(in_phase[from,to])^2 + mean(quadrature[from,to])^2))
    if abs(part_db - final_db) gt 0.5
      let last_out = (window + 1)*2
    end
    let window = window + 1
  end
  let settle[index] = last_out
  let levels[index] = final_db
  let index = index + 1
end
let settle_low = settle[0]
let settle_high = settle[1]
let settle_worst = vecmax(settle)
echo "settle_to_low_ns = $&settle_low"
echo "settle_to_high_ns = $&settle_high"
echo "settle_ns = $&settle_worst"
let step_tran = levels[1] - levels[0]
echo "step_tran_db = $&step_tran"
.endc
.end
