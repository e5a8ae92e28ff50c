* vcmfb_ac: capacitance seen into vcmfb of ota, from the AC current, and the gain from vcmfb to the sink drains

vdd vdd 0 {vdd}
vss vss 0 0
ib ibias 0 20u

xdut vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias ota

* outputs and inputs held at mid supply
vop voutp 0 1.65
von voutn 0 1.65
vip vinp 0 1.65
vin vinn 0 1.65

* vcmfb at the level of vbias_cm, with 1 V of AC in series
bcm cmdc 0 v = v(vbias_cm)
vac vcmfb cmdc dc 0 ac 1

.control
set num_threads=1
ac dec 10 100k 10meg
* current into the cell's vcmfb pin, over the voltage on it
let y = -i(vac)/v(vcmfb)
let cap_ff = 1e15*imag(y)/(2*pi*real(frequency))
let gsinkn = real(v(xdut.sinkn)/v(vcmfb))
let gsinkp = real(v(xdut.sinkp)/v(vcmfb))
meas ac vcmfb_cap_ff find cap_ff at=1e6
meas ac cap_100k_ff find cap_ff at=1e5
meas ac cap_10meg_ff find cap_ff at=1e7
meas ac sinkn_gain find gsinkn at=1e6
meas ac sinkp_gain find gsinkp at=1e6
.endc
.end
