* parasitics "rc": vcmfb in pieces, as NET__1 and as Magic names them
.subckt demo vss vcmfb sinkn
Rw0 vcmfb vcmfb__1 10
Rw1 vcmfb__1 vcmfb__label6xn33 12
Rw2 sinkn sinkn__1 8
X0 sinkn__1 vcmfb__label6xn33 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Cw0 vcmfb__1 vss 2e-15
Cw1 vcmfb__label6xn33 sinkn__1 3e-15
Cw2 vcmfb vss 1.5e-15
* inside vcmfb: not counted
Cw3 vcmfb vcmfb__label6xn33 100e-15
Cw4 vcmfb__1 vcmfb__label6xn33 100e-15
* between two other nets: not counted
Cw5 sinkn__1 vss 50e-15
.ends demo
