# ota

`ota` is an NMOS-input folded cascode on the 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5). The input pair xn1 and xn2 folds into the PMOS sources xp1 and xp2, the PMOS cascodes xp3 and xp4 carry the signal to the outputs, and the NMOS cascodes xn3 and xn4 sit on the current sinks xn5 and xn6. The sink gates are the port vcmfb, so raising vcmfb lowers the output common mode. The PMOS devices are sized so that the gain holds 60 dB at the block's full scale of ±1 V differential, and the sinks are drawn to keep the wiring on vcmfb small. Sizes and nets are kept in specs/ota.sizes, from which `menkar emit` writes cells/ota.spice and layout/ota.tcl.

## Ports

| Port | Description |
|---|---|
| vdd, vss | Supply, 3.0 to 3.6 V |
| vinp, vinn | Differential input |
| voutp, voutn | Differential output |
| vcmfb | Gates of the output sinks xn5 and xn6, driven by the CMFB |
| vbias_cm | Replica level that the CMFB takes as its reference |
| ibias | 20 uA drawn from the cell by an external sink |

## Bias and replica

The 20 uA drawn from ibias flows through the cascoded PMOS diode xpb0 and xpb0c. Every PMOS source has its gate on ibias and every PMOS cascode has its gate on vbpc, so xpb0 works at nearly the drain voltage of xp1 (0.409 V against 0.413 V at tt) and the 15:1 mirror gives 300.3 uA at tt, within 0.2% of 300 uA. xpb1 and xpb1c feed the cascoded NMOS diode xnb1 and xnb1c, which gives vbn for the tail and for xnb3. xpb2 feeds the long diode xnb2, which gives the NMOS cascode gate vbnc. xnb3 draws 22 uA through the PMOS diode xpb3, which gives vbpc.

vbpc needs vbn and vbn needs vbpc, so the network also has a state with no current. On a slow supply ramp it stays there: the first biasramp runs, before the start-up circuit was added, ended with 0.19 mA of the 0.73 mA supply current at tt. xsp, a 2.4/1 copy of the reference, pulls the node kick high while vbn is low, and xsk then pulls vbpc down until current flows. Once vbn has risen, xsn (a 4/1 copy of xnb1, good for about 20 uA against the 4.3 to 5.2 uA of xsp) holds kick at 32 to 40 mV, where xsk leaks at most 42 pA (op of the openloop deck on the schematic at the three corners). The start-up costs the current of xsp.

The replica xpr, xprc, xnria, xnrib, xnrt, xnrc and xnr is one ninth of a half circuit at the same current densities, with its inputs on vinp and vinn. Its NMOS diode is cascoded like the output branch, so vbias_cm is the vcmfb level that puts the outputs at the input common mode. The replica sink xnr is one finger of the sinks' 4 um width. A wider sink finger than the replica's moves vbias_cm by the narrow-width shift of the threshold: with the sinks drawn as two 18 um fingers the replica was off by −14.1, −21.0 and −8.5 mV at tt, ss_hot and ff_cold (openloop, `signoff run`), against −0.4, −1.8 and +0.9 mV with 4 um fingers (the cascodes were at 1.5 um in both runs).

## Sizes

Widths are per finger, and fingers become m in the netlist. Currents are from an ngspice op of the openloop deck on the schematic at tt (run.sp of `signoff sim signoff/samplehold.toml openloop --schematic --corner tt` with its control block replaced by op and the device parameters printed).

| Devices | Role | W (um) | L (um) | Fingers | Current at tt (uA) |
|---|---|---|---|---|---|
| xn1, xn2 | Input pair | 16 | 0.75 | 6 | 124.6 each |
| xn0 | Tail | 4 | 1 | 12 | 249.2 |
| xp1, xp2 | PMOS sources | 16 | 1 | 15 | 300.3 each |
| xp3, xp4 | PMOS cascodes | 16 | 1.25 | 18 | 175.7 each |
| xn3, xn4 | NMOS cascodes | 4 | 1 | 18 | 175.7 each |
| xn5, xn6 | NMOS sinks (vcmfb), gate contacted on top only | 4 | 1 | 9 | 175.7 each |
| xpb0, xpb0c | Reference diode and its cascode | 16, 16 | 1, 1.25 | 1, 2 | 20.0 |
| xpb1, xpb1c, xnb1, xnb1c | vbn leg | 16, 16, 4, 4 | 1, 1.25, 1, 1 | 1, 2, 1, 2 | 20.0 |
| xpb2, xnb2 | vbnc leg | 16, 2 | 1, 2 | 1, 1 | 23.2 |
| xnb3, xpb3 | vbpc leg | 4, 4.8 | 1, 2 | 1, 1 | 21.8 |
| xsp, xsn, xsk | Start-up | 2.4, 4, 1.5 | 1 | 1 | 4.7 in xsp |
| xpr, xprc | Replica source and cascode | 26.67, 16 | 1, 1.25 | 1, 2 | 32.9, 19.4 |
| xnria, xnrib, xnrt | Replica inputs and tail | 5.33, 5.33, 2.67 | 0.75, 0.75, 1 | 1 | 13.5 in xnrt |
| xnrc, xnr | Replica cascode and diode | 4 | 1 | 2, 1 | 19.4 |

Against the first cell, every PMOS width is 1.6 times larger, the PMOS cascodes xp3 and xp4 are 1.25 um long instead of 1.5 um, and the sinks and the replica sink are half as wide. The lengths are the shortest found that keep 3 dB over the gain row and hold fullscale_gain at every corner and crossing. The wider PMOS devices gave the gain some room, so each group of lengths was shortened by one step on a copy of the schematic and run with `signoff sim signoff/samplehold.toml openloop --schematic` and `swing --schematic` at the three corners:

| Shortened | Gain at ss_hot (dB) | Gain at ±1 V, ss_hot (dB) | Phase margin at unity feedback, tt (°) | Replica at ss_hot (mV) |
|---|---|---|---|---|
| nothing (cascodes at 1.5 um) | 65.48 | 61.38 | 68.2 | −1.8 |
| cascodes to 1.25 um | 65.17 | 60.93 | 72.9 | +0.2 |
| cascodes to 1 um | 64.33 | 59.77 | 77.2 | +2.4 |
| input pair to 0.5 um | 64.33 | 60.18 | 66.1 | −1.4 |
| cascodes to 1.25 um and input pair to 0.5 um | 63.88 | 59.57 | 71.3 | +0.6 |
| sources and their mirror to 0.75 um | 64.23 | 60.10 | 68.7 | −7.9 |

The cascodes at 1.25 um are kept. The input pair at 0.5 um also holds both rows alone, but it costs phase where the shorter cascodes gain it, and the two together miss the full-scale row. Shorter sources move the replica by 7.9 mV, which the block's cm_error row would have to absorb. On the first cell the same command gave 60.0 dB at ss_hot with the cascodes at 1.25 um, the sources at 0.75 um and the inputs at 8/0.5, and a 2 um cascode lost gain at −40 °C (61.2 dB against 69.8 dB at 1.5 um, with `--corner ss_hot --at temp=-40`).

## Gain at full scale

The block's full scale is ±1 V differential, so each output moves 0.5 V. At 3.0 V the upper output then sits at 2.15 V, and xp1 and xp3 share 0.85 V. In the first cell xp1 sat at 0.60 V with a saturation voltage of 0.33 V at ss_hot, and xp3 was left in triode at the upper output: the extracted gain fell from 64.4 dB at zero output to 48.0 dB at ±1 V. Widening every PMOS device by 1.6 keeps every current and lowers the saturation voltages of xp1 and xp3 to 0.27 and 0.23 V at ss_hot (with the cascodes at 1.25 um). xp1 now sits at 0.49 V, 0.21 V above its edge, so the fold node is at about 2.51 V and xp3 keeps about 0.36 V at an upper output of 2.15 V, above its saturation voltage. This estimate takes the fold node at its quiescent level.

The swing bench (benches/swing.sp) holds the differential output at 51 points from −2.5 to +2.5 V with offset sources in the DC feedback and reads the AC gain at 1 Hz at each, with the common-mode servo of openloop. `menkar swing` reads the points from the run log and prints vpp_diff (the range of output reached over which the gain stays at 60 dB or more, interpolated between points) and gain_fs_db (the lower gain at +1 V and −1 V of output reached). The own row fullscale_gain holds gain_fs_db to 60 dB at every corner.

Gain in dB against the differential output reached, on the extracted netlist (swing_point lines of `signoff sim signoff/samplehold.toml swing --corner C`):

| Output (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 69.27 | 65.17 | 71.67 |
| ±0.5 | 68.96 | 64.44 | 71.47 |
| ±1.0 | 67.89 | 60.94 | 70.75 |
| ±1.5 | 65.31 | 38.60 | 68.99 |

The curves are symmetric to the printed digits, and the gain at zero output equals gain_db of openloop at each corner to the printed digits, which checks the bench's offset sources and its reading of the output reached. The tests of `menkar swing` (tests/swing.test) hold its interpolation to hand-worked cases. The stretch row swing asks for 3 Vpp. tt, ff_cold and the cold crossing reach 3.1 to 4.4 Vpp, and at 3.0 V and 125 °C (ss_hot and the hot crossing) the range is 2.09 to 2.12 Vpp.

## Operating point

From the ngspice op of the openloop deck on the schematic, as for the sizes, at the three corners of the specification. PMOS voltages are magnitudes.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Input gm, xn1 (mS) | 1.80 | 1.38 | 2.26 |
| xp1 Vds / Vdsat (V) | 0.41 / 0.22 | 0.49 / 0.27 | 0.35 / 0.18 |
| xp3 Vds / Vdsat (V) | 1.24 / 0.18 | 0.86 / 0.23 | 1.60 / 0.15 |
| xn3 Vds / Vdsat (V) | 1.27 / 0.17 | 1.18 / 0.23 | 1.33 / 0.13 |
| xn5 Vds / Vdsat (V) | 0.38 / 0.23 | 0.47 / 0.30 | 0.32 / 0.18 |
| xn0 Vds / Vdsat (V) | 0.58 / 0.23 | 0.62 / 0.30 | 0.56 / 0.19 |
| vbpc, vbnc, vbn (V) | 1.58, 1.50, 1.10 | 1.28, 1.59, 1.10 | 1.90, 1.43, 1.10 |
| Supply current (mA) | 0.743 | 0.739 | 0.750 |

The supply current is idd_op of the biasramp bench on the extracted netlist, whose NMOS mirror draws 20.6 uA from ibias. In an op run of that deck at tt the currents of the 36 extracted devices on vdd add up to 743.420 uA, against 743.421 uA of −i(vdd). The two PMOS sources draw 0.62 mA of it, and the bias, replica and start-up the rest. The halved sinks run at a higher saturation voltage (0.30 V at ss_hot against 0.22 V before) and keep 0.17 V of margin there.

## Figures

Measured on the extracted netlist (parasitics c), by `signoff run signoff/samplehold.toml` at the three corners and by `signoff sim signoff/samplehold.toml BENCH --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=3.0` at the crossings, for the benches openloop, swing and biasramp. The gain and fullscale_gain rows ask for 60 dB.

| Corner | Gain (dB) | Gain at ±1 V (dB) | vpp_diff (V) | UGF, 2 pF (MHz) | Phase margin at unity feedback (°) | vcmfb − vbias_cm (mV) | Supply current (mA) | start_ratio |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 69.27 | 67.89 | 3.73 | 120.5 | 70.1 | +1.2 | 0.743 | 1.000 |
| ss_hot, 3.0 V, 125 °C | 65.17 | 60.93 | 2.09 | 92.6 | 71.7 | +0.2 | 0.739 | 1.000 |
| ff_cold, 3.6 V, −40 °C | 71.67 | 70.75 | 4.37 | 151.4 | 68.9 | +2.2 | 0.750 | 1.000 |
| ss, 3.0 V, −40 °C (crossing) | 69.49 | 67.65 | 3.11 | 147.2 | 68.5 | −1.5 | 0.733 | 1.000 |
| ff, 3.0 V, 125 °C (crossing) | 65.09 | 61.09 | 2.12 | 94.8 | 71.8 | +4.6 | 0.743 | 1.000 |

The phase margin at unity feedback is 180° plus the phase of the differential output where the gain crosses 0 dB, printed by openloop as pm_unity_deg. The first cell had 67.5°, 69.4° and 66.2° at the three corners with the same measure. The wider PMOS devices alone cost about 2° through the larger capacitance at the fold nodes (65.4°, 67.6° and 63.9° with the cascodes still at 1.5 um), and the shorter cascodes win back 4° to 5°. This only indicates that the folding pole is far enough out. The phase_margin row is judged by the loop bench at the hold-phase feedback factor (below).

The crossings miss nothing that the corners meet. The ota has no resistor or capacitor, so the resistor and capacitor corners against the transistor corners wait for the cmfb and samplehold cells.

## Hold phase

Two benches put the ota in the hold-phase network: Cs = 1 pF flipped from each input to the opposite output through a 1 kΩ switch, 2 pF and CH = 0.36 pF (to vcmfb) on each output, and the bench servo of openloop on vcmfb. The switches and the servo are bench-ideal, so neither bench stands for the samplehold rows.

benches/loop.sp breaks the loop at the ota inputs and prints pm_deg for the phase_margin row. The far plates of Cs drive the inputs of a second ota with the same loads, because the input capacitance has a large Miller part: the fold node swings 14.9 times the input at 1 Hz and 0.76 times at the crossover (tt), so β is only 0.56 at low frequency. An unbroken loop with double injection (Tian's method) gave the same margin within 0.004° and the same crossover within 0.01 MHz at the five corners on both netlists. The 1 kΩ switch costs 5.1° at tt (77.33° with 1 Ω).

benches/holdstep.sp runs the hold phase after a +1 V differential sample, from a short track phase with ngspice switches (1 kΩ on, 1 GΩ off), and prints settle_ns (from the start of the hold phase until the differential output stays within 1 mV of its value 45 ns later), held_v, slew_v_us (after the output has passed 10% of the step, since the flip itself shares charge through the switch at about 400 V/us) and a slew and time-constant fit. Its servo sets vcmfb through 1 MΩ, so CH carries vcmfb through the phase as the real CMFB does. Driven directly, the servo's gain of 100 acts through CH as a positive common-mode loop and the outputs run away. Halving the time step from 20 ps moved settle_ns by at most 0.0017 ns. No row uses it, so `signoff run` notes it as not run.

From `signoff sim signoff/samplehold.toml loop` and `holdstep`, with the corners as above:

| Corner | pm_deg, extracted (°) | pm_deg, schematic (°) | crossover, extracted (MHz) | settle_ns, extracted | held_v, extracted (V) | slew_v_us, extracted |
|---|---|---|---|---|---|---|
| tt | 72.20 | 73.87 | 77.58 | 15.33 | 0.99922 | 98.4 |
| ss_hot | 74.36 | 75.98 | 60.16 | 18.36 | 0.99877 | 93.7 |
| ff_cold | 70.17 | 71.87 | 96.61 | 13.43 | 0.99936 | 102.9 |
| ss_cold | 70.01 | 71.81 | 94.73 | 13.49 | 0.99920 | 101.7 |
| ff_hot | 74.42 | 75.93 | 61.07 | 18.21 | 0.99875 | 94.5 |

The phase_margin row (60°) is met at every corner with 10° to spare. held_v falls 0.64 to 1.25 mV short of 1 V, of which 0.61 mV at tt is the static error of 64.3 dB of loop gain. The settling row asks for both steps on the full block, so these figures only show the ota's share of it. The loop at unity feedback with the ota's own input on its outputs gives 1.5° to 2.3° more than pm_unity_deg of openloop, because that load lowers the crossover by about 10%. Without it the bench reproduces pm_unity_deg to the printed digits.

### Hand checks

The DC gain is gm1 times the output resistance. From the op at tt, the PMOS side gives (gm3 + gmbs3)/gds3 over gds1 + gds of xn1, (1.754 + 0.489) mS/11.36 uS over 90.1 uS = 2.19 MΩ, and the NMOS side (1.611 + 0.493) mS/6.58 uS over the 52.2 uS of xn5, 6.13 MΩ. In parallel that is 1.62 MΩ, and with gm1 = 1.797 mS 69.25 dB, against 69.27 dB simulated. Leaving out the body effect of the cascodes gives 67.07 dB.

The UGF with 2 pF is gm1/(2π·Cout). With Cout = 2 pF plus the drain, junction and overlap capacitance of xp3 and xn3 (115.5 fF from the op), it gives 135 MHz, against 127.9 MHz on the schematic and 120.5 MHz extracted. The phase at the crossover is −107.1° on the schematic, so the second pole lowers the magnitude there too, and the single-pole figure is 6% high on the schematic.

The printed replica_mv (1.196 mV at tt) equals v(vcmfb) − v(vbias_cm) read from the op run above.

## Wiring on vcmfb

The whole block may carry less than 5% of CH on vcmfb, under 18 fF at CH = 0.36 pF and under 26.7 fF at the largest CH that the rules allow. The own bench wiring runs `menkar wiring` on the extracted netlist, which sums every capacitor with one terminal on vcmfb and prints vcmfb_wiring_ff, and the own row vcmfb_load holds the ota's share to 10 fF.

The first cell carried 54.1 fF, because 18 fingers of each sink were contacted top and bottom and vcmfb ran in a channel between the sinkn and sinkp tracks. The sinks are now contacted on top only, and their gates are joined by one metal2 strap above the row (straps in specs/ota.sizes), so vcmfb has no channel track and no stub. The row still reads 21.8 fF (12.95 fF to vss, 4.69 to sinkp, 4.04 to sinkn, 0.11 to seven other nets) and stays in signoff/pending.

Most of what is left is inside the devices. A Magic extraction of one bare generated device (nine fingers of 8 um) gave 0.435 fF between each gate finger and each neighbouring contact column, 0.054 fF per um of width. The two sinks of 36 um therefore carry about 3.9 fF to their drains and 3.9 fF to vss in every drawing. The rest grows with the number of fingers. Extractions of the two sinks alone, strapped, with Magic's `ext2spice` (cthresh 0) gave:

| Sink drawing (each sink) | vcmfb (fF) | Replica |
|---|---|---|
| 36 um as 1 × 36 um | 11.2 | would need a replica finger of 36 um |
| 36 um as 2 × 18 um | 12.7 | off by −8.5 to −21.0 mV with the 4 um replica |
| 36 um as 4 × 9 um | 15.3 | needs the replica at a quarter of the half circuit |
| 36 um as 6 × 6 um | 17.8 | |
| 36 um as 9 × 4 um | 21.6 | matched to the 4 um replica finger |
| 72 um as 9 × 8 um | 30.5 | |

Three drawings were also built into the cell and run through `signoff run`, with the cascodes still at 1.5 um: 2 × 18 um gave 12.7 fF with the replica errors above; 6 × 6 um with the whole replica at a sixth of the half circuit (about 16 uA more, from the ratio) gave 18.0 fF and a replica error of +3.0 to +3.9 mV; 9 × 4 um gave 21.8 fF and −1.8 to +0.9 mV. We keep the last, because the replica error goes straight into the block's cm_error row (±10 mV), while the wiring row is the ota's own share. With one finger per sink the in-device coupling alone (7.8 fF) nearly fills the 10 fF, so the row cannot be met without a narrower sink or a replica at a wider finger.

The figure was compared once with a second simulation. The bench vcmfb_ac drives vcmfb at the level of vbias_cm with 1 V of AC, holds the outputs and inputs at 1.65 V, and reads the capacitance from the AC current at 1 MHz. At tt it gave 241.41 fF on the extracted netlist and 215.40 fF on the schematic (`signoff sim signoff/samplehold.toml vcmfb_ac --corner tt`, with and without `--schematic`), so the wiring adds 26.01 fF. The capacitors to sinkn and sinkp are seen multiplied by 1 minus the gain from vcmfb to the sink nodes, −0.483 as the deck prints. 21.79 fF with its 8.73 fF to the sinks weighted by 1.483 gives 26.00 fF, against 26.01 fF simulated. The bench holds no row, so `signoff run` notes it as not run, and it is run with `signoff sim` as above.

## The cascode_short fault

tests/faults/cascode_short.patch cuts xp3 and xp4 from 1.25 um to 0.5 um in the schematic and the layout script. The faults check of the same `signoff run` builds the cut copy, extracts it and runs openloop:

| Corner | Design (dB) | Cut (dB) |
|---|---|---|
| tt | 69.27 | 61.28 |
| ss_hot | 65.17 | 58.23 |
| ff_cold | 71.67 | 62.75 |

The cut costs 6.9 dB at ss_hot, against 7.0 dB on the first cell, and the cut gain falls below 60 dB there, so spec:gain catches the fault.

## The startup_cut fault

tests/faults/startup_cut.patch ties the gate of xsk to vss. In the same run the cut copy gave start_ratio 0.271 at tt, 1.002 at ss_hot and 0.439 at ff_cold, so the bias_start row (0.98 to 1.02) catches it at tt and ff_cold. At ss_hot the network happens to start without help.

## Layout

layout/ota.tcl calls the drawing library menkar/magic/draw.tcl with the rows of specs/ota.sizes. Every device is a kit generator cell with its own guard ring, so no thick-oxide marker edge crosses a device. Each device's drain, source, gate and ring come up to metal2 strips across its slot, metal3 stubs take them down to metal2 tracks in the channel under the row, and metal3 trunks on the left join a net's channels. Ports are labelled on metal2 in the top cell, in port order.

The cell measures 14,509 um² with 1,254 fF of wiring capacitance, as the same run reports; DRC has no violation and LVS matches 31 devices and 9 ports. The sinks xn5 and xn6 are the exception to the channel routing: their gates are joined by a metal2 strap at the height of their gate strips, which carries the vcmfb label, and vcmfb has no track. The routing is loose and the matched devices are placed side by side, not interdigitated or in common centroid, so offset from gradients is not judged yet. A device narrower than 1.4 um has no room for its drain and source strips, and the script stops with an error (1.3 um stops, 1.4 um draws, tests/layout.test; DRC of a 1.4 um device alone was not run).

## Run times

`signoff sim` of openloop or biasramp at one corner on the extracted netlist takes about 2.5 s of wall time on this machine, and swing 8 to 10 s, inside the 15 s budget of a bench. Each swing point costs one AC analysis with its own operating point, and the deck reads the output reached from that operating point through a reverse-biased sense diode rather than a separate op, which halved its time (22 s before).

.ci/run on a clean clone of main, limited to two cores with taskset, printed these part times once the switch tables, the CMFB sizing and the common-mode predictions (docs/cmfb.md) were added (run of commit ab17311, 2026-12-25):

| Part | Time (s) |
|---|---|
| install | 0 |
| emit | 0 |
| layout ota | 1 |
| tables | 26 |
| switches | 7 |
| size | 43 |
| predict, sized and hand-drawn ota | 20 |
| unit tests (346, of which the sizing cases and the second simulations of the tables take most) | 154 |
| signoff | 23 |
| total | 274 |
