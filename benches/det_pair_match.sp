Detector pair step ratio, one 4 GHz tone on both inputs
.param vdd=1.8 vddd=1.8
.param tone_emf=50m ftone=4e9

vdda vdda 0 {vdd}
vdet_on det_on 0 {vdd}

* detector bias as lna_bias makes it, from bench current sources
ibd vdda vbd 10u
rbd vbd dn 3.2k
xmd dn dn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
cbd vbd 0 1p
ibn vdda vbn 10u
xmn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one tone through 50 ohm into each input
venvelope envelope 0 dc 0 pwl(0 0 200n 0 201n 1)
btone tone 0 v = {tone_emf}*v(envelope)*sin(2*3.14159265359*{ftone}*time)
rref tone ref_in 50
rout tone out_in 50

xdut ref_in out_in ref_det out_det vbd vbn det_on vdda 0 det_pair

* equal loads on both hold nodes
cref ref_det 0 0.5p
cout out_det 0 0.5p

.options reltol=1e-5
.save v(ref_det) v(out_det)

.control
set num_threads=1
tran 10p 400n 0 10p
meas tran ref_off avg v(ref_det) from=150n to=200n
meas tran ref_on avg v(ref_det) from=350n to=400n
meas tran out_off avg v(out_det) from=150n to=200n
meas tran out_on avg v(out_det) from=350n to=400n
let ref_step = ref_on - ref_off
let out_step = out_on - out_off
let ratio = 10*log10(out_step/ref_step)
let ref_step_mv = ref_step*1e3
let out_step_mv = out_step*1e3
echo "ref_step_mv = $&ref_step_mv"
echo "out_step_mv = $&out_step_mv"
echo "step_ratio_db = $&ratio"
.endc
.end
