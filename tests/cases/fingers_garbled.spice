.subckt bad d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.8 w=5 l=oops
.ends bad
