* vcmfb is drawn but carries no capacitor; only other nets do
.subckt demo vss vcmfb sinkn
X0 sinkn vcmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Cw0 sinkn vss 3e-15
.ends demo
