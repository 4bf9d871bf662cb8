dobra-lna noise figure, 50 ohm source through the bond wire
.param vdd=1.8 vddd=1.8 lbond=2n gain_lo=0

.include $ROOT/spice/ind_q8.spice
.include $ROOT/spice/lna_core.spice

* KLU gives wrong .noise results
.options sparse

vdda vdda 0 {vdd}

* source: its resistor is noisy at the simulation temperature, nf.tcl refers it to 290 K
vsrc src 0 dc 0 ac 1
rsource src source_out 50
lbond source_out rf_in {lbond}
cpad rf_in 0 300f

* mixer input, whose own noise is not counted
cmixer rf_out 0 150f
rmixer rf_out 0 50 noisy=0

* tester pin loads, no tester attached
catest atest 0 5p
cpad_test tnode 0 300f

* normal mode, every test control low; gain_lo = 1 selects low gain
vgain_lo gain_lo_bit 0 {gain_lo}
egain_lo gain_lo gain_lo_bit 0 0 {vddd}
xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 gain_lo vdda 0 lna_core

.control
set num_threads=1
noise v(rf_out) vsrc lin 35 3.1G 4.8G
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
