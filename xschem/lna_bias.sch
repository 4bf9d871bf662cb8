v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} -20 -160 0 0 0.4 0.4 {}
T {start-up} 380 -160 0 0 0.4 0.4 {}
T {stage 1 replica} 780 -160 0 0 0.4 0.4 {}
T {stage 2 replica} 1380 -160 0 0 0.4 0.4 {}
T {cascode gate} 1980 -160 0 0 0.4 0.4 {}
T {detector bias} 2380 -160 0 0 0.4 0.4 {}
T {bias monitor} 2980 -160 0 0 0.4 0.4 {}
T {lna_off decode} 3180 -160 0 0 0.4 0.4 {}
T {Every mirror output is a whole number of MPB units (8/1, two fingers), so its current is that count times the reference.} -20 -220 0 0 0.25 0.25 {}
T {MR1 runs with its drain at its gate while M1 sits near VDDA, and the narrow replicas shift threshold, so the unit counts and replica widths were trimmed in simulation for 8 mA and 5 mA at tt. The drain voltage difference grows at ff, where M1 reaches about 11 mA at -40 C.} -20 -190 0 0 0.25 0.25 {}
C {opin.sym} -300 0 0 0 {name=p1 lab=vb1}
C {opin.sym} -300 40 0 0 {name=p2 lab=vb2}
C {opin.sym} -300 80 0 0 {name=p3 lab=vbc}
C {opin.sym} -300 120 0 0 {name=p4 lab=vbd}
C {opin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 200 0 0 {name=p6 lab=vmon}
C {ipin.sym} -300 240 0 0 {name=p7 lab=lna_off}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdda}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=1 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB L=1 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdda}
T {8/1 unit, L 1 um for output resistance} 80 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=vn}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {1x, moderate inversion} -40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNB L=1 W=8 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 220 270 0 1 {name=l14 lab=vp}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=src}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=vss}
T {4x MNA} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 500 0 0 {name=RREF L=8.4 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l17 lab=src}
C {lab_pin.sym} 200 530 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l19 lab=vss}
T {9.3 kohm, 10 uA per branch at tt} 220 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MSP L=10 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 420 30 0 1 {name=l22 lab=sun}
C {lab_pin.sym} 420 0 0 1 {name=l23 lab=vdda}
T {long weak pull-up, about 1 uA idle} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MSD L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=vn}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=sun}
C {lab_pin.sym} 420 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l27 lab=vss}
T {sense, outruns MSP once vn is up} 380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MSI L=1 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l28 lab=sun}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=vp}
C {lab_pin.sym} 620 330 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l31 lab=vss}
T {kick, pulls vp to vss} 580 400 0 0 0.2 0.2 {}
T {MSI pulls vp all the way to vss. A kick from vp to vn was tried first and held a dead state at ss_cold and 1.71 V, with both gate lines shorted and every device in weak inversion.} 380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1 L=1 W=88 nf=22 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 820 30 0 1 {name=l34 lab=vb1x}
C {lab_pin.sym} 820 0 0 1 {name=l35 lab=vdda}
T {11 units, 110 uA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MR1 L=0.15 W=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=vb1r}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=vb1x}
C {lab_pin.sym} 820 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l39 lab=vss}
T {one 5 um M1 finger, the same model bin} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 300 0 0 {name=RB1 L=4.1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l40 lab=vb1r}
C {lab_pin.sym} 1000 330 0 1 {name=l41 lab=vb1}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=vss}
T {5 kohm only, because C_S and C_F also hang on vb1 through L_G. The node holds about 18 pF, tau 90 ns, and 10 kohm left 0.7 us of start-up margin at ss_cold.} 1020 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CB1A W=30 L=28 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l43 lab=vb1}
C {lab_pin.sym} 900 630 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CB1B W=30 L=28 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l45 lab=vb1}
C {lab_pin.sym} 1000 630 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CB1C W=30 L=28 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l47 lab=vb1}
C {lab_pin.sym} 1100 630 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 750 0 0 {name=CB1D W=30 L=28 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 1 {name=l49 lab=vb1}
C {lab_pin.sym} 900 780 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=CB1E W=30 L=28 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 720 0 1 {name=l51 lab=vb1}
C {lab_pin.sym} 1000 780 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 750 0 0 {name=CB1F W=30 L=28 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 720 0 1 {name=l53 lab=vb1}
C {lab_pin.sym} 1100 780 0 1 {name=l54 lab=vss}
T {six plates, 10 pF, AC ground for L_G} 880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MO1 L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l55 lab=off}
C {lab_pin.sym} 1220 270 0 1 {name=l56 lab=vb1}
C {lab_pin.sym} 1220 330 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l58 lab=vss}
T {holds vb1 near 20 mV against 5 kohm} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2 L=1 W=64 nf=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=vp}
C {lab_pin.sym} 1420 -30 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 1420 30 0 1 {name=l61 lab=vb2r}
C {lab_pin.sym} 1420 0 0 1 {name=l62 lab=vdda}
T {8 units, 80 uA} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MR3 L=0.15 W=3.1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l63 lab=vbc}
C {lab_pin.sym} 1420 270 0 1 {name=l64 lab=vb2r}
C {lab_pin.sym} 1420 330 0 1 {name=l65 lab=s2r}
C {lab_pin.sym} 1420 300 0 1 {name=l66 lab=vss}
T {M3 replica, 1/52 of 160 um} 1440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MR2 L=0.15 W=1.35 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l67 lab=vb2r}
C {lab_pin.sym} 1420 470 0 1 {name=l68 lab=s2r}
C {lab_pin.sym} 1420 530 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1420 500 0 1 {name=l70 lab=vss}
T {M2 replica, 1/52 of 70 um} 1440 520 0 0 0.2 0.2 {}
T {MR2 sees the drain voltage of M2 because MR3 copies the cascode.} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=RB2 L=9.1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l71 lab=vb2r}
C {lab_pin.sym} 1600 330 0 1 {name=l72 lab=vb2}
C {lab_pin.sym} 1580 300 0 0 {name=l73 lab=vss}
T {10 kohm} 1620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 650 0 0 {name=CB2A W=30 L=25 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l74 lab=vb2}
C {lab_pin.sym} 1600 680 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 650 0 0 {name=CB2B W=30 L=25 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 620 0 1 {name=l76 lab=vb2}
C {lab_pin.sym} 1700 680 0 1 {name=l77 lab=vss}
T {two plates, 3 pF} 1580 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MO2 L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l78 lab=off}
C {lab_pin.sym} 1820 270 0 1 {name=l79 lab=vb2}
C {lab_pin.sym} 1820 330 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPC L=1 W=48 nf=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=vp}
C {lab_pin.sym} 2020 -30 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 2020 30 0 1 {name=l84 lab=vbc}
C {lab_pin.sym} 2020 0 0 1 {name=l85 lab=vdda}
T {6 units, 60 uA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MC L=0.15 W=1.9 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l86 lab=vbc}
C {lab_pin.sym} 2020 270 0 1 {name=l87 lab=vbc}
C {lab_pin.sym} 2020 330 0 1 {name=l88 lab=sc}
C {lab_pin.sym} 2020 300 0 1 {name=l89 lab=vss}
T {M3 current density} 2040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 500 0 0 {name=RC L=6.4 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 470 0 1 {name=l90 lab=sc}
C {lab_pin.sym} 2200 530 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2180 500 0 0 {name=l92 lab=vss}
T {7.3 kohm, about 0.45 V across M2} 2220 540 0 0 0.2 0.2 {}
T {RPD, about 10 uA. vbd and vbn are fed from resistors, not from vp,
because the reference's flicker noise set the detector reading noise.} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 300 0 0 {name=RD L=10.1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l97 lab=vbd}
C {lab_pin.sym} 2400 330 0 1 {name=l98 lab=dn}
C {lab_pin.sym} 2380 300 0 0 {name=l99 lab=vss}
T {11 kohm, lifts vbd to 0.9 V} 2420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MD L=8 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l100 lab=dn}
C {lab_pin.sym} 2420 470 0 1 {name=l101 lab=dn}
C {lab_pin.sym} 2420 530 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l103 lab=vss}
T {large for low flicker noise} 2440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=CD W=22 L=22 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 1 {name=l104 lab=vbd}
C {lab_pin.sym} 2600 330 0 1 {name=l105 lab=vss}
T {1 pF} 2620 350 0 0 0.2 0.2 {}
T {RPN, about 10 uA} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MN L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 2820 270 0 1 {name=l111 lab=vbn}
C {lab_pin.sym} 2820 330 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l113 lab=vss}
T {same as the detector tail units} 2840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPM L=1 W=64 nf=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l114 lab=vp}
C {lab_pin.sym} 3020 -30 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 3020 30 0 1 {name=l116 lab=vmon}
C {lab_pin.sym} 3020 0 0 1 {name=l117 lab=vdda}
T {8 units, 80 uA} 3040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 300 0 0 {name=RM L=6.6 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 1 {name=l118 lab=vmon}
C {lab_pin.sym} 3000 330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2980 300 0 0 {name=l120 lab=vss}
T {7.5 kohm, 0.6 V, tau about 40 ns into 5 pF} 3020 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MI1P L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l121 lab=lna_off}
C {lab_pin.sym} 3220 -30 0 1 {name=l122 lab=vdda}
C {lab_pin.sym} 3220 30 0 1 {name=l123 lab=en}
C {lab_pin.sym} 3220 0 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MI1N L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l125 lab=lna_off}
C {lab_pin.sym} 3220 270 0 1 {name=l126 lab=en}
C {lab_pin.sym} 3220 330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MI2P L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 0 0 0 {name=l129 lab=en}
C {lab_pin.sym} 3420 -30 0 1 {name=l130 lab=vdda}
C {lab_pin.sym} 3420 30 0 1 {name=l131 lab=off}
C {lab_pin.sym} 3420 0 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MI2N L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 300 0 0 {name=l133 lab=en}
C {lab_pin.sym} 3420 270 0 1 {name=l134 lab=off}
C {lab_pin.sym} 3420 330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3420 300 0 1 {name=l136 lab=vss}
T {small inverters, the control is static} 3240 40 0 0 0.2 0.2 {}
T {A dead VDDD leaves lna_off at 0 V, so the stages stay on.} 3180 380 0 0 0.2 0.2 {}
T {replica drain hold} 780 880 0 0 0.4 0.4 {}
T {MR1's drain is held near VDDA - 0.35 V rather than at its gate, so it sees about the V_DS of M1 and MP1 stays saturated at 1.71 V. MA passes MP1's surplus into RZ, which sets vb1r; MDV, RV and MNV put MA's gate one pfet V_GS and 0.35 V below VDDA.} 780 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MA L=0.5 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l200 lab=vb1g}
C {lab_pin.sym} 820 970 0 1 {name=l201 lab=vb1x}
C {lab_pin.sym} 820 1030 0 1 {name=l202 lab=vb1r}
C {lab_pin.sym} 820 1000 0 1 {name=l203 lab=vb1x}
T {own well at its source; about 10 uA} 840 1040 0 0 0.2 0.2 {}
T {RZ: MA carries vb1r/RZ, about the reference current} 1020 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MDV L=0.5 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l207 lab=vb1w}
C {lab_pin.sym} 820 1170 0 1 {name=l208 lab=vdda}
C {lab_pin.sym} 820 1230 0 1 {name=l209 lab=vb1w}
C {lab_pin.sym} 820 1200 0 1 {name=l210 lab=vdda}
T {as MA} 840 1240 0 0 0.2 0.2 {}
T {RV: 0.35 V at 9 uA} 1020 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNV L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l214 lab=vn}
C {lab_pin.sym} 1220 1170 0 1 {name=l215 lab=vb1g}
C {lab_pin.sym} 1220 1230 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l217 lab=vss}
T {as MNA} 1240 1240 0 0 0.2 0.2 {}
T {temperature-flat feed} 1380 880 0 0 0.4 0.4 {}
T {The beta multiplier's current rises about 0.3 %/K, so M1 alone on it spreads from -31 % to +42 % over the corners and crossings. About half of MR1's feed is VGS(MQ)/RQ instead, with MQ in weak inversion, which falls with temperature and tracks the poly against the threshold.} 1380 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPQ L=1 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1000 0 0 {name=l220 lab=vp}
C {lab_pin.sym} 1420 970 0 1 {name=l221 lab=vdda}
C {lab_pin.sym} 1420 1030 0 1 {name=l222 lab=vq}
C {lab_pin.sym} 1420 1000 0 1 {name=l223 lab=vdda}
T {1 unit} 1440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MQ L=1 W=20 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l224 lab=vr}
C {lab_pin.sym} 1420 1170 0 1 {name=l225 lab=vq}
C {lab_pin.sym} 1420 1230 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l227 lab=vss}
T {0.5 uA/um, weak inversion} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MF L=0.5 W=10 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l228 lab=vq}
C {lab_pin.sym} 1620 970 0 1 {name=l229 lab=vc}
C {lab_pin.sym} 1620 1030 0 1 {name=l230 lab=vr}
C {lab_pin.sym} 1620 1000 0 1 {name=l231 lab=vss}
T {low threshold keeps vq clear of VDDA at ss_cold} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1200 0 0 {name=RQ L=14 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l232 lab=vr}
C {lab_pin.sym} 1600 1230 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=MPF L=1 W=48 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l235 lab=vc}
C {lab_pin.sym} 1820 970 0 1 {name=l236 lab=vdda}
C {lab_pin.sym} 1820 1030 0 1 {name=l237 lab=vc}
C {lab_pin.sym} 1820 1000 0 1 {name=l238 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MPFX L=1 W=240 nf=60 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l239 lab=vc}
C {lab_pin.sym} 2020 970 0 1 {name=l240 lab=vdda}
C {lab_pin.sym} 2020 1030 0 1 {name=l241 lab=vb1x}
C {lab_pin.sym} 2020 1000 0 1 {name=l242 lab=vdda}
T {copies VGS(MQ)/RQ into MR1's feed} 2040 1040 0 0 0.2 0.2 {}
T {long resistors} 780 1380 0 0 0.4 0.4 {}
T {Each long resistor is drawn as equal series strips, and the schematic repeats the strips, so the extra contact heads are simulated both ways. A strip's heads add about 0.97 um of body each, so the strips are that much shorter in sum than the single resistor they replace.} 780 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1500 0 0 {name=RPD1 L=18.82 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l300 lab=vdda}
C {lab_pin.sym} 800 1530 0 1 {name=l301 lab=rpd1}
C {lab_pin.sym} 780 1500 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1500 0 0 {name=RPD2 L=18.82 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=l303 lab=rpd1}
C {lab_pin.sym} 900 1530 0 1 {name=l304 lab=rpd2}
C {lab_pin.sym} 880 1500 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1500 0 0 {name=RPD3 L=18.82 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l306 lab=rpd2}
C {lab_pin.sym} 1000 1530 0 1 {name=l307 lab=rpd3}
C {lab_pin.sym} 980 1500 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1500 0 0 {name=RPD4 L=18.82 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 1 {name=l309 lab=rpd3}
C {lab_pin.sym} 1100 1530 0 1 {name=l310 lab=rpd4}
C {lab_pin.sym} 1080 1500 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1500 0 0 {name=RPD5 L=18.82 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l312 lab=rpd4}
C {lab_pin.sym} 1200 1530 0 1 {name=l313 lab=vbd}
C {lab_pin.sym} 1180 1500 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1650 0 0 {name=RPN1 L=19.31 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 1620 0 1 {name=l315 lab=vdda}
C {lab_pin.sym} 800 1680 0 1 {name=l316 lab=rpn1}
C {lab_pin.sym} 780 1650 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1650 0 0 {name=RPN2 L=19.31 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 1620 0 1 {name=l318 lab=rpn1}
C {lab_pin.sym} 900 1680 0 1 {name=l319 lab=rpn2}
C {lab_pin.sym} 880 1650 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1650 0 0 {name=RPN3 L=19.31 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 1620 0 1 {name=l321 lab=rpn2}
C {lab_pin.sym} 1000 1680 0 1 {name=l322 lab=rpn3}
C {lab_pin.sym} 980 1650 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1650 0 0 {name=RPN4 L=19.31 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1100 1620 0 1 {name=l324 lab=rpn3}
C {lab_pin.sym} 1100 1680 0 1 {name=l325 lab=rpn4}
C {lab_pin.sym} 1080 1650 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1650 0 0 {name=RPN5 L=19.31 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1620 0 1 {name=l327 lab=rpn4}
C {lab_pin.sym} 1200 1680 0 1 {name=l328 lab=rpn5}
C {lab_pin.sym} 1180 1650 0 0 {name=l329 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1650 0 0 {name=RPN6 L=19.31 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1300 1620 0 1 {name=l330 lab=rpn5}
C {lab_pin.sym} 1300 1680 0 1 {name=l331 lab=rpn6}
C {lab_pin.sym} 1280 1650 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1650 0 0 {name=RPN7 L=19.31 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1400 1620 0 1 {name=l333 lab=rpn6}
C {lab_pin.sym} 1400 1680 0 1 {name=l334 lab=vbn}
C {lab_pin.sym} 1380 1650 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1800 0 0 {name=RZ1 L=18.22 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l336 lab=vb1r}
C {lab_pin.sym} 800 1830 0 1 {name=l337 lab=rz1}
C {lab_pin.sym} 780 1800 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1800 0 0 {name=RZ2 L=18.22 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=l339 lab=rz1}
C {lab_pin.sym} 900 1830 0 1 {name=l340 lab=rz2}
C {lab_pin.sym} 880 1800 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1800 0 0 {name=RZ3 L=18.22 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 1 {name=l342 lab=rz2}
C {lab_pin.sym} 1000 1830 0 1 {name=l343 lab=rz3}
C {lab_pin.sym} 980 1800 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1800 0 0 {name=RZ4 L=18.22 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 1 {name=l345 lab=rz3}
C {lab_pin.sym} 1100 1830 0 1 {name=l346 lab=rz4}
C {lab_pin.sym} 1080 1800 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1800 0 0 {name=RZ5 L=18.22 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l348 lab=rz4}
C {lab_pin.sym} 1200 1830 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1950 0 0 {name=RV1 L=19.01 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 1920 0 1 {name=l351 lab=vb1w}
C {lab_pin.sym} 800 1980 0 1 {name=l352 lab=rv1}
C {lab_pin.sym} 780 1950 0 0 {name=l353 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1950 0 0 {name=RV2 L=19.01 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 1920 0 1 {name=l354 lab=rv1}
C {lab_pin.sym} 900 1980 0 1 {name=l355 lab=vb1g}
C {lab_pin.sym} 880 1950 0 0 {name=l356 lab=vss}
T {RPD: 98 kohm, five strips of 18.82 um} 1400 1500 0 0 0.2 0.2 {}
T {RPN: 141 kohm, seven strips of 19.31 um} 1540 1650 0 0 0.2 0.2 {}
T {RZ: 95 kohm, five strips of 18.22 um} 1340 1800 0 0 0.2 0.2 {}
T {RV: 40 kohm, two strips of 19.01 um} 1040 1950 0 0 0.2 0.2 {}
