v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ATEST multiplexer and discharge switch} -480 -280 0 0 0.4 0.4 {}
C {ipin.sym} -480 -200 0 0 {name=p1 lab=vmon}
C {ipin.sym} -480 -160 0 0 {name=p2 lab=ref_det}
C {ipin.sym} -480 -120 0 0 {name=p3 lab=out_det}
C {iopin.sym} -360 -200 0 0 {name=p4 lab=atest}
C {ipin.sym} -480 -80 0 0 {name=p5 lab=sel_bias}
C {ipin.sym} -480 -40 0 0 {name=p6 lab=sel_ref}
C {ipin.sym} -480 0 0 0 {name=p7 lab=sel_out}
C {ipin.sym} -480 40 0 0 {name=p8 lab=atest_dis}
C {iopin.sym} -480 80 0 0 {name=p9 lab=vdda}
C {iopin.sym} -480 120 0 0 {name=p10 lab=vss}

T {bias monitor} -20 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=pass_bias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vmon}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=atest}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {at ss_cold: under 100 ohm to 0.4 V,
under 300 ohm to 0.6 V} 50 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 sig_type=std_logic lab=pass_bias_n}
C {lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=vmon}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=atest}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {takes over above 1.1 V} 50 170 0 0 0.25 0.25 {}

T {reference detector} 280 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=pass_ref}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=atest}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as M1} 350 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l13 sig_type=std_logic lab=pass_ref_n}
C {lab_pin.sym} 320 120 0 1 {name=l14 sig_type=std_logic lab=ref_det}
C {lab_pin.sym} 320 180 0 1 {name=l15 sig_type=std_logic lab=atest}
C {lab_pin.sym} 320 150 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {as M2} 350 170 0 0 0.25 0.25 {}

T {output detector} 580 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=pass_out}
C {lab_pin.sym} 620 -30 0 1 {name=l18 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=atest}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as M1} 650 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M6 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l21 sig_type=std_logic lab=pass_out_n}
C {lab_pin.sym} 620 120 0 1 {name=l22 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 620 180 0 1 {name=l23 sig_type=std_logic lab=atest}
C {lab_pin.sym} 620 150 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {as M2} 650 170 0 0 0.25 0.25 {}

T {discharge} 880 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 920 -30 0 1 {name=l26 sig_type=std_logic lab=atest}
C {lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pulls the selected hold node
under its settled level in 40 ns} 950 -50 0 0 0.25 0.25 {}

T {control decode on VDDA, minimum inverters} -20 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=sel_bias}
C {lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=pass_bias_n}
C {lab_pin.sym} 20 400 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=sel_bias}
C {lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=pass_bias_n}
C {lab_pin.sym} 20 530 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 400 0 0 {name=l38 sig_type=std_logic lab=pass_bias_n}
C {lab_pin.sym} 170 370 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 170 430 0 1 {name=l40 sig_type=std_logic lab=pass_bias}
C {lab_pin.sym} 170 400 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 150 500 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 500 0 0 {name=l42 sig_type=std_logic lab=pass_bias_n}
C {lab_pin.sym} 170 470 0 1 {name=l43 sig_type=std_logic lab=pass_bias}
C {lab_pin.sym} 170 530 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 500 0 1 {name=l45 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l50 sig_type=std_logic lab=sel_ref}
C {lab_pin.sym} 320 370 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 430 0 1 {name=l52 sig_type=std_logic lab=pass_ref_n}
C {lab_pin.sym} 320 400 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l54 sig_type=std_logic lab=sel_ref}
C {lab_pin.sym} 320 470 0 1 {name=l55 sig_type=std_logic lab=pass_ref_n}
C {lab_pin.sym} 320 530 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 400 0 0 {name=l58 sig_type=std_logic lab=pass_ref_n}
C {lab_pin.sym} 470 370 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 470 430 0 1 {name=l60 sig_type=std_logic lab=pass_ref}
C {lab_pin.sym} 470 400 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 500 0 0 {name=l62 sig_type=std_logic lab=pass_ref_n}
C {lab_pin.sym} 470 470 0 1 {name=l63 sig_type=std_logic lab=pass_ref}
C {lab_pin.sym} 470 530 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 500 0 1 {name=l65 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l70 sig_type=std_logic lab=sel_out}
C {lab_pin.sym} 620 370 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 430 0 1 {name=l72 sig_type=std_logic lab=pass_out_n}
C {lab_pin.sym} 620 400 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l74 sig_type=std_logic lab=sel_out}
C {lab_pin.sym} 620 470 0 1 {name=l75 sig_type=std_logic lab=pass_out_n}
C {lab_pin.sym} 620 530 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 400 0 0 {name=l78 sig_type=std_logic lab=pass_out_n}
C {lab_pin.sym} 770 370 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 770 430 0 1 {name=l80 sig_type=std_logic lab=pass_out}
C {lab_pin.sym} 770 400 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 500 0 0 {name=l82 sig_type=std_logic lab=pass_out_n}
C {lab_pin.sym} 770 470 0 1 {name=l83 sig_type=std_logic lab=pass_out}
C {lab_pin.sym} 770 530 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 500 0 1 {name=l85 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l90 sig_type=std_logic lab=atest_dis}
C {lab_pin.sym} 920 370 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 430 0 1 {name=l92 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 920 400 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l94 sig_type=std_logic lab=atest_dis}
C {lab_pin.sym} 920 470 0 1 {name=l95 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 920 530 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 400 0 0 {name=l98 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1070 370 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1070 430 0 1 {name=l100 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 1070 400 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1050 500 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 500 0 0 {name=l102 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1070 470 0 1 {name=l103 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 1070 530 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 500 0 1 {name=l105 sig_type=std_logic lab=vss}
