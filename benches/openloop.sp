* openloop: differential AC gain of ota, common mode held by a bench servo

vdd vdd 0 {vdd}
vss vss 0 0
vref vcm 0 1.65
ib ibias 0 20u

xdut vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias ota

* ideal common-mode servo on vcmfb, at every frequency
bcm vcmfb 0 v = v(vbias_cm) + 100*((v(voutp) + v(voutn))/2 - v(vcm))

* DC feedback through large inductors, AC drive through large capacitors
lfp voutp vinn 1e9
lfn voutn vinp 1e9
cinp vinp acp 1e6
cinn vinn acn 1e6
vacp acp vcm dc 0 ac 0.5
vacn acn vcm dc 0 ac -0.5

cloadp voutp 0 {cload}
cloadn voutn 0 {cload}

.control
set num_threads=1
op
let vout_cm = (v(voutp) + v(voutn))/2
let replica_mv = 1000*(v(vcmfb) - v(vbias_cm))
print vout_cm replica_mv
ac dec 20 0.1 1g
let vd = v(voutp) - v(voutn)
let gdb = db(vd)
let gph = 180/pi*cph(vd)
meas ac gain_db find gdb at=1
meas ac ugf when gdb=0
meas ac phase_ugf find gph when gdb=0
let ugf_mhz = ugf/1e6
let pm_unity_deg = 180 + phase_ugf
print ugf_mhz pm_unity_deg
.endc
.end
