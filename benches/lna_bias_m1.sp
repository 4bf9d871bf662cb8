lna_bias alone: M1's drain current from vb1, into a kit nfet of M1's size
.param vdd=1.8 vddd=1.8

vdda vdda 0 {vdd}
xdut vb1 vb2 vbc vbd vbn vmon 0 vdda 0 lna_bias

* M1's stand-in as the extracted stage 1 has it, thirty 5 um fingers merged into one
* instance; drain 0.2 V below VDDA, where L_D and R_L hold d1
xm1 d1 vb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=0.825 as=0.825 pd=5.33 ps=5.33 m=30 mult=30
vd1 vdda d1 0.2

.control
set num_threads=1
op
let i_m1_ma = i(vd1) * 1e3
let vb1_v = v(vb1)
let i_bias_ua = (-i(vdda) - i(vd1)) * 1e6
echo "i_m1_ma = $&i_m1_ma"
echo "vb1_v = $&vb1_v"
echo "i_bias_ua = $&i_bias_ua"
.endc
.end
