* parallel fingers merged by scripts/merge_fingers.tcl from FINGERS
* four fingers of one device in both orientations, with one edge finger, beside
* a device on another gate and a resistor; the second subcircuit repeats a
* finger of the first, which must stay apart
.subckt one d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5 mult=3 m=3
X2 d g vss vss sky130_fd_pr__nfet_01v8 ad=1.55 as=0.825 l=0.15 pd=10.62 ps=5.33 w=5
X4 d other vss vss sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5
X5 d vss vss sky130_fd_pr__res_high_po_0p35 l=8
C0 d vss 1e-15
.ends one
.subckt two d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5
.ends two
