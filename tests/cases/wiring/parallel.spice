* vcmfb beside the two outputs, one of them in rc pieces, and a net named just past one of them
.subckt demo vss vcmfb voutp voutn voutpx
Cw0 vcmfb voutp 10e-15
Cw1 voutn vcmfb 9e-15
Cw2 vcmfb voutn__1 1e-15
Cw3 vcmfb voutpx 0.25e-15
Cw4 vss vcmfb 2.5e-15
.ends demo
