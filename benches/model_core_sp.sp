Model bench: whole core S21 at 4 GHz through the bond wire into the mixer input
.include @HEADER@
.include @NETLIST@
.param lbond=2n
.include @ROOT@/spice/ind_q8.spice
.include @ROOT@/spice/lna_core.spice

vdda vdda 0 {vdd}

v1 src 0 dc 0 ac 1 portnum 1 z0 50
lbond src rf_in {lbond}
cpad rf_in 0 300f

cmixer rf_out 0 150f
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

catest atest 0 5p
cpad_test tnode 0 300f

xcore rf_in rf_out tnode atest 0 0 0 0 0 0 0 0 vdda 0 lna_core

.control
set num_threads=1
sp lin 1 4G 4G
let s21_db = db(S_2_1)
echo "core_s21_db = $&s21_db"
.endc
.end
