* biasramp: start-up of the ota bias network on a slow supply ramp

vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vss vss 0 0
vref vcm 0 1.65

* ibias drawn by an NMOS mirror, which loses its current at a low supply as a real reference does
iref 0 nref 20u
xmref nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1
xmout ibias nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1

xdut vdd vss vcm vcm voutp voutn vcmfb vbias_cm ibias ota

* Common-mode servo of unit gain, as the capacitive divider of a real CMFB. A
* gain of 100 puts the loop's crossover beyond the parasitic poles of the
* extracted netlist, and the transient rings.
bcm vcmfb 0 v = v(vbias_cm) + (v(voutp) + v(voutn))/2 - v(vcm)
cloadp voutp 0 {cload}
cloadn voutn 0 {cload}

* Supply current after the ramp against the DC solution at full supply. The
* DC solver lands in the biased state, the ramp may not.
.control
set num_threads=1
op
let idd_op = -i(vdd)
print idd_op
set idd_op = "$&idd_op"
tran 50n 40u
let idd = -i(vdd)
meas tran idd_end find idd at=40u
let start_ratio = idd_end/$idd_op
print start_ratio
.endc
.end
