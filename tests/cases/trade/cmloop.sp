* cmloop: the common-mode loop of the released ota broken at vcmfb, at tt
* The outputs carry 2 pF and CH each, and CH joins them to a sense node that
* holds the predicted Cg and vcmfb wiring. vcmfb gets its DC level from the
* servo of openloop through a large inductor and its AC drive through a large
* capacitor, so v(sense) is the loop gain. The values in braces are set by
* tests/trade.test.

.lib {lib} tt
.include {ota}
.temp 27

vdd vdd 0 3.3
vss vss 0 0
vref vcm 0 1.65
ib ibias 0 20u

xdut vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias ota

bcm servo 0 v = v(vbias_cm) + 100*((v(voutp) + v(voutn))/2 - v(vcm))
lcm servo vcmfb 1e9
ccm vcmfb drive 1e6
vdrive drive 0 dc 0 ac 1

lfp voutp vinn 1e9
lfn voutn vinp 1e9
cinp vinp vcm 1e6
cinn vinn vcm 1e6

cloadp voutp 0 2p
cloadn voutn 0 2p
chp voutp sense {ch}
chn voutn sense {ch}
csense sense 0 {csense}
rsense sense 0 1e12

.control
set num_threads=1
ac dec 100 1e5 1e9
let loop = mag(v(sense))
meas ac cm_ugf when loop=1
let cm_ugf_mhz = cm_ugf/1e6
print cm_ugf_mhz
.endc
.end
