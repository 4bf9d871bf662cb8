v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched envelope detectors, drawn alike for the ABBA array} -480 -600 0 0 0.4 0.4 {}
T {reference detector} -60 -500 0 0 0.35 0.35 {}
T {output detector} 640 -500 0 0 0.35 0.35 {}
T {det_on decode} 1380 -360 0 0 0.35 0.35 {}
C {ipin.sym} -480 -520 0 0 {name=p1 lab=ref_in}
C {ipin.sym} -480 -480 0 0 {name=p2 lab=out_in}
C {opin.sym} -360 -520 0 0 {name=p3 lab=ref_det}
C {opin.sym} -360 -480 0 0 {name=p4 lab=out_det}
C {ipin.sym} -480 -440 0 0 {name=p5 lab=vbd}
C {ipin.sym} -480 -400 0 0 {name=p6 lab=vbn}
C {ipin.sym} -480 -360 0 0 {name=p7 lab=det_on}
C {iopin.sym} -480 -320 0 0 {name=p8 lab=vdda}
C {iopin.sym} -480 -280 0 0 {name=p9 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 2 0 {name=C1 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=ref_gate}
T {200 fF, bottom plate on the input:
0.9 of the tone reaches the gate} 20 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 -300 0 0 {name=R1 L=5.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -330 0 0 {name=l3 sig_type=std_logic lab=vbd}
C {lab_pin.sym} -120 -270 0 0 {name=l4 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} -140 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
T {5 kohm: its thermal noise would
add 6 uV to a reading at 50 kohm} -300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -250 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -250 0 0 {name=l6 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 80 -280 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -220 0 1 {name=l8 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 80 -250 0 1 {name=l9 sig_type=std_logic lab=vss}
T {1 uA/um, weak inversion. A longer or
wider follower is quieter, but its gate
divides the tone against C1.} 110 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -160 0 0 {name=C3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -190 0 0 {name=l10 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 260 -130 0 0 {name=l11 sig_type=std_logic lab=vss}
T {1 pF hold} 280 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 140 -30 0 1 {name=l17 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 140 30 0 1 {name=l18 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 140 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 -30 0 1 {name=l21 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 260 30 0 1 {name=l22 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 260 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 -30 0 1 {name=l25 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 380 30 0 1 {name=l26 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 380 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {four copies of the vbn diode: 40 uA} 0 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 140 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 140 0 0 {name=l28 sig_type=std_logic lab=det_enable}
C {lab_pin.sym} 140 110 0 1 {name=l29 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 140 170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 140 0 1 {name=l31 sig_type=std_logic lab=vss}
T {switch under the mirror,
few mV drop at 40 uA} 170 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 2 0 {name=C2 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 0 {name=l41 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 700 -370 0 0 {name=l42 sig_type=std_logic lab=out_gate}
T {as C1} 720 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -300 0 0 {name=R2 L=5.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -330 0 0 {name=l43 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 580 -270 0 0 {name=l44 sig_type=std_logic lab=out_gate}
C {lab_pin.sym} 560 -300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {as R1} 480 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -250 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -250 0 0 {name=l46 sig_type=std_logic lab=out_gate}
C {lab_pin.sym} 780 -280 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -220 0 1 {name=l48 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 780 -250 0 1 {name=l49 sig_type=std_logic lab=vss}
T {as M1} 810 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -160 0 0 {name=C4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -190 0 0 {name=l50 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 960 -130 0 0 {name=l51 sig_type=std_logic lab=vss}
T {as C3} 980 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -30 0 1 {name=l53 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 720 30 0 1 {name=l54 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 720 0 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 0 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 840 -30 0 1 {name=l57 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 840 30 0 1 {name=l58 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 840 0 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 -30 0 1 {name=l61 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 960 30 0 1 {name=l62 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 960 0 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 0 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080 -30 0 1 {name=l65 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 1080 30 0 1 {name=l66 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 1080 0 0 1 {name=l67 sig_type=std_logic lab=vss}
T {as M3 to M6} 700 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 140 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 140 0 0 {name=l68 sig_type=std_logic lab=det_enable}
C {lab_pin.sym} 840 110 0 1 {name=l69 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 840 170 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 140 0 1 {name=l71 sig_type=std_logic lab=vss}
T {as M7} 870 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 0 {name=l80 sig_type=std_logic lab=det_on}
C {lab_pin.sym} 1420 -280 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -220 0 1 {name=l82 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 1420 -250 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l84 sig_type=std_logic lab=det_on}
C {lab_pin.sym} 1420 -180 0 1 {name=l85 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 1420 -120 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -250 0 0 {name=l88 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 1620 -280 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 -220 0 1 {name=l90 sig_type=std_logic lab=det_enable}
C {lab_pin.sym} 1620 -250 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l92 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 1620 -180 0 1 {name=l93 sig_type=std_logic lab=det_enable}
C {lab_pin.sym} 1620 -120 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -150 0 1 {name=l95 sig_type=std_logic lab=vss}
T {minimum inverters, they drive only
the two switch gates} 1380 -80 0 0 0.25 0.25 {}

T {array dummies, every terminal on vss} 1380 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=M17 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 140 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 110 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 170 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 140 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 140 0 0 {name=M18 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 140 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 110 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 170 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 140 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M19 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 270 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 330 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=M20 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 300 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 270 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 330 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l115 sig_type=std_logic lab=vss}
