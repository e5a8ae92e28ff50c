* cmnetwork: own check of the CMFB charge share, ideal switches and a stand-in OTA, never part of a signed-off block

* defaults, overridden by params.sp in the run folder
.param cs=0.4p ch=0.532p cg=0.5p ron=10k
* each switch on its own: CS to the output, CS top plate to vcmfb, CS to
* vcm_ref, CS top plate to vbias_cm
.param ron_out={ron} ron_top={ron} ron_ref={ron} ron_bias={ron}
.param gm=1m rout=10meg cout=2.9p
.param vstar=1.0 vbias=1.0 vref0=1.65 step=50m
* span is the cycles from each step to the next or to the end, enough for
* 14 shares (CH/CS = 3) and the 24-cycle hold
.param fclk=10meg gap=1.5n lead=4 span=44
* Halving tmax from 4 ns to 2 ns moved no count by more than 0.003 cycle (defaults, and CH/CS 1.0 to 3.0 at gm 20m), 8 ns to 4 ns moved CH/CS 1.33 by 0.79 cycle
.param tmax=4n
.include params.sp

* Each step arrives 0.1 ns after a phase 2 ends. The new vcm_ref reaches CS
* only in the next phase 2, so the first share comes a cycle late, which is
* the slowest case.
.param period={1/fclk}
.param vfix={vref0 + vstar - vbias}
.param tup={lead*period - gap + 0.1n}
.param tdown={tup + span*period}
.param tstop={tdown + span*period}
.csparam period={period}
.csparam step={step}
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tstop={tstop}
.csparam tmax={tmax}

* sources
vref vcm_ref 0 pwl(0 {vref0} {tup} {vref0} {tup + 0.1n} {vref0 + step}
+ {tdown} {vref0 + step} {tdown + 0.1n} {vref0})
vbias vbias_cm 0 {vbias}
vstar star 0 {vstar}
vfix fix 0 {vfix}

* phase clocks
vphase1 phase1 0 pulse(0 1 {gap} 0.1n 0.1n {period/2 - 2*gap - 0.2n} {period})
vphase2 phase2 0 pulse(0 1 {period/2 + gap} 0.1n 0.1n {period/2 - 2*gap - 0.2n} {period})
.model sw_out sw vt=0.5 vh=0 ron={ron_out} roff=1e12
.model sw_top sw vt=0.5 vh=0 ron={ron_top} roff=1e12
.model sw_ref sw vt=0.5 vh=0 ron={ron_ref} roff=1e12
.model sw_bias sw vt=0.5 vh=0 ron={ron_bias} roff=1e12

* OTA stand-in, raising vcmfb lowers both outputs
gp voutp 0 vcmfb star {gm}
routp voutp fix {rout}
coutp voutp 0 {cout}
gn voutn 0 vcmfb star {gm}
routn voutn fix {rout}
coutn voutn 0 {cout}

* sense and sink gates
ch1 voutp vcmfb {ch}
ch2 voutn vcmfb {ch}
cg vcmfb 0 {cg}

* sampled capacitors
cs1 a1 b1 {cs}
cs2 a2 b2 {cs}

* phase 1 share
s1a a1 voutp phase1 0 sw_out
s1b b1 vcmfb phase1 0 sw_top
s2a a2 voutn phase1 0 sw_out
s2b b2 vcmfb phase1 0 sw_top

* phase 2 charge
s1c a1 vcm_ref phase2 0 sw_ref
s1d b1 vbias_cm phase2 0 sw_bias
s2c a2 vcm_ref phase2 0 sw_ref
s2d b2 vbias_cm phase2 0 sw_bias

.ic v(vcmfb)={vstar} v(voutp)={vfix} v(voutn)={vfix}
.ic v(a1)={vref0} v(b1)={vbias} v(a2)={vref0} v(b2)={vbias}

.control
set num_threads=1
echo "period = $&period"
echo "step = $&step"
echo "t_up = $&tup"
echo "t_down = $&tdown"
echo "t_stop = $&tstop"
tran $&tmax $&tstop 0 $&tmax uic
let vcm = (v(voutp) + v(voutn))/2
set wr_singlescale
set wr_vecnames
wrdata cm.txt vcm v(vcmfb)
.endc

.end
