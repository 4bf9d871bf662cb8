v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -240 0 0 {name=p1 lab=d1}
C {ipin.sym} -560 -200 0 0 {name=p2 lab=vb2}
C {ipin.sym} -560 -160 0 0 {name=p3 lab=vbc}
C {iopin.sym} -560 -120 0 0 {name=p4 lab=d2}
C {opin.sym} -560 -80 0 0 {name=p5 lab=rf_out}
C {iopin.sym} -560 -40 0 0 {name=p6 lab=vdda}
C {iopin.sym} -560 0 0 0 {name=p7 lab=vss}

T {coupling and gate bias} -360 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 0 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 -30 0 0 {name=l1 lab=g2}
C {lab_pin.sym} -360 30 0 0 {name=l2 lab=d1}
T {C_C 1 pF; bottom plate on d1,
where the tank cap absorbs it} -340 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 0 0 0 {name=RB L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=vb2}
C {lab_pin.sym} -200 30 0 0 {name=l4 lab=g2}
C {lab_pin.sym} -220 0 0 0 {name=l5 lab=vss}
T {10 kohm, well above the g2 node
impedance in band} -180 40 0 0 0.18 0.18 {}

T {cascode} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbc}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=d2}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=cascode}
T {160 um, wide so its low V_GS leaves
M2 out of triode at ss, 85 C} 40 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=g2}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=cascode}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=vss}
T {70 um at 5 mA: about 27 mS, sets
the second stage gain near 1.3} 40 160 0 0 0.18 0.18 {}

T {cascode bypass} 260 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CB model=cap_mim_m3_1 W=15.4 L=15.4 MF=4 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l14 lab=cb_top}
C {lab_pin.sym} 260 30 0 0 {name=l15 lab=vss}
T {1.9 pF as four 15.4 um units; the MIM
generator draws no side over 30 um} 280 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_generic_po.sym} 340 0 0 0 {name=RCB W=1 L=2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -30 0 1 {name=l18 lab=vbc}
C {lab_pin.sym} 340 30 0 1 {name=l19 lab=cb_top}
T {about 100 ohm in series with C_B damps
the cascode gate above the band. With a
stiff bypass, M3's drain-source coupling
makes d2 negative near 14 to 20 GHz.} 280 100 0 0 0.18 0.18 {}

T {output coupling} 580 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 0 0 0 {name=CO model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l16 lab=rf_out}
C {lab_pin.sym} 580 30 0 0 {name=l17 lab=d2}
T {C_O 1 pF; bottom plate on d2. L_2 alone
tunes d2, so there is no tank cap} 600 40 0 0 0.18 0.18 {}
