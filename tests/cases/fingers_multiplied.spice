.subckt bad d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2
.ends bad
