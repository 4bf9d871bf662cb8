Detector settling through the ATEST multiplexer
.param vdd=1.8 vddd=1.8 lbond=2n
.param tone_emf=35.6m

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xcore rf_in rf_out tnode atest lna_off det_on sel_bias sel_ref sel_out atest_dis tnode_free 0 vdda 0 lna_core

* load board: terminated RF input, mixer load, tester pin
rsource rf_source 0 50
lwire rf_source rf_in {lbond}
cpad_rf rf_in 0 300f
rmixer rf_out 0 50
cmixer rf_out 0 150f
ctester atest 0 5p
cpad_atest atest 0 0.5p

* tester tone, -25 dBm available from 50 ohm (tone_emf is the open-circuit peak)
venvelope envelope 0 pwl(0 0 460n 0 461n 1 780n 1 781n 0 1140n 0 1141n 1)
btone tone 0 v = {tone_emf}*v(envelope)*sin(2*3.14159265359*4e9*time)
rtone tone tnode 50
cpad_test tnode 0 300f

* control sequence on VDDD levels
* reference read from 100 ns and output from 780 ns, each after 40 ns of discharge
vlna_off lna_off_drive 0 0
vdet_on det_on_drive 0 pwl(0 0 20n 0 21n {vddd})
vtnode_free tnode_free_drive 0 pwl(0 0 20n 0 21n {vddd})
vsel_bias sel_bias_drive 0 0
vsel_ref sel_ref_drive 0 pwl(0 0 100n 0 101n {vddd} 780n {vddd} 781n 0)
vsel_out sel_out_drive 0 pwl(0 0 780n 0 781n {vddd})
vatest_dis atest_dis_drive 0 pwl(0 0 100n 0 101n {vddd} 140n {vddd} 141n 0 780n 0 781n {vddd} 820n {vddd} 821n 0)

* kit buffers between the sequencer and the analog pins
xbuf_lna_off lna_off_drive 0 0 vddd vddd lna_off sky130_fd_sc_hd__buf_2
xbuf_det_on det_on_drive 0 0 vddd vddd det_on sky130_fd_sc_hd__buf_2
xbuf_tnode_free tnode_free_drive 0 0 vddd vddd tnode_free sky130_fd_sc_hd__buf_2
xbuf_sel_bias sel_bias_drive 0 0 vddd vddd sel_bias sky130_fd_sc_hd__buf_2
xbuf_sel_ref sel_ref_drive 0 0 vddd vddd sel_ref sky130_fd_sc_hd__buf_2
xbuf_sel_out sel_out_drive 0 0 vddd vddd sel_out sky130_fd_sc_hd__buf_2
xbuf_atest_dis atest_dis_drive 0 0 vddd vddd atest_dis sky130_fd_sc_hd__buf_2

.options reltol=1e-5
.save v(atest)

.control
set num_threads=1

* failing figures unless the run reaches its end
let settle = 1000 + 0 * vector(2)
tran 10p 1460n 0 10p

* one-period moving average removes the 4 GHz ripple
linearize v(atest)
let step = 10p

* running sum, so any window average is one difference
let samples = length(time)
let width = 25
let last = samples - 1
let top = samples - 1 - width
let running = avg(v(atest)) * (vector(samples) + 1)
let average = (running[width, last] - running[0, top]) / width
let centre = time[0, top] + width * step / 2

* tone-on edges of the reference and output windows
let edges = vector(2)
let edges[0] = 460n
let edges[1] = 1140n
let index = 0
let runs = 2 * (time[last] ge 1459n)
repeat $&runs
  let start = edges[index]
  let finish = start + 320n
  let a = floor((start - 20n) / step + 0.5)
  let b = floor(start / step + 0.5)
  let before = (running[b] - running[a]) / (b - a)
  let a = floor((finish - 10n) / step + 0.5)
  let b = floor(finish / step + 0.5)
  let final = (running[b] - running[a]) / (b - a)
  let a = floor((finish - 60n) / step + 0.5)
  let b = floor((finish - 50n) / step + 0.5)
  let earlier = (running[b] - running[a]) / (b - a)

  * last exit from the 1 % band around the final level
  let band = 0.01 * abs(final - before)
  let outside = (centre ge start) * (centre le finish) * (abs(average - final) gt band)
  let settle[index] = (vecmax(outside * centre) - start) * 1e9
  if settle[index] lt 0
    let settle[index] = 0
  end

  * A missing or inverted step, or a level still moving 50 ns before the end, must fail.
  if (final - before) lt 50u
    let settle[index] = 1000
  end
  if abs(final - earlier) gt band
    let settle[index] = 400
  end
  let index = index + 1
end
let settle_ref_ns = settle[0]
let settle_out_ns = settle[1]
echo "settle_ref_ns = $&settle_ref_ns"
echo "settle_out_ns = $&settle_out_ns"
.endc
.end
