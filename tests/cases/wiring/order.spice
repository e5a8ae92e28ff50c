* two nets, each given in both orders, the smallest net first
.subckt demo vss vcmfb sinkp vbn
Cw0 vbn vcmfb 0.1e-15
Cw1 vss vcmfb 1e-15
Cw2 vcmfb sinkp 5e-15
Cw3 sinkp vcmfb 2e-15
Cw4 vcmfb vss 1.5e-15
.ends demo
