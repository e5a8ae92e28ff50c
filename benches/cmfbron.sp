* cmfbron: on-resistance of the CMFB's gates from CS1 to the output and to vcm_ref, against the level that they pass

* Every switch is closed, so the bottom plate of CS1 sits between two gates
* in series. 1 mV on each side of it, as in the switch tables, and the
* plate's own voltage split the two. The top plates are held at the same
* levels.
vdd vdd 0 {vdd}
vss vss 0 0
vlevel level 0 1.65
vop voutp level 1m
von voutn level 1m
vref vcm_ref level -1m
vcf vcmfb level 1m
vbias vbias_cm level -1m

vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

xdut vdd vss voutp voutn vcmfb vcm_ref vbias_cm phi1 phi1b phi2 phi2b cmfb

.control
set num_threads=1
dc vlevel 0.6 2.4 0.05
let r_out = (v(voutp) - v(xdut.cs1b))/(-i(vop))
let r_ref = (v(xdut.cs1b) - v(vcm_ref))/(-i(vop))
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata ron.txt r_out r_ref
.endc
.end
