* cmfbcap: CH and CS of the cmfb cell from AC currents, and 5% of CH, the wiring budget of vcmfb

* Phase 1 is open, so CH1 is alone between voutp and vcmfb. Phase 2 is
* closed and puts both CS between vcm_ref and vbias_cm.
vdd vdd 0 {vdd}
vss vss 0 0
vop voutp 0 1.65 ac 1
von voutn 0 1.65
vcf vcmfb 0 1.0
vref vcm_ref 0 1.65 ac 1
vbias vbias_cm 0 1.0

vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

xdut vdd vss voutp voutn vcmfb vcm_ref vbias_cm phi1 phi1b phi2 phi2b cmfb

.control
set num_threads=1
ac lin 1 1meg 1meg
* vcmfb also sees CH1 only: voutn carries no AC, and the top-plate
* switches are open
let ch = imag(i(vcf))/(2*pi*1meg)
let cs = imag(i(vbias))/(2*pi*1meg)/2
let ch_ff = 1e15*ch
let cs_ff = 1e15*cs
let ratio = ch_ff/cs_ff
let budget_ff = 0.05*ch_ff
print ch_ff cs_ff ratio budget_ff
.endc
.end
