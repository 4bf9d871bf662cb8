v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -240 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -560 -200 0 0 {name=p2 lab=tnode}
C {iopin.sym} -560 -160 0 0 {name=p3 lab=g1}
C {iopin.sym} -560 -120 0 0 {name=p4 lab=d1}
C {ipin.sym} -560 -80 0 0 {name=p5 lab=tnode_free}
C {iopin.sym} -560 -40 0 0 {name=p6 lab=vdda}
C {iopin.sym} -560 0 0 0 {name=p7 lab=vss}

T {input network} -360 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 0 0 0 {name=CT model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 -30 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} -360 30 0 0 {name=l2 lab=tnode}
T {C_T 100 fF, one square plate;
bottom plate on tnode, which is
grounded in normal mode} -340 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=CS model=cap_mim_m3_1 W=25.4 L=25.4 MF=4 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=rf_in}
C {lab_pin.sym} -200 30 0 0 {name=l4 lab=g1}
T {C_S 5.2 pF in four 25.4 um units; bottom plate on g1,
keeps its substrate cap off RF_IN} -180 40 0 0 0.18 0.18 {}

T {amplifier} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=g1}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
T {150 um in 5 um fingers: 53 mS at 8 mA,
knee of the NF against width sweep} 40 40 0 0 0.18 0.18 {}

T {shunt feedback} 200 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RF L=1.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=feedback}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=vss}
T {R_F 650 ohm; 1.41 um wide because
a 0.35 um body has 700 ohm of heads} 220 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CF model=cap_mim_m3_1 W=15.4 L=15.4 MF=4 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l12 lab=g1}
C {lab_pin.sym} 360 30 0 0 {name=l13 lab=feedback}
T {C_F 1.9 pF DC block, four 15.4 um units} 380 40 0 0 0.18 0.18 {}

T {drain tank} 520 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 0 0 0 {name=RL L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
T {G_L 158 ohm across L_D; it takes about a sixth
of M1's DC current from the inductor's 31 ohm.
With gds it sets G_L/C_L = G_F/C_gd,\nC_L being all of d1's capacitance} 540 40 0 0 0.18 0.18 {}
T {no tank cap here: d1's capacitance is
held in both gain modes by C_D and the
gain divider in lna_stage2} 680 -20 0 0 0.18 0.18 {}

T {test node clamp} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mclamp L=0.15 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=clamp_gate}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=tnode}
C {lab_pin.sym} 20 300 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=vss}
T {150 um: 7.7 ohm on at ss, 85 C, 1.71 V} 40 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=Mdrive_p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l23 lab=tnode_free}
C {lab_pin.sym} 320 230 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 320 260 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 320 290 0 1 {name=l26 lab=clamp_gate}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=Mdrive_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 360 0 0 {name=l27 lab=tnode_free}
C {lab_pin.sym} 320 330 0 1 {name=l28 lab=clamp_gate}
C {lab_pin.sym} 320 360 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 390 0 1 {name=l30 lab=vss}
T {inverter on vdda: tnode_free low
(and a dead VDDD) keeps the clamp on} 340 400 0 0 0.18 0.18 {}
