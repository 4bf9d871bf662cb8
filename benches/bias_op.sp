dobra-lna bias operating point: stage currents and headroom of the bias devices
.param vdd=1.8 vddd=1.8 lbond=2n

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}

* terminated RF ports and tester pins, normal mode
rsrc rf_pkg 0 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f
rload rf_out 0 50
cload rf_out 0 150f
catest atest 0 5.5p
ctest tnode 0 300f

xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 0 vdda 0 lna_core

.control
set num_threads=1
op

let i_m1_ma = @m.xcore.xtop.xs1.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_m2_ma = @m.xcore.xtop.xs2.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_ref_ua = @m.xcore.xtop.xbias.xmna.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_ref_ua = $&i_ref_ua"
let i_replica_ua = @m.xcore.xtop.xbias.xmr1.msky130_fd_pr__nfet_01v8[id] * 1e6
let replica_ratio = i_m1_ma * 1e3 / i_replica_ua
let vds_m1 = v(xcore.d1)
let vds_replica = v(xcore.xtop.xbias.vb1x)
let vgs_m1 = v(xcore.g1)
let vgs_replica = v(xcore.xtop.xbias.vb1r)
let i_hold_ua = @m.xcore.xtop.xbias.xma.msky130_fd_pr__pfet_01v8[id] * 1e6
let v_hold = v(vdda) - v(xcore.xtop.xbias.vb1x)
echo "replica_ratio = $&replica_ratio"
echo "i_hold_ua = $&i_hold_ua"
let i_flat_ua = @m.xcore.xtop.xbias.xmpf.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let v_flat = v(xcore.xtop.xbias.vr)
echo "i_flat_ua = $&i_flat_ua"
echo "v_flat = $&v_flat"
echo "v_hold = $&v_hold"
echo "vds_m1 = $&vds_m1"
echo "vds_replica = $&vds_replica"
echo "vgs_m1 = $&vgs_m1"
echo "vgs_replica = $&vgs_replica"
let vbd_v = v(xcore.xtop.vbd)
let vbn_v = v(xcore.xtop.vbn)
echo "vbd_v = $&vbd_v"
echo "vbn_v = $&vbn_v"

* V_DS minus vdsat of every mirror and amplifier device, in mV
let headroom_min_mv = 1e4
foreach dev xbias.xmna xbias.xmnb xbias.xmr1 xbias.xmnv xbias.xmr2 xbias.xmr3 xbias.xmc xbias.xmd xbias.xmn xs1.xm1 xs2.xm2 xs2.xm3
  set vds_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__nfet_01v8[vds]"
  set vdsat_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]"
  let vds = $vds_path
  let vdsat = $vdsat_path
  let margin = (vds - vdsat) * 1e3
  echo "headroom $dev $&margin mV"
  let headroom_min_mv = min(headroom_min_mv, margin)
end
foreach dev xbias.xmpa xbias.xmpb xbias.xmp1 xbias.xma xbias.xmdv xbias.xmpq xbias.xmp2 xbias.xmpc xbias.xmpm
  set vds_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__pfet_01v8[vds]"
  set vdsat_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]"
  let vds = $vds_path
  let vdsat = $vdsat_path
  let margin = (vds - vdsat) * 1e3
  echo "headroom $dev $&margin mV"
  let headroom_min_mv = min(headroom_min_mv, margin)
end
foreach dev xbias.xmq xbias.xmf
  set vds_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]"
  set vdsat_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
  let vds = $vds_path
  let vdsat = $vdsat_path
  let margin = (vds - vdsat) * 1e3
  echo "headroom $dev $&margin mV"
  let headroom_min_mv = min(headroom_min_mv, margin)
end
foreach dev xbias.xmpf xbias.xmpfx
  set vds_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]"
  set vdsat_path = "@m.xcore.xtop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
  let vds = $vds_path
  let vdsat = $vdsat_path
  let margin = (vds - vdsat) * 1e3
  echo "headroom $dev $&margin mV"
  let headroom_min_mv = min(headroom_min_mv, margin)
end
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
