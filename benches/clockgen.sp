* clockgen: non-overlap gaps, lead of the early phase and supply current under the switch gates of samplehold

* Gate load of each line in fingers of the switch size: on an nfet gate line
* the nfets of its clock's switches and the dummy pfets of the same switches,
* on a pfet gate line their pfets and dummy nfets. route is the wiring that
* each line may carry in the block. menkar clockgen sets these values from
* the sizes, and tests/clockgen.test holds this copy equal to them.
.param finger_w=1 finger_l=0.5 route=100f
.param phi1_nfet=94 phi1_pfet=47 phi1b_nfet=47 phi1b_pfet=94
.param phi1e_nfet=52 phi1e_pfet=26 phi1eb_nfet=26 phi1eb_pfet=52
.param phi2_nfet=68 phi2_pfet=34 phi2b_nfet=34 phi2b_pfet=68

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {0.25/fclk} 0.2n 0.2n {0.5/fclk - 0.2n} {1/fclk})
vcycle cycle 0 {1/fclk}

xdut vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b clockgen

* The switch channels sit at vcm_ref, where most of them pass their level.
vlevel level 0 1.65
xphi1n level phi1 level vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1_nfet}
xphi1p level phi1 level vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1_pfet}
xphi1bn level phi1b level vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1b_nfet}
xphi1bp level phi1b level vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1b_pfet}
xphi1en level phi1e level vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1e_nfet}
xphi1ep level phi1e level vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1e_pfet}
xphi1ebn level phi1eb level vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1eb_nfet}
xphi1ebp level phi1eb level vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi1eb_pfet}
xphi2n level phi2 level vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi2_nfet}
xphi2p level phi2 level vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi2_pfet}
xphi2bn level phi2b level vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi2b_nfet}
xphi2bp level phi2b level vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} m={phi2b_pfet}
croute1 phi1 0 {route}
croute1b phi1b 0 {route}
croute1e phi1e 0 {route}
croute1eb phi1eb 0 {route}
croute2 phi2 0 {route}
croute2b phi2b 0 {route}

* clk rises at a quarter of each period and falls at three quarters. The
* edges are read in the second period, after the latch has settled, and the
* current over the two whole periods from half a period on.
.control
set num_threads=1
op
let stop = 2.5*v(cycle)
set stop = "$&stop"
tran 10p $stop 0 20p

let period = v(cycle)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let falling = 1.7*period
let rising = 2.2*period

* A phase is off once its nfet gate line is under 10% of vdd and its pfet
* gate line over 90%, and on once either line has moved 10% from its off
* level. Phase 1 counts phi1e with phi1.
meas tran phi1_off when v(phi1)=$&low fall=1 td=$&falling
meas tran phi1b_off when v(phi1b)=$&high rise=1 td=$&falling
meas tran phi1e_off when v(phi1e)=$&low fall=1 td=$&falling
meas tran phi1eb_off when v(phi1eb)=$&high rise=1 td=$&falling
meas tran phi2_on when v(phi2)=$&low rise=1 td=$&falling
meas tran phi2b_on when v(phi2b)=$&high fall=1 td=$&falling
meas tran phi1_leave when v(phi1)=$&high fall=1 td=$&falling
meas tran phi1b_leave when v(phi1b)=$&low rise=1 td=$&falling

meas tran phi2_off when v(phi2)=$&low fall=1 td=$&rising
meas tran phi2b_off when v(phi2b)=$&high rise=1 td=$&rising
meas tran phi1_on when v(phi1)=$&low rise=1 td=$&rising
meas tran phi1b_on when v(phi1b)=$&high fall=1 td=$&rising
meas tran phi1e_on when v(phi1e)=$&low rise=1 td=$&rising
meas tran phi1eb_on when v(phi1eb)=$&high fall=1 td=$&rising

let phase1_off = phi1_off
if phi1b_off > phase1_off
  let phase1_off = phi1b_off
end
if phi1e_off > phase1_off
  let phase1_off = phi1e_off
end
if phi1eb_off > phase1_off
  let phase1_off = phi1eb_off
end
let phase2_on = phi2_on
if phi2b_on < phase2_on
  let phase2_on = phi2b_on
end
let phase2_off = phi2_off
if phi2b_off > phase2_off
  let phase2_off = phi2b_off
end
let phase1_on = phi1_on
if phi1b_on < phase1_on
  let phase1_on = phi1b_on
end
if phi1e_on < phase1_on
  let phase1_on = phi1e_on
end
if phi1eb_on < phase1_on
  let phase1_on = phi1eb_on
end
let early_off = phi1e_off
if phi1eb_off > early_off
  let early_off = phi1eb_off
end
let leave = phi1_leave
if phi1b_leave < leave
  let leave = phi1b_leave
end

* into hold at the falling edge of clk, into track at the rising edge
let gap_to_hold_ns = 1e9*(phase2_on - phase1_off)
let gap_to_track_ns = 1e9*(phase1_on - phase2_off)
let clock_gap_ns = gap_to_hold_ns
let clock_gap_wide_ns = gap_to_track_ns
if gap_to_track_ns < gap_to_hold_ns
  let clock_gap_ns = gap_to_track_ns
  let clock_gap_wide_ns = gap_to_hold_ns
end
let phi1e_lead_ns = 1e9*(leave - early_off)

* Skew of each pfet gate line against its nfet gate line at half supply,
* the largest at the edges that turn the switches off and at those that
* turn them on
let half = 0.5*v(vdd)[0]
let from = 1.2*period
meas tran off1 when v(phi1)=$&half fall=1 td=$&from
meas tran off1b when v(phi1b)=$&half rise=1 td=$&from
meas tran off1e when v(phi1e)=$&half fall=1 td=$&from
meas tran off1eb when v(phi1eb)=$&half rise=1 td=$&from
meas tran off2 when v(phi2)=$&half fall=1 td=$&from
meas tran off2b when v(phi2b)=$&half rise=1 td=$&from
meas tran on1 when v(phi1)=$&half rise=1 td=$&from
meas tran on1b when v(phi1b)=$&half fall=1 td=$&from
meas tran on1e when v(phi1e)=$&half rise=1 td=$&from
meas tran on1eb when v(phi1eb)=$&half fall=1 td=$&from
meas tran on2 when v(phi2)=$&half rise=1 td=$&from
meas tran on2b when v(phi2b)=$&half fall=1 td=$&from
let skews = vector(3)
let skews[0] = abs(off1b - off1)
let skews[1] = abs(off1eb - off1e)
let skews[2] = abs(off2b - off2)
let skew_off_ns = 1e9*vecmax(skews)
let skews[0] = abs(on1b - on1)
let skews[1] = abs(on1eb - on1e)
let skews[2] = abs(on2b - on2)
let skew_on_ns = 1e9*vecmax(skews)

let start = 0.5*period
let end = 2.5*period
meas tran idd_average avg i(vdd) from=$&start to=$&end
let idd_ma = -1000*idd_average

print clock_gap_ns clock_gap_wide_ns gap_to_hold_ns gap_to_track_ns phi1e_lead_ns skew_off_ns skew_on_ns idd_ma
.endc
.end
