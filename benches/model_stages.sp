Model bench: stage responses, input admittance and noise, normal mode
.include @HEADER@
.include @NETLIST@
.param lbond=2n
.include @ROOT@/spice/ind_q8.spice
.include @ROOT@/spice/lna_core.spice

* KLU gives wrong .noise results
.options sparse

vdda vdda 0 {vdd}

* source, bond wire with its ammeter, pad
vsrc src 0 dc 0 ac 1
rsource src src_r 50
vwire src_r wire 0
lbond wire rf_in {lbond}
cpad rf_in 0 300f

* mixer input, whose own noise is not counted
cmixer rf_out 0 150f
rmixer rf_out 0 50 noisy=0

* tester pin loads, no tester attached
catest atest 0 5p
cpad_test tnode 0 300f

xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 0 vdda 0 lna_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

ac lin 91 1G 10G
let h1 = v(xcore.d1)/v(rf_in)
let h2 = v(rf_out)/v(xcore.d1)
let yin = i(vwire)/v(rf_in)
let h1_re = real(h1)
let h1_im = imag(h1)
let h2_re = real(h2)
let h2_im = imag(h2)
let yin_re = real(yin)
let yin_im = imag(yin)
wrdata stages.dat h1_re h1_im h2_re h2_im yin_re yin_im

noise v(rf_out) vsrc lin 3 3.9G 4.1G
setplot noise1
wrdata stages_noise.dat inoise_spectrum
.endc
.end
