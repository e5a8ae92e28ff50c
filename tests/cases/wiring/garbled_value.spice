* a capacitor value that is no number
.subckt demo vss vcmfb
Cw0 vcmfb vss 1.2x3
.ends demo
