* a capacitor with a node missing
.subckt demo vss vcmfb
Cw0 vcmfb vss 2e-15
Cw1 vcmfb 1e-15
.ends demo
