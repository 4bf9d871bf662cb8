* four fingers of one device in both orientations, with one edge finger, beside
* a device on another gate and a resistor; the second subcircuit repeats a
* finger of the first, which must stay apart
.subckt one d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 vss g d vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 vss g d vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X3 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 d other vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 d vss vss sky130_fd_pr__res_high_po_0p35 l=8
C0 d vss 1e-15
.ends one
.subckt two d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825
+ ps=5.33 w=5 l=0.15
.ends two
