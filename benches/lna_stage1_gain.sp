lna_stage1 voltage gain at 4 GHz with its inductors, pads and stage 2 load
.param vdd=1.8 vgate=0.885 lbond=2n

.include $ROOT/spice/ind_q8.spice

vdda vdda 0 {vdd}
vaux vaux 0 {vdd}

* source, bond wire and pad
vsrc src 0 dc 0 ac 1
rsrc src src_r 50
lbond src_r rf_in {lbond}
cpad rf_in 0 300f

* gate bias through L_G, with the bias block's output resistance and bypass
vbias bias 0 {vgate}
rbias bias vb1 5k
xcb1 vb1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=28 m=5
xlg g1 vb1 ind_q8 l=6.5n
xld d1 vdda ind_q8 l=10n

* test node pad and termination, clamp on
cpad_test tnode 0 300f
rtest tnode 0 50
vfree tnode_free 0 0

xdut rf_in tnode g1 d1 tnode_free vdda 0 lna_stage1

* stage 2 input in high gain: coupling capacitor into a biased gate, the divider
* capacitor on its open switch, and the complement capacitor on its closed one
xcc g2 d1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
xcsw g2 divider sky130_fd_pr__cap_mim_m3_1 W=21 L=21 m=1
xmsw divider 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.0116 nrs=0.0116
xrhg divider 0 0 sky130_fd_pr__res_high_po_0p35 l=21
xcd d1 complement sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5 m=1
xmsd complement vaux 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.0048 nrs=0.0048
rb2 g2 vb2 10k
vb2 vb2 0 0.6
xm2 vaux g2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=14 ad=10.15 as=11.6 pd=80.6 ps=92.12 nrd=0.0041 nrs=0.0041

* second copy for C_gd and the g1 capacitance: g1 driven, every other port at AC ground
vg1 g1c 0 dc {vgate} ac 1
vd1 d1c 0 {vdd - 0.2}
xcgd 0 tnodec g1c d1c 0 vaux 0 lna_stage1
rtestc tnodec 0 50

.control
set num_threads=1
op
let m1_ma = -i(vdda)*1000
echo "m1_ma = $&m1_ma"
ac lin 1 4e9 4e9
let w = 2*pi*4e9
let gain = mag(v(d1)/v(rf_in))
let gain_db = db(v(d1)/v(rf_in))
let cgd_ff = imag(i(vd1))/w*1e15
let cg1_ff = -imag(i(vg1))/w*1e15
echo "gain_vv = $&gain"
echo "gain_db = $&gain_db"
echo "cgd_ff = $&cgd_ff"
echo "cg1_ff = $&cg1_ff"
.endc
.end
