* cmfb: charge share of the CMFB after a 50 mV step, and the vcmfb ripple, with a stand-in for ota

* ota stand-in, from the tool's figures at each corner of the limits file
* (cg_pf of build/size/samplehold.predict.txt, and the sink gm, output
* resistance, output capacitance less CH and the levels of vcmfb and vbias_cm
* that menkar::cmfb::network_params gives). signoff names no corner to a
* deck, and tt, ss_hot and ff_cold differ in vdd, so the values are picked
* by vdd. A corner of another configuration gives its own in its params.
.param cg={vdd > 3.45 ? 0.094p : (vdd > 3.15 ? 0.090p : 0.086p)}
.param gm={vdd > 3.45 ? 0.434m : (vdd > 3.15 ? 0.354m : 0.280m)}
.param rout={vdd > 3.45 ? 1.562meg : (vdd > 3.15 ? 1.332meg : 0.961meg)}
.param cota={vdd > 3.45 ? 0.388p : (vdd > 3.15 ? 0.382p : 0.376p)}
.param vstar={vdd > 3.45 ? 1.0262 : (vdd > 3.15 ? 1.0192 : 0.9919)}
.param vbias={vdd > 3.45 ? 1.0277 : (vdd > 3.15 ? 1.0196 : 0.9904)}

* clock, steps and run
.param vref0=1.65 step=50m
.param period={1/fclk} gap=1.5n edge=0.2n
.param lead=12 span=16
* Halving tmax from 0.025 ns to 0.0125 ns moved the corrections by at most
* 0.008 mV, the ripple by 0.32 mV and the offset by 0.10 mV at tt, ss_hot
* and ff_cold; from 0.05 ns the offset moved 0.35 mV.
.param tmax=0.025n

* Each step comes in the middle of phase 1, when CS is off vcm_ref, so the
* first share after it is that of the next cycle.
.param tup={lead*period + period/4}
.param tdown={tup + span*period}
.param tstop={(lead + span + 3)*period}
.param vfix={vref0 + vstar - vbias}
.csparam period={period}
.csparam lead={lead}
.csparam span={span}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam step={step}

* sources
vdd vdd 0 {vdd}
vss vss 0 0
vref vcm_ref 0 pwl(0 {vref0} {tup} {vref0} {tup + 1n} {vref0 + step}
+ {tdown} {vref0 + step} {tdown + 1n} {vref0})
vbias vbias_cm 0 {vbias}
vstar star 0 {vstar}
vfix fix 0 {vfix}

* phase clocks, each edge centred on the end of its gap; clk high is phase 1
vphi1 phi1 0 pulse(0 {vdd} {gap - edge/2} {edge} {edge} {period/2 - 2*gap - edge} {period})
vphi1b phi1b 0 pulse({vdd} 0 {gap - edge/2} {edge} {edge} {period/2 - 2*gap - edge} {period})
vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap - edge/2} {edge} {edge} {period/2 - 2*gap - edge} {period})
vphi2b phi2b 0 pulse({vdd} 0 {period/2 + gap - edge/2} {edge} {edge} {period/2 - 2*gap - edge} {period})

xdut vdd vss voutp voutn vcmfb vcm_ref vbias_cm phi1 phi1b phi2 phi2b cmfb

* ota stand-in, raising vcmfb lowers both outputs
gp voutp 0 vcmfb star {gm}
routp voutp fix {rout}
cotap voutp 0 {cota}
gn voutn 0 vcmfb star {gm}
routn voutn fix {rout}
cotan voutn 0 {cota}
cg vcmfb 0 {cg}

* loads
cloadp voutp 0 {cload}
cloadn voutn 0 {cload}

.ic v(vcmfb)={vstar} v(voutp)={vfix} v(voutn)={vfix}
.ic v(xdut.cs1b)={vref0} v(xdut.cs1t)={vbias} v(xdut.cs2b)={vref0} v(xdut.cs2t)={vbias}

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax uic

* Voltage across CH, read at each rising edge of clk, when every switch is
* open. The loop holds vcmfb at the level that the ota needs, so a share
* changes it and the outputs by the same amount. The first share after a
* step comes in the cycle after the step's, and the steady change of the
* cycle before the step's is taken off.
let across = (v(voutp) + v(voutn))/2 - v(vcmfb)
let t0 = $&lead*$&period
let t3 = t0 + $&span*$&period
meas tran before_up find across at=t0-$&period
meas tran at_up find across at=t0
meas tran first_up find across at=t0+$&period
meas tran share_up find across at=t0+2*$&period
meas tran before_down find across at=t3-$&period
meas tran at_down find across at=t3
meas tran first_down find across at=t3+$&period
meas tran share_down find across at=t3+2*$&period
let correction_up_mv = 1e3*((share_up - first_up) - (at_up - before_up))
let correction_down_mv = -1e3*((share_down - first_down) - (at_down - before_down))
let steady_mv = 1e3*(at_up - before_up)

* Ripple of vcmfb over the cycle before the up step, and the output common
* mode less vcm_ref there
meas tran vcmfb_high max v(vcmfb) from=t0-$&period to=t0
meas tran vcmfb_low min v(vcmfb) from=t0-$&period to=t0
let ripple_mv = 1e3*(vcmfb_high - vcmfb_low)
let vout_cm = (v(voutp) + v(voutn))/2
meas tran cm_end find vout_cm at=t0
let cm_offset_mv = 1e3*(cm_end - v(vcm_ref)[0])
let cg_ff = @cg[capacitance]*1e15
print correction_up_mv correction_down_mv steady_mv ripple_mv cm_offset_mv cg_ff
.endc
.end
