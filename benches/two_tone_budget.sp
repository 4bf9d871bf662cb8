dobra-lna distortion budget: two-tone products at d1, g2 and d2 at 4 GHz
* The two-tone bench's drive, with the tones' products read at the nodes
* between the stages, so that each stage's own IIP3 follows. The node names
* are those of the top cell's extraction.
.param vdd=1.8 lbond=2n
.param tone_dbm=-30
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
* the mixer's resistance, a bench-side lever on d2's swing alone
.param rload=50

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

vdda vdda 0 {vdd}

vtone1 emf1 0 sin(0 {tone_emf} 3.99G)
vtone2 emf emf1 sin(0 {tone_emf} 4.01G)
rsrc emf rf_pkg 50
lbond rf_pkg rf_in {lbond}
cpad rf_in 0 300f

cload rf_out 0 150f
rload rf_out 0 {rload}
catest atest 0 5.5p
ctest test_in 0 300f

xcore rf_in rf_out test_in atest 0 0 0 0 0 0 0 0 vdda 0 lna_core

.control
set num_threads=1
save v(emf1) v(rf_in) v(xcore.d1) v(xcore.xtop.xs2_g2) v(xcore.xtop.xs2_cascode) v(xcore.d2) v(rf_out)
tran 2p 160n 60n 2p
meas tran emf_peak max v(emf1)
let pin_dbm = 10*log10(emf_peak^2 / 8 / 50 / 1e-3)
echo "pin_dbm = $&pin_dbm"
linearize v(rf_in) v(xcore.d1) v(xcore.xtop.xs2_g2) v(xcore.xtop.xs2_cascode) v(xcore.d2) v(rf_out)
let phase = 2*pi*time
* The bias settles slowly after the tones start (their even-order products
* shift it), and that drift leaks into a plain DFT at the DC-coupled nodes.
* A Hann window over the 100 ns record removes it: the four frequencies lie
* two 10 MHz bins apart, where the window's neighbours have zeros.
let hann = 1 - cos(2*pi*(time - 60n)/100n)
* complex amplitudes (cosine and sine parts) at each tone and product
foreach node rf_in xcore.d1 xcore.xtop.xs2_g2 xcore.xtop.xs2_cascode xcore.d2 rf_out
  let v = v($node)*hann
  let f1c = 2*mean(v*cos(3.99e9*phase))
  let f1s = 2*mean(v*sin(3.99e9*phase))
  let f2c = 2*mean(v*cos(4.01e9*phase))
  let f2s = 2*mean(v*sin(4.01e9*phase))
  let i1c = 2*mean(v*cos(3.97e9*phase))
  let i1s = 2*mean(v*sin(3.97e9*phase))
  let i2c = 2*mean(v*cos(4.03e9*phase))
  let i2s = 2*mean(v*sin(4.03e9*phase))
  echo "node $node"
  print f1c f1s f2c f2s i1c i1s i2c i2s
end
.endc
.end
