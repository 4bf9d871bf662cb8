lna_stage2 voltage gain into the mixer input
.param vdd=1.8 vb2_dc=1.02 vbc_dc=1.25

* vb2 of 1.02 V gives about 5 mA in M2 at tt, close to the 1.0 V that lna_bias delivers

.include $ROOT/spice/ind_q8.spice

vdda vdda 0 {vdd}
vb2 vb2 0 {vb2_dc}
vbc vbc 0 {vbc_dc}

* stage 1 output, about 100 ohm
vin src 0 dc 0 ac 1
rsrc src d1 100

* high gain: gain_lo at 0 V
xdut d1 vb2 vbc d2 rf_out 0 vdda 0 lna_stage2
xl2 d2 vdda ind_q8 l=2.5n

* mixer input
rmixer rf_out 0 50
cmixer rf_out 0 150f

.control
set num_threads=1
save vdda#branch d2
op
let idd_ma = -1000*i(vdda)
let vd2 = v(d2)
echo "idd_ma = $&idd_ma"
echo "vd2_dc = $&vd2"
save d1 rf_out
* 0.1 GHz steps, so 4 GHz is point 9
ac lin 18 3.1G 4.8G
let gain_db = db(v(rf_out)/v(d1))
let gain_3g1 = gain_db[0]
let gain_4g = gain_db[9]
let gain_4g8 = gain_db[17]
echo "gain_3g1_db = $&gain_3g1"
echo "gain_4g_db = $&gain_4g"
echo "gain_4g8_db = $&gain_4g8"
.endc
.end
