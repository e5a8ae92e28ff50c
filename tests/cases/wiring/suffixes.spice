* every SPICE scale suffix, the unit F, plain exponents and continuation lines
* 0.5 + 1 + 2 + 3 + 4 + 5 + 6 + 7 + 8 + 9 = 45.5 fF on vcmfb
.subckt demo vcmfb vss a
C1 vcmfb vss 0.5f
c2 vcmfb a 0.001P
C3 vcmfb
+ vss 2e-6n
C4 a vcmfb 3e-9U
C5 vcmfb vss 4e-12m
* a comment between an element and its continuation
C6 vcmfb
* still the same element
+ a
+ 5e-18k
C7 vcmfb vss 6e-21Meg
C8 vcmfb a 7fF
C9 vcmfb vss 8.0E-15
C10 vcmfb a 9F $ ngspice reads a lone F as femto
.ends demo
