# Sizing and prediction

`menkar size SPEC` sizes the folded cascode of ota from a spec file, and `menkar predict SPEC` predicts its figures at every corner of the table set, from the gm/ID tables (docs/tables.md) and no simulation. Both print the corner at which each figure is worst, and the sizing is judged there. The sizes come out as a Tcl dict in build/size/ in the form of specs/ota.sizes, with the same devices, nets and floorplan, so that the hand-drawn ota can be predicted the same way and compared with its simulations.

## Spec files

A spec file is a Tcl dict. specs/samplehold.spec holds the design inputs of the first instance and names the limits files, signoff/samplehold.limits.toml and signoff/samplehold.toml, from whose `[[spec]]` rows the figures are taken, so every limit is written once. A spec case in tests/cases/size carries its rows inline instead (`rows {gain {min 60} ...}`), and the tool refuses a spec that has both or neither.

| Key | Holds |
|---|---|
| block, kit | Name of the block, and the kit that the tables must be of |
| limits or rows | Limits files, or the rows gain, phase_margin, settling, supply_current, fullscale_gain, cm_step, cm_error and vcmfb_ripple inline |
| tables, corners, devices | Folder of the table set, the corners used and the nfet and pfet device names. A corner's supply and temperature are read from its tables and must lie in the ranges below |
| supply, temperature | Ranges in V and °C |
| load, clock | Load on each output and clock frequency. Both must equal cload and fclk of every corner of the limits file |
| ota | ibias, the common mode, the full-scale differential step, the settling band, the ota's share of the settling row and the slew part of it, the current of the rest of the block, the folding-to-tail current ratio, the saturation margin of sources and sinks, the gain and phase prediction tolerances (3 dB, 5°), the length of the bias diodes, a gm/ID per role and the lengths to choose from |
| hold | Sampling capacitor and the on-resistance that the hold phase takes for the switches of the block |
| cmfb | The common-mode step of the cm_step row (50 mV to 1 mV, held for 24 cycles) and the non-overlap gap of the clocks |
| parasitics | Junction capacitance per um of device width on each node a device touches, wiring capacitance of the folding, output, NMOS cascode source and input nodes, and the vcmfb wiring model (per um of sink gate on vcmfb, the strap, and the CMFB's route) |

A missing or garbled value, an unknown device, a kit other than that of the tables (the tests use the made-up kit nokit), a corner without tables and a corner outside the supply or temperature range each stop the tool with an error that names the key. CH is not an input. It comes from the CMFB sizing (docs/cmfb.md) and joins the hold load of the ota. The parasitics are taken from the extracted hand-drawn ota: 137 fF of wiring on foldn, 86 fF on voutn, 33 fF on sinkn and 25 fF on vinp, and 0.15 um² of junction area per um of width on each of these nodes. A lone device with that area at 1 V of reverse bias gave 0.12 fF/um (nfet) and 0.20 fF/um (pfet) in an ngspice op at tt, which the spec takes.

## Operating point

The predictor solves the quiescent point of the whole ota, bias network and replica included, at each corner by repeated substitution. Every device that carries a known current gets its Vgs from the tables (ID/W rises with Vgs, so the grid interval is found by halving and the cubic curve is solved by regula falsi on log ID/W). Every mirror copy takes the Vgs of its reference at its own Vds. The nodes start from the diodes at ibias and settle to 1 µV, with each node moved half way after 20 passes so that a cycle dies out. A point that still needs a drain voltage under the table's lowest Vds once it has settled is refused, as is a point that does not settle in 100 passes.

Two devices are taken with an assumption that the tool prints once. The start-up source xsp has its drain on the node kick, which xsn holds at about 35 mV, under the table's lowest Vds, so xsp is taken at 0.1 V. A finger that is not 4 um (nfet) or 16 um (pfet) takes the per-um figures of the table's finger, although the models are binned in W. In the hand-drawn ota the input pair has 16 um nfet fingers, and its gm comes out 1.5% high at tt (1.825 mS against 1.797 mS in the op below), which is the largest error of the operating point at tt. The sized ota draws every signal-path device at the table's finger widths.

## Figures

The small-signal half circuit has three nodes: the folding node, the output and the source of the NMOS cascode. Its conductances and capacitances come from the tables at the quiescent point, and the hold phase adds the sampling capacitor in series with the OTA input (so β = Cs/(Cs + Cp) and Cs·Cp/(Cs + Cp) loads the output), CH and the load, and the switch resistance in the feedback path.

| Figure | How it is predicted |
|---|---|
| gm_ms | gm/ID times ID of the input pair |
| gain_db | gm1 times the share of the signal current that the PMOS cascode passes on, (gm3 + gmb3 + gds3)/(gm3 + gmb3 + gds3 + gds1 + gds_p1), times the parallel output resistance of the cascoded PMOS and NMOS sides |
| gain_fs_db | With the output common mode held, as the CMFB and the swing bench hold it, the sides at +0.5 V and −0.5 V: gm1 (share_high + share_low)/(G_high + G_low) |
| gain_cut_db | gain_db with the PMOS cascode pair at 0.5 um (the fault cascode_short), from its own operating point |
| swing_vpp | Differential output range over which the held gain stays at the gain row, by 100 mV steps and halving. Where the tables end first, the value is a lower bound and the tool says so |
| ugf_mhz | Where the open-loop response with the hold load falls through one |
| crossover_mhz, pm_deg | Where the hold-phase loop gain falls through one, and 180° less its phase lag from DC there, from the solved three-node network, so the folding pole, the NMOS cascode pole, the Cgd zero of the input pair and the switch pole all count. The scan starts at 1e3 rad/s with the lag that the network has there against DC, and takes at most one turn of 360° between two of its points |
| fold_pole_mhz, sink_pole_mhz, cgd_zero_mhz | (gm + gmb)/C of each cascode's source node, and gm1/Cgd1 |
| slew_v_us | Tail current over the output capacitance, differential |
| slew_ns, linear_ns, settle_ns | Slewing until the error is slew/crossover, then single-pole settling at the crossover to 0.1% of the 1 V step |
| idd_ma | Currents of every device on vdd, ibias included |
| replica_mv | vcmfb of the sinks less vbias_cm of the replica |

The settling figure does not see the ringing of a margin below 90° or the slow tail of a pole-zero doublet, and counts no switch, clock generator or CMFB, so it only judges the ota's share of the row.

## Sizing

The sizing works at the worst corner of the table set. Every width is drawn from the corner with the least ID/W at the role's gm/ID and at that corner's operating voltages and mirror currents, so each role reaches at least its gm/ID at every corner. The steps repeat until sizes, bias and network no longer move (or come back to sizes already seen, which whole fingers can cause):

1. The settling budget (the ota's share of the row, 20 ns of 40 ns) is split into a slew part and a linear part. The slew rate that ends slewing within its part and the time constant of the linear part give the input gm, from C_out/(β τ), and the tail current, the larger of the two that gm at the input gm/ID and the slew rate take.
2. Each mirror reference is one or more fingers at the gm/ID of its group, and a copy is a whole number of them. The PMOS sources carry the folding ratio (1.2) times the tail current, so the cascodes keep current while the pair slews.
3. The bias diodes xpb3 and xnb2 are drawn at the width that puts xp1 and xn5 the saturation margin (0.1 V, with 5 mV to spare) above their edge at the corner that needs the narrowest diode.
4. The replica is drawn from whole fingers of the tables' widths. Its source, tail and diode counts are searched (up to 12, 4 added sink fingers and 16) for the least mismatch of its branch per diode finger against the half circuit's per sink finger, taken as the worse of the mismatch at the drawn mirror currents and with the NMOS mirrors 5% off, plus a fiftieth of the worst density error of its cascodes and inputs and a small charge for current.
5. Lengths start at the shortest. While the gain row with its 3 dB tolerance or the fullscale_gain row is short, one role of source, PMOS cascode, NMOS cascode and sink is made one step longer: the one that costs least phase margin (against the row with its 5° tolerance) and least NMOS cascode pole ratio, and of those the one that gains most. The input pair stays at the shortest length, because a longer pair loads the input, lowers β and asks for more current, which in a first version of the sizing ran away.
6. The tail current is scaled until a current that meets the settling budget and one that misses it lie within 3%, and the sizing keeps the least current that met it.

After the main loop the sizing goes on in named steps (menkar/trade.tcl):

- The CMFB is sized on the ota's predictions (docs/cmfb.md).
- The gm/ID of the NMOS cascodes, the sinks and the PMOS cascodes is lowered one step at a time, from the spec's targets down to 4, while every binding row holds and the area that `menkar area` predicts falls (R19). The sizing is built again from the settled lengths, tail current and bias, with one more pass for the bias diodes.
- The sink's gm/ID is lowered further while the rows hold, because denser sink fingers give more gm from each finger on vcmfb.
- Each sink is split. vcmfb drives the most fingers that the ota's share of the vcmfb wiring allows, the lesser of the own row vcmfb_load and 5% of CH less the CMFB's switches and route, with the wiring taken as 0.25 fF per um of gate on vcmfb plus 0.6 fF of strap. The other fingers sit on vbias_cm.
- The replica's cascode and input counts are trimmed one finger at a time on the predicted offset (vcmfb less vbias_cm), which the split multiplies by 1/f.
- The CMFB is sized again on the split ota, and the trade of the split is printed over the count of fingers on vcmfb, with the row that bounds the choice from above and the fewest fingers at which cm_step and cm_error hold.

The operating point takes the split as it is drawn. The fingers on vbias_cm carry what their Vgs gives them, xn5 carries the rest of the branch, and vcmfb is its Vgs. The differential path sees both parts as one sink, and the common-mode loop and Cg see only xn5.

It prints every rule once as held or broken, with the corner and the row behind it, and a broken row (gain, fullscale_gain, phase_margin, settling, supply_current) refuses the sizing with the row and the best figure reached, and writes no sizes. The usual rules (folding and NMOS cascode poles at 3 times the crossover), the saturation margins, the gm/ID reached and the folding ratio are printed but left to the rows. Where the least current that meets the settling row is over the supply row, both rows are named with that current and the best settling reached within the supply.

### The sized ota

The released ota is the tool's sizing of specs/samplehold.spec. Its sizes, split, operating point and the predictions against the extracted runs are in docs/ota.md. From build/size/samplehold.predict.txt, at the worst corner of each row:

| Figure | Predicted | Worst corner | Row |
|---|---|---|---|
| gain_db | 63.28 dB | ff_hot | 60 dB, held with the 3 dB tolerance |
| gain_fs_db | 60.12 dB | ff_hot | 60 dB |
| pm_deg | 70.3° | ff_cold | 60°, held with the 5° tolerance |
| settle_ns | 19.39 ns | ss_hot | the ota's 20 ns of 40 ns |
| idd_ma | 0.873 mA | ff_cold | the ota's 1.1 mA of 1.2 mA |
| replica_mv | −1.5 mV | ff_cold | cm_error, ±10 mV with the injection |
| gain_cut_db | 56.14 dB | ff_hot | |

## The hand-drawn ota against its simulations

`menkar predict specs/samplehold.spec --sizes specs/ota.sizes` (build/size/ota.predict.txt, as made at commit 4e059d7, when the spec's CH was the 0.36 pF that the loop and holdstep benches hold; tests/predict.test sets CH to 0.36 pF for the same comparison) against `signoff sim signoff/samplehold.toml BENCH --corner C` on the extracted netlist, with `--schematic` where named, at the three corners and the two crossings (ss_cold as `--corner ss_hot --at temp=-40`, ff_hot as `--corner ff_cold --at temp=125 --at vdd=3.0`). For the open-loop figures, `--beta 1 --load 2e-12` sets the conditions of the openloop bench (unity feedback, 2 pF, no CH).

| Figure | Source | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_db (dB) | predicted | 69.35 | 65.04 | 72.08 | 69.75 | 65.13 |
| | openloop | 69.27 | 65.17 | 71.67 | 69.49 | 65.09 |
| gain_fs_db (dB) | predicted | 67.99 | 60.63 | 71.24 | 67.91 | 60.95 |
| | swing | 67.89 | 60.93 | 70.75 | 67.65 | 61.09 |
| swing_vpp (V) | predicted | 3.73 | 2.06 | 4.42 | 3.08 | 2.10 |
| | swing | 3.73 | 2.09 | 4.37 | 3.11 | 2.12 |
| gain_cut_db (dB) | predicted | 61.33 | 58.10 | 63.00 | 62.28 | 57.08 |
| | cascode_short fault | 61.28 | 58.23 | 62.75 | | |
| ugf_mhz, β = 1, 2 pF | predicted | 119.3 | 90.7 | 151.0 | 147.3 | 93.1 |
| | openloop | 120.5 | 92.6 | 151.4 | 147.2 | 94.8 |
| | openloop, schematic | 127.9 | 98.3 | 160.4 | 156.7 | 100.2 |
| pm_deg, β = 1, 2 pF (°) | predicted | 72.8 | 74.5 | 71.4 | 71.3 | 74.3 |
| | openloop | 70.1 | 71.7 | 68.9 | 68.5 | 71.8 |
| | openloop, schematic | 72.9 | 74.4 | 71.7 | 71.4 | 74.4 |
| idd_ma (mA) | predicted | 0.723 | 0.721 | 0.724 | 0.722 | 0.721 |
| | op of openloop, schematic | 0.723 | 0.721 | 0.726 | 0.723 | 0.722 |
| gm_ms (mS) | predicted | 1.825 | 1.376 | 2.331 | 2.268 | 1.420 |
| | op of openloop, schematic | 1.797 | 1.381 | 2.261 | 2.213 | 1.412 |
| replica_mv (mV) | predicted | −0.2 | −0.3 | −0.1 | −0.2 | −0.3 |
| | openloop | 1.2 | 0.2 | 2.2 | −1.5 | 4.6 |

The gains, swing and cut gain land within 0.5 dB and 0.06 V, the unity-gain frequency within 2.1% of the extracted netlist, and the supply current within 0.3%. The margin at unity feedback comes out 2.5° to 2.8° above the extracted one and within 0.3° of the schematic, so the estimate of the extracted wiring loads the output and folding nodes about right but misses some phase. The gm error is the width bin of the 16 um input fingers (3.1% at ff_cold). The replica error is not predicted to better than 5 mV.

At the hold phase the prediction (build/size/ota.predict.txt) is compared with the loop and holdstep benches on the extracted netlist (docs/ota.md, `signoff sim signoff/samplehold.toml loop` and `holdstep`):

| Figure | Source | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| pm_deg (°) | predicted | 73.2 | 75.6 | 70.8 | 70.9 | 75.4 |
| | loop | 72.20 | 74.36 | 70.17 | 70.01 | 74.42 |
| crossover_mhz | predicted | 80.9 | 61.6 | 102.1 | 100.0 | 63.0 |
| | loop | 77.58 | 60.16 | 96.61 | 94.73 | 61.07 |
| settle_ns | predicted | 19.34 | 22.69 | 17.19 | 17.31 | 22.38 |
| | holdstep | 15.33 | 18.36 | 13.43 | 13.49 | 18.21 |
| slew_v_us | predicted | 89.9 | 89.1 | 90.6 | 91.1 | 89.1 |
| | holdstep | 98.4 | 93.7 | 102.9 | 101.7 | 94.5 |
| slew_ns | predicted | 9.16 | 8.64 | 9.47 | 9.39 | 8.69 |
| | holdstep fit | 9.28 | 9.12 | 9.37 | 9.45 | 9.05 |

The margin is predicted 0.6° to 1.2° high and the crossover 2.4% to 5.7% high, well inside the 5° that the sizing keeps. The settling comes out 3.8 to 4.3 ns (23% to 28%) long: the slewing time is right within 0.5 ns, and the linear part is the conservative one, because the real response leaves slewing closer to the band than the single-pole edge puts it. By this prediction the hand-drawn ota would miss the 20 ns share that the sizing gives the ota at ss_hot (22.69 ns), while the bench settles in 18.36 ns. The predicted β (0.82) leaves out the Miller part of the input capacitance, which the loop bench shows to halve β at low frequency (0.56) and to fade near the crossover, so the prediction holds at the crossover but not for the static error.

The operating point was compared device by device with an ngspice op of the openloop deck on the schematic at the five corners (run.sp of `signoff sim ... openloop --schematic`, its control block replaced by op). At tt the predicted currents of xn1, xp1 and the output branch are 124.56, 300.33 and 175.78 uA against 124.61, 300.33 and 175.72 uA, the fold node 2.882 V against 2.886 V and vbpc 1.570 V against 1.575 V. tests/predict.test holds these at tt.

## Tests

tests/predict.test compares each kind of predicted figure once with a hand calculation on a half circuit of round numbers, tightly enough to catch a factor of 2: the DC gain with the passed share (1504.95), the held gain with one side near triode (70.448), the unity-gain frequency (75.818 MHz), the crossover at β = 0.5, the margin with one pole near 3 times the unity gain (73.21°), the three pole and zero frequencies, the feedback factor, series capacitance and output load of the hold phase, and both settling cases. The gain, full-scale gain, cut gain, swing, supply current and replica are compared with the simulations of the hand-drawn ota at tt, and gm with gm/ID times ID of a table lookup at the predicted point.

The cases of a seeded mutation draw on the tool (issue 17) hold the parts that no case saw before. In tests/predict.test, a network of five equal poles under an inverted gain of 1000 crosses one at 3.8534e6 rad/s with a lag of 377.26° by hand, past the turn at 360°, a gain that never falls to one is refused at the end of the scan, and so are a gain below one at DC and one that falls through one just below 1e3 rad/s (985 rad/s), while one just above it (1004.94 rad/s) is found; the phase step is turned once just past ±180° and refused more than one turn out. That case found that the scan took its lag from 1e3 rad/s and left out the lag below it (0.29° for the five poles), so the predicted margins were 0.1° to 0.3° high; the scan now starts from the network's angle at DC, and `make predict` on the code of commit 7bb0fc7 gives the sized ota 70.3° at ff_cold where the same run on 7a225e8 gave 70.5°, with the same sizes. The first turn, from DC to 1e3 rad/s, is taken the short way, so a network that lags more than 180° below 1e3 rad/s would be read one turn short; no case holds that. The phase margin case just past reach now prints 84.1° where it printed 84.2°, and the cases still lie either side of the reach. replica-stack-tt reads xnr and xnrc of the hand-drawn ota from the tables at the solved nodes at tt, each at its own Vgs, Vds and Vsb, and holds their currents equal within 0.1%, about 0.1 mV of Vgs. tests/sizes.test reads a sizes file without each of cell, ports, devices and rows, and tests/tables.test a table whose header names another device, another corner or both.

tests/size.test reads spec files and sizes the cases of tests/cases/size, eleven of them side by side. Each of the rows gain, phase_margin, settling and supply_current has a case just past what the sizing reaches, which must be refused with the row and the best figure reached, and a case just inside, which must be sized. The gain and phase margin cases use one length (0.5 um), so that the figure reached does not depend on the row. The cases were set again when the sinks were split and the replica grew, because the reach moved: the gain at 0.5 um fell from 45.45 to 45.29 dB, the least current of the ota that meets the settling rule in the tt case from 0.751 to 0.681 mA, and the settling row that the supply allows from 24 to 28 ns. The cm_step reach depends on the first CH/CS that the row gives, so it is 2.94 cycles under the row 2.8 and 2.84 cycles under the row 3.0.

tests/size.test also sizes specs/samplehold.spec beside the cases, and holds the usual rules of the folding and NMOS cascode poles on it (size-reference-poles). The refine cases take the tt case after one pass, whose bias and network are those of its own sizes, and move one figure at a time: the bias widths of xpb3 and xnb2 count as moved just past 0.5% either way and not just inside it, the output load and β just past 1%, a pass that moved nothing counts as settled, and sizes seen before count as settled where the bias moved.

tests/trade.test holds the wiring model at its limits (a share of exactly two fingers each side, and one just under it), the choice between the own row and the budget in both orders, the split and its rows, the replica search on round numbers, and the released ota against a second simulation: its vcmfb wiring against the wiring bench, and its common-mode loop at tt against an ngspice run with CH and the predicted Cg on a sense node (22.3 MHz simulated, 20.4 MHz predicted). The other error cases are a missing spec, a garbled value, an unknown device, the kit nokit, a missing table and a missing limits file.

tests/corners.tcl checks the corner selection with unequal values in both orders, with a tie (the first corner is kept) and with bad input. The fault best_corner (tests/faults/best_corner.patch) makes the selection keep the best corner. `signoff run` applies it to a copy of the project and runs tests/corners.tcl, which must fail and print "not the worst corner", and tests/predict.test does the same on a copy of menkar/.

## Weak points

The sizing is a greedy search, so the lengths it reaches depend on the order of its steps, and a spec between two cases is not always sized the shortest way. The settling figure is single-pole and about 25% long against the holdstep bench, so the sizing spends more current than it needs. The margin prediction is about 1° high against the loop bench and 2.5° to 2.8° high at unity feedback. The parasitics are those of the hand-drawn layout and will differ for a new one. The gm/ID search takes the lengths as the main loop left them and does not shorten them for area. A candidate is judged on the ota's binding rows only. The split, the trim and the second CMFB sizing come after the choice, so cm_step and cm_error do not steer it, and a candidate that those steps would refuse is refused at the end.
