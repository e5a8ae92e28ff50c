* no capacitor at all, as a netlist extracted with no parasitics
.subckt demo vss vcmfb sinkn
X0 sinkn vcmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends demo
