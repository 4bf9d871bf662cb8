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
C {ipin.sym} -560 -40 0 0 {name=p8 lab=gain_lo}
C {iopin.sym} -560 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -560 40 0 0 {name=p7 lab=vss}

T {coupling and gate bias} -360 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 0 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 -30 0 0 {name=l1 lab=g2}
C {lab_pin.sym} -360 30 0 0 {name=l2 lab=d1}
T {C_C 0.8 pF; bottom plate on d1.\nThe divider's load on d1 grows with\nC_C squared, but a larger C_C buys\nlow-gain NF at ss_hot} -340 40 0 0 0.18 0.18 {}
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

T {gain divider} -360 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 380 0 0 {name=CSW model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 350 0 0 {name=l20 lab=g2}
C {lab_pin.sym} -360 410 0 0 {name=l21 lab=divider}
T {C_SW 0.9 pF: with M2's gate it
takes g2 about 3.4 dB down against d1,
and d1's own fall makes up the step} -340 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 380 0 0 {name=MSW L=0.15 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 380 0 0 {name=l22 lab=low}
C {lab_pin.sym} -180 350 0 1 {name=l23 lab=divider}
C {lab_pin.sym} -180 380 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -180 410 0 1 {name=l25 lab=vss}
T {25 um: a wider switch's off capacitance
loads g2 in high gain. Its on-resistance
is highest at 85 C, so the step is
smallest where NF is worst} -160 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 380 0 0 {name=RHG L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -40 350 0 0 {name=l26 lab=divider}
C {lab_pin.sym} -40 410 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -60 380 0 0 {name=l28 lab=vss}
T {holds the switch node at VSS when
MSW is off, so g2 sees no DC step
on a gain change} -20 420 0 0 0.18 0.18 {}

T {d1 complement} 200 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 380 0 0 {name=CD model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 350 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 200 410 0 0 {name=l30 lab=complement}
T {C_D 0.19 pF, on in high gain: it stands
for part of the divider's load on d1.
A full match costs low-gain NF at
ss_hot (6.7 dB); ff_cold's S11 at
2.5 nH sets how small} 220 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 380 0 0 {name=MSD L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 380 0 0 {name=l31 lab=high}
C {lab_pin.sym} 380 350 0 1 {name=l32 lab=complement}
C {lab_pin.sym} 380 380 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 380 410 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 380 0 0 {name=RHD L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 350 0 0 {name=l35 lab=complement}
C {lab_pin.sym} 520 410 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 500 380 0 0 {name=l37 lab=vss}

T {gain decode on VDDA} 680 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 350 0 0 {name=MHP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 350 0 0 {name=l38 lab=gain_lo}
C {lab_pin.sym} 700 320 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 700 350 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 700 380 0 1 {name=l41 lab=high}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 440 0 0 {name=l42 lab=gain_lo}
C {lab_pin.sym} 700 410 0 1 {name=l43 lab=high}
C {lab_pin.sym} 700 440 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 700 470 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 350 0 0 {name=MLP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l46 lab=high}
C {lab_pin.sym} 860 320 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 860 350 0 1 {name=l48 lab=vdda}
C {lab_pin.sym} 860 380 0 1 {name=l49 lab=low}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 440 0 0 {name=l50 lab=high}
C {lab_pin.sym} 860 410 0 1 {name=l51 lab=low}
C {lab_pin.sym} 860 440 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 860 470 0 1 {name=l53 lab=vss}
T {small inverters: slow switch edges
kick g2 less} 700 490 0 0 0.18 0.18 {}
