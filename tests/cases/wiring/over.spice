* vcmfb_load case: 10.01 fF on vcmfb in all, just past the row's 10 fF
.subckt demo vdd vss vcmfb sinkn sinkp
X0 sinkn vcmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X1 sinkp vcmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Cw0 vcmfb vss 5.01e-15
Cw1 sinkn vcmfb 2.5e-15
Cw2 vcmfb sinkp 2.5e-15
Cw3 sinkn vss 7e-15
.ends demo
