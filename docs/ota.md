# ota

`ota` is an NMOS-input folded cascode on the 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5). The input pair xn1 and xn2 folds into the PMOS sources xp1 and xp2, the PMOS cascodes xp3 and xp4 carry the signal to the outputs, and the NMOS cascodes xn3 and xn4 sit on the current sinks. Each sink is split: xn5 and xn6 have their gates on the port vcmfb, so raising vcmfb lowers the output common mode, and xn7 and xn8 sit beside them with their gates on vbias_cm. The released cell is the tool's own sizing of specs/samplehold.spec. `make` sizes it (`menkar size`, docs/prediction.md), emits it to build/emit/, sweeps that netlist with `menkar polarity`, and only then copies it to cells/ota.spice and layout/ota.tcl.

## Ports

| Port | Description |
|---|---|
| vdd, vss | Supply, 3.0 to 3.6 V |
| vinp, vinn | Differential input |
| voutp, voutn | Differential output |
| vcmfb | Gates of the sink fingers xn5 and xn6, driven by the CMFB |
| vbias_cm | Replica level, which the CMFB takes as its reference and which also drives the sink fingers xn7 and xn8 |
| ibias | 20 uA drawn from the cell by an external sink |

## Bias and replica

The 20 uA drawn from ibias flows through the cascoded PMOS diode xpb0 and xpb0c, and every PMOS source mirrors it with its gate on ibias. xpb1 and xpb1c feed the cascoded NMOS diode xnb1 and xnb1c, which gives vbn for the tail. xpb2 feeds the long diode xnb2, which gives the NMOS cascode gate vbnc, and xnb3 draws about 22 uA through the PMOS diode xpb3, which gives vbpc. vbpc and vbn need each other, so the network also has a state with no current. The start-up devices xsp, xsn and xsk pull vbpc down until current flows, and then xsn holds the node kick low so that xsk is off.

The replica (xpr, xprc, xnria, xnrib, xnrt, xnrc, xnr) is a scaled copy of a half circuit whose cascoded NMOS diode gives vbias_cm, the vcmfb level at which the outputs sit at the input common mode. It is drawn from whole fingers of the tables' widths (4 um nfet, 16 um pfet), so that its offset is predicted from the same tables as the half circuit. Its counts are chosen in two steps. The branch (12 source fingers less 4 tail fingers, on 7 diode fingers) carries per diode finger what the half circuit carries per sink finger, and keeps doing so when the NMOS mirrors give 5% more or less than the PMOS mirrors, because it has the half circuit's ratio of tail to source. Its cascodes and inputs then start at the half circuit's current densities and are trimmed one finger at a time on the predicted offset, which left the input devices at seven fingers each. The replica draws 121 uA, about 14% of the supply current, because the whole-finger counts need that scale to match the half circuit to better than 0.4%.

## Sink split

Every gate finger on vcmfb carries about 1 fF of wiring in the drawn cell: about 0.44 fF to its own contact columns, 0.37 fF from its poly and contact heads to the substrate, and the rest in the library's metal. These figures come from extractions of a trial drawing of the split sinks (sizes in tests/fixtures/area/split.sizes) that the repository does not hold (menkar:doc:vcmfb_fit). The own row vcmfb_load allows the ota 10 fF, so only a few fingers may sit on vcmfb. The other fingers of each sink sit on vbias_cm. Near the quiescent point vcmfb is close to vbias_cm, so the replica still sets the level, but the gain from vcmfb, the gate capacitance Cg that the CMFB sees and every current error between the replica and the half circuit scale with the share f on vcmfb.

The tool puts the most fingers on vcmfb that the ota's share of the wiring allows, and lowers the sink's gm/ID to the lowest at which every binding row holds, because fewer and denser fingers give more gm per finger on vcmfb. The sink came out at gm/ID 6 with 17 fingers on each side, 4 of them on vcmfb (f = 0.235). `menkar size` prints the trade (build/size/samplehold.size.txt, from `make`):

| Fingers on vcmfb (of 17) | f | ota wiring (fF) | all vcmfb wiring (fF) | cm_error (mV) | CM loop UGF (MHz) | cm_step (cycles) | replica offset (mV) |
|---|---|---|---|---|---|---|---|
| 3 | 0.176 | 6.6 | 14.2 | 6.09 | 12.6 | 8.06 | −2.01 |
| 4 (chosen) | 0.235 | 8.6 | 16.2 | 5.59 | 16.3 | 7.47 | −1.51 |
| 5 | 0.294 | 10.6 | 18.2 | 5.30 | 19.8 | 7.25 | −1.20 |
| 17 | 1 | 34.6 | 42.2 | 5.63 | 50.7 | 7.10 | −0.35 |

Each figure is the worst over the five corners of the table set. cm_error is the replica offset plus the injection bound without dummies. The choice is bounded from both sides: a fifth finger breaks vcmfb_load, and with three fingers the slower common-mode loop takes the worst-timed step past the 8 cycles of cm_step. The common-mode loop runs at 0.19 to 0.22 times the differential crossover, against the usual aim of 0.5 to 1, which the tool prints as broken by vcmfb_load.

## Sizes

Widths are per finger, and fingers become m in the netlist. Currents are from an ngspice op at tt of the released schematic with the servo of openloop on vcmfb (a scratch deck, op_tt.sp, that prints every device).

| Devices | Role | W (um) | L (um) | Fingers | Current at tt (uA) |
|---|---|---|---|---|---|
| xn1, xn2 | Input pair | 4 | 0.5 | 24 | 142.3 each |
| xn0 | Tail | 4 | 1 | 27 | 284.5 |
| xp1, xp2 | PMOS sources | 16 | 1.5 | 33 | 332.3 each |
| xp3, xp4 | PMOS cascodes | 16 | 1 | 13 | 190.0 each |
| xn3, xn4 | NMOS cascodes | 4 | 1.5 | 42 | 190.0 each |
| xn5, xn6 | Sink fingers on vcmfb, gates contacted on top and strapped | 4 | 1 | 4 | 44.6 each |
| xn7, xn8 | Sink fingers on vbias_cm | 4 | 1 | 13 | 145.4 each |
| xpb0, xpb0c | Reference diode and its cascode | 16, 16 | 1.5, 1 | 2, 1 | 20.0 |
| xpb1, xpb1c, xnb1, xnb1c | vbn leg | 16, 16, 4, 4 | 1.5, 1, 1, 1.5 | 2, 1, 2, 4 | 20.0 |
| xpb2, xnb2 | vbnc leg | 16, 2.45 | 1.5, 2 | 2, 1 | 22.4 |
| xnb3, xpb3 | vbpc leg | 4, 6.84 | 1, 2 | 2, 1 | 22.0 |
| xsp, xsn, xsk | Start-up | 2.4, 4, 1.5 | 1.5, 1, 1 | 1 | 2.3 in xsp |
| xpr, xprc | Replica source and cascode | 16 | 1.5, 1 | 12, 5 | 120.8, 78.5 |
| xnria, xnrib, xnrt | Replica inputs and tail | 4 | 0.5, 0.5, 1 | 7, 7, 4 | 42.3 in xnrt |
| xnrc, xnr | Replica cascode and diode | 4 | 1.5, 1 | 20, 7 | 78.5 |

The lengths are the shortest that keep 3 dB over the gain row and hold fullscale_gain at every corner of the table set. The gm/ID of the NMOS cascodes was lowered from the spec's 10 to 8 for area (R19 of doc/design_review.rst), and that of the sinks from 8 to 6 for the split.

## Operating point

From ngspice op runs of the released schematic with the servo of openloop on vcmfb, at the three corners of the specification (op_tt.sp and its two siblings, scratch decks). PMOS voltages are magnitudes.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Input gm, xn1 (mS) | 2.27 | 1.69 | 3.01 |
| xp1 Vds / Vdsat (V) | 0.316 / 0.200 | 0.366 / 0.243 | 0.274 / 0.166 |
| xp3 Vds / Vdsat (V) | 1.33 / 0.19 | 0.98 / 0.24 | 1.68 / 0.15 |
| xn3 Vds / Vdsat (V) | 1.31 / 0.15 | 1.23 / 0.20 | 1.37 / 0.12 |
| Sink Vds / Vdsat (V) | 0.335 / 0.181 | 0.424 / 0.235 | 0.277 / 0.143 |
| xn0 Vds / Vdsat (V) | 0.68 / 0.17 | 0.71 / 0.22 | 0.68 / 0.14 |
| vbpc, vbnc, vbn (V) | 1.69, 1.42, 1.01 | 1.43, 1.49, 0.97 | 2.00, 1.36, 1.02 |
| vcmfb, vbias_cm (V) | 1.0190, 1.0195 | 0.9916, 0.9902 | 1.0259, 1.0276 |
| Supply current (mA) | 0.872 | 0.871 | 0.874 |

The sources sit 0.11 to 0.12 V above their saturation voltage, which the full-scale row needs (below), and the sinks 0.13 to 0.19 V. A larger margin for the sinks was tried in the sizing (0.25 and 0.18 V). It left no headroom for the cascode of the vbn leg (xnb1c) or of the replica diode (xnrc) at ff_hot, so the sinks keep the common 0.1 V rule.

## Figures

Measured on the extracted netlist (parasitics c) by `signoff run signoff/samplehold.toml` at the three corners (the run of 2026-12-25 on commit 1c2eda1, whose faults check is below), and at the crossings by `signoff sim signoff/samplehold.toml BENCH --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=3.0`, once outside CI, for openloop, swing, biasramp and loop. The gain and fullscale_gain rows ask for 60 dB, phase_margin for 60°.

| Corner | Gain (dB) | Gain at ±1 V (dB) | vpp_diff (V) | UGF, 2 pF (MHz) | Phase margin at unity feedback (°) | pm_deg of loop (°) | vcmfb − vbias_cm (mV) | start_ratio |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 69.15 | 67.74 | 3.94 | 148.0 | 69.9 | 70.83 | −0.50 | 1.000 |
| ss_hot, 3.0 V, 125 °C | 63.76 | 60.56 | 2.12 | 110.2 | 71.7 | 73.53 | +1.38 | 1.000 |
| ff_cold, 3.6 V, −40 °C | 72.95 | 72.09 | 4.70 | 195.4 | 67.9 | 67.65 | −1.72 | 1.000 |
| ss, 3.0 V, −40 °C (crossing) | 69.28 | 67.13 | 3.29 | 183.1 | 68.0 | 68.15 | −0.75 | 1.000 |
| ff, 3.0 V, 125 °C (crossing) | 63.26 | 60.12 | 2.03 | 113.1 | 71.8 | 73.58 | −0.19 | 1.000 |

Every row is met at the corners and the crossings. fullscale_gain is met with 0.56 dB to spare at ss_hot and 0.12 dB at the hot crossing, where the PMOS source and cascode share 0.85 V at the upper output. The stretch row swing (3 Vpp) is missed at 3.0 V and 125 °C, as it was by the hand-drawn ota. The supply current on the extracted netlist is 0.897, 0.893 and 0.903 mA (idd_op of biasramp, whose bench mirror draws about 20 uA of it from ibias). The ota has no resistor or capacitor, so the resistor and capacitor corners against the transistor corners wait for the cmfb and samplehold cells.

## Predictions against the runs

`menkar predict` (build/size/samplehold.predict.txt, from `make`) against the extracted runs above. The gain_prediction row holds the first line within 3 dB at each corner, and the replica offset is compared with a tolerance of 1 mV.

| Figure | tt | ss_hot | ff_cold | ss, −40 °C | ff, 125 °C, 3.0 V |
|---|---|---|---|---|---|
| Gain, predicted / extracted (dB) | 69.17 / 69.15 | 63.76 / 63.76 | 73.00 / 72.95 | 69.38 / 69.28 | 63.28 / 63.26 |
| Gain at ±1 V (dB) | 67.78 / 67.74 | 60.57 / 60.56 | 72.16 / 72.09 | 67.28 / 67.13 | 60.12 / 60.12 |
| Replica offset (mV) | −0.39 / −0.50 | +1.49 / +1.38 | −1.51 / −1.72 | −0.79 / −0.75 | +0.10 / −0.19 |
| Margin at the hold-phase feedback factor (°) | 73.2 / 70.83 | 75.8 / 73.53 | 70.3 / 67.65 | 71.0 / 68.15 | 75.5 / 73.58 |
| Supply current, predicted / schematic op (mA) | 0.871 / 0.872 | 0.871 / 0.871 | 0.873 / 0.874 | | |

The replica offset is predicted within 0.21 mV at the three corners and 0.29 mV at the crossings (the predicted figures to three decimals come from the operating point of `menkar::predict`). `menkar polarity` gives the same offsets on the schematic to 0.01 mV, so the layout adds nothing to it. The margin is predicted 1.9° to 2.9° high, inside the 5° that the sizing keeps as tolerance. The predicted margins are those of `make predict` on the code of commit 7bb0fc7, after the crossing scan began to count the lag below 1e3 rad/s (docs/prediction.md), which lowered them by 0.1° to 0.3°; the sizes did not change. Before the tables stepped Vds by 50 mV up to 0.5 V, the prediction of the offset of an earlier sizing was 1.5 to 1.7 mV off at tt and ff_cold, because a 100 mV step left 0.25% of ID/W at the 0.29 V of the replica's PMOS source (a lone 16/1.5 pfet at tt, table against ngspice).

## Hold phase

benches/loop.sp breaks the hold-phase loop at the ota inputs (Cs = 1 pF flipped through a 1 kΩ switch, 2 pF and CH on each output, the bench servo on vcmfb) and prints pm_deg for the phase_margin row (column above). benches/holdstep.sp runs a +1 V hold step with bench-ideal switches. No row uses it, and it was not run on the released ota.

## Wiring on vcmfb

The own bench wiring runs `menkar wiring` on the extracted netlist, which sums every capacitor with one terminal on vcmfb, and the own row vcmfb_load holds the ota's share to 10 fF. The released ota reads 8.81 fF in `signoff run`, against 8.6 fF predicted by the tool's model (0.25 fF per um of sink gate on vcmfb plus 0.6 fF of strap, fitted to the hand-drawn ota and a trial drawing of 20 fingers, 18.71 and 20.66 fF in extractions that the repository cannot repeat, menkar:doc:vcmfb_fit). tests/trade.test holds the prediction within 0.9 fF of the bench figure. The whole block may carry 5% of CH, 24.8 fF at the CH of 0.496 pF that the CMFB sizing gave, and the tool's estimate for the CMFB's switches and route (7.6 fF) leaves the ota 17.2 fF, so the own row is the bound.

The hand-drawn ota read 21.8 fF and, after the library drew strapped gates without a metal2 strip across their slots, 18.71 fF. Its figures, the drawings that were tried before the split and the second simulation of the wiring figure (an AC current into vcmfb, 26.01 fF against 26.00 fF once the capacitors to the sink nodes are weighted by their Miller factor) are in the history of this file before commit 1c2eda1.

## Faults

The faults check of the same `signoff run` caught all three faults.

| Fault | Patch | Caught by | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| cascode_short | xp3 and xp4 cut from 1 um to 0.5 um | spec:gain | 61.21 dB | 57.79 dB | 63.50 dB |
| startup_cut | gate of xsk tied to vss | spec:bias_start | 1.005 | 1.000 | 0.454 |
| best_corner | the corner selection keeps the best corner | the command's message | | | |

The predicted cut gain (gain_cut_db) is 61.21, 57.78 and 63.49 dB. The startup_cut copy starts on its own at tt and ss_hot and stays dead at ff_cold only, where the row catches it. tests/faults/vcmfb_swapped.patch moves vcmfb to the gates of xp1 and xp2. `menkar polarity` refuses it (the level lies 1056 mV from vbias_cm at tt), and its `[[fault]]` entry waits for the samplehold cell (signoff/pending).

## Layout

layout/ota.tcl calls the drawing library menkar/magic/draw.tcl with the rows of the sizes. Every device is a kit generator cell with its own guard ring, so no thick-oxide marker edge crosses a device. Each device's drain, source, gate and ring come up to metal2 strips across its slot, metal3 stubs take them down to metal2 tracks in the channel under the row, and metal3 trunks on the left join a net's channels. The sink fingers on vcmfb are the exception: their gates are contacted on top only, carry a minimum metal1 bar and are joined by a 5.5 um metal2 strap between xn5 and xn6, which carries the vcmfb label, so vcmfb has no track. The fingers on vbias_cm sit on either side of them.

The cell draws 217.34 × 113.78 um, 24,728 um², as `menkar area` predicts (`make area`, build/area.txt), and `signoff run` reports DRC clean and LVS matching 33 devices and 9 ports. At the spec's gm/ID targets the same sizing would draw about 37,760 um² (predicted). The matched devices are placed side by side, not interdigitated or in common centroid, so offset from gradients is not judged yet (menkar:layout:ota_matching). With 4 of the 17 fingers of each sink on vcmfb, an offset in the sources, the sinks or the replica is multiplied by about 4 at the output common mode, so the mismatch of the released ota alone fails the stretch row cm_error_mc (menkar:stretch:cm_error_mc).

## The hand-drawn ota

specs/ota.sizes, the first released cell, stays as a case. `make` predicts it (build/size/ota.predict.txt), tests/predict.test holds the predictor against its runs, and tests/cases/polarity/hand.spice is its netlist for the split case of tests/polarity.test. It drew 14,509 um² and met gain, fullscale_gain, phase_margin and bias_start, but carried 18.7 to 21.8 fF on vcmfb.

## Run times

`signoff sim` of openloop or biasramp at one corner on the extracted netlist takes about 2.5 s of wall time on this machine, and swing 8 to 10 s, inside the 15 s budget of a bench. The CI part times are in the README.
