# ota

`ota` is an NMOS-input folded cascode on the 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5). The input pair xn1 and xn2 folds into the PMOS sources xp1 and xp2, the PMOS cascodes xp3 and xp4 carry the signal to the outputs, and the NMOS cascodes xn3 and xn4 sit on the current sinks xn5 and xn6. The sink gates are the port vcmfb, so raising vcmfb lowers the output common mode. Sizes and nets are kept in specs/ota.sizes, from which `menkar emit` writes cells/ota.spice and layout/ota.tcl.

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

The 20 uA drawn from ibias flows through the cascoded PMOS diode xpb0 and xpb0c. Every PMOS source has its gate on ibias and every PMOS cascode has its gate on vbpc, so xpb0 works at nearly the drain voltage of xp1 (0.53 V against 0.51 V at tt) and the 15:1 mirror is accurate to about 0.5% (298.6 uA at tt). xpb1 and xpb1c feed the cascoded NMOS diode xnb1 and xnb1c, which gives vbn for the tail and for xnb3. xpb2 feeds the long diode xnb2, which gives the NMOS cascode gate vbnc. xnb3 draws 21 uA through the PMOS diode xpb3, which gives vbpc.

vbpc needs vbn and vbn needs vbpc, so the network also has a state with no current. On a slow supply ramp it stays there: the first biasramp runs, before the start-up circuit was added, ended with 0.19 mA of the 0.73 mA supply current at tt. xsp, a 1.5/1 copy of the reference, pulls the node kick high while vbn is low, and xsk then pulls vbpc down until current flows. Once vbn has risen, xsn (a 4/1 copy of xnb1, good for about 20 uA against the 4.3 to 5.2 uA of xsp) holds kick at 32 to 39 mV, where xsk leaks at most 41 pA (ngspice op of the biasramp deck at the three corners, schematic). The start-up costs the current of xsp.

The replica xpr, xprc, xnria, xnrib, xnrt, xnrc and xnr is one ninth of a half circuit at the same current densities, with its inputs on vinp and vinn. Its NMOS diode is cascoded like the output branch, so vbias_cm is the vcmfb level that puts the outputs at the input common mode.

## Sizes

Widths are per finger; fingers become m in the netlist.

Currents are from an ngspice op of the openloop deck on the schematic at tt.

| Devices | Role | W (um) | L (um) | Fingers | Current at tt (uA) |
|---|---|---|---|---|---|
| xn1, xn2 | Input pair | 16 | 0.75 | 6 | 124.9 each |
| xn0 | Tail | 4 | 1 | 12 | 249.7 |
| xp1, xp2 | PMOS sources | 10 | 1 | 15 | 298.6 each |
| xp3, xp4 | PMOS cascodes | 10 | 1.5 | 18 | 173.8 each |
| xn3, xn4 | NMOS cascodes | 4 | 1 | 18 | 173.8 each |
| xn5, xn6 | NMOS sinks (vcmfb) | 4 | 1 | 18 | 173.8 each |
| xpb0, xpb0c | Reference diode and its cascode | 10, 10 | 1, 1.25 | 1, 2 | 20 |
| xpb1, xpb1c, xnb1, xnb1c | vbn leg | 10, 10, 4, 4 | 1, 1.25, 1, 1 | 1, 2, 1, 2 | 20 |
| xpb2, xnb2 | vbnc leg | 10, 2 | 1, 2 | 1, 1 | 22.6 |
| xnb3, xpb3 | vbpc leg | 4, 3 | 1, 2 | 1, 1 | 21.7 |
| xsp, xsn, xsk | Start-up | 1.5, 4, 1.5 | 1 | 1 | 4.7 in xsp |
| xpr, xprc | Replica source and cascode | 16.67, 10 | 1, 1.25 | 1, 2 | 32.5, 19.0 |
| xnria, xnrib, xnrt | Replica inputs and tail | 5.33, 5.33, 2.67 | 0.75, 0.75, 1 | 1 | 13.5 in xnrt |
| xnrc, xnr | Replica cascode and diode | 4 | 1 | 2 | 19.0 |

The lengths are the shortest found that keep 3 dB over the gain row at every corner and crossing. With the cascodes at 1.25 um, the sources at 0.75 um and the inputs at 8/0.5, `signoff sim signoff/samplehold.toml openloop --schematic` gave 60.0 dB at ss_hot; lengthening the sources to 1 um, the cascodes to 1.5 um and the input pair to 16/0.75 gave 64.5 dB. A 2 um PMOS cascode was tried and lost gain at −40 °C: the same command with `--corner ss_hot --at temp=-40`, on a copy with xp3 and xp4 at 2 um, gave 61.2 dB against 69.8 dB at 1.5 um.

## Operating point

From an ngspice op of the openloop deck on the schematic, at the three corners of the specification.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Input gm, xn1 (mS) | 1.80 | 1.38 | 2.26 |
| xp1 Vds / Vdsat (V) | 0.51 / 0.27 | 0.60 / 0.33 | 0.43 / 0.22 |
| xp3 Vds / Vdsat (V) | 1.14 / 0.25 | 0.75 / 0.31 | 1.52 / 0.20 |
| xn3 Vds / Vdsat (V) | 1.27 / 0.17 | 1.18 / 0.23 | 1.33 / 0.13 |
| xn5 Vds / Vdsat (V) | 0.38 / 0.17 | 0.47 / 0.22 | 0.31 / 0.13 |
| xn0 Vds / Vdsat (V) | 0.58 / 0.23 | 0.62 / 0.30 | 0.56 / 0.19 |
| vbpc, vbnc, vbn (V) | 1.37, 1.50, 1.10 | 1.03, 1.58, 1.10 | 1.73, 1.43, 1.10 |
| Supply current (mA) | 0.738 | 0.733 | 0.744 |

The supply current is idd_op of the biasramp bench, whose NMOS mirror draws 20.5 uA from ibias, so every current is 2.7% above the openloop figures. In the same op run at tt the device currents from vdd add up to 737.9 uA, equal to the 737.9 uA of i(vdd). The two PMOS sources draw 0.61 mA of it, and the bias, replica and start-up the rest.

## Figures

Measured on the extracted netlist (parasitics c) with the openloop bench, by `signoff run signoff/samplehold.toml` for the three corners and by `signoff sim signoff/samplehold.toml openloop --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=3.0` for the crossings. The gain row asks for 60 dB.

| Corner | Gain (dB) | UGF, 2 pF (MHz) | vcmfb − vbias_cm (mV) | biasramp start_ratio |
|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 69.51 | 121.6 | 1.8 | 1.000 |
| ss_hot, 3.0 V, 125 °C | 64.53 | 93.5 | 0.1 | 1.000 |
| ff_cold, 3.6 V, −40 °C | 71.55 | 152.6 | 3.2 | 1.000 |
| ss, 3.0 V, −40 °C (crossing) | 69.77 | 148.5 | 0.2 | 1.000 |
| ff, 3.0 V, 125 °C (crossing) | 64.46 | 95.7 | 3.6 | 1.000 |

The schematic gives the same gain to 0.01 dB and a UGF 5% higher (128.6 MHz at tt), because extraction adds wiring capacitance on the outputs. The output common mode is 1.650 V at every corner, held by the bench's servo. The replica error of up to 3.6 mV goes straight into the output common-mode error of the block, against its 10 mV row.

A copy of the openloop deck with one more meas line (the phase of the differential output where the gain crosses 0 dB) gave −112.5° at tt, −110.6° at ss_hot and −113.8° at ff_cold on the extracted netlist, so about 66° to 69° of margin at unity feedback with 2 pF. This only indicates that the folding pole is far enough out. The phase_margin row needs the loop bench with the hold-phase network and stays pending.

The crossings miss nothing. The ota has no resistor or capacitor, so the resistor and capacitor corners against the transistor corners wait for the cmfb and samplehold cells.

### Hand checks

The UGF with 2 pF is gm1/(2π·Cout). At tt, gm1 = 1.80 mS and Cout = 2 pF plus about 0.3 pF of drain and wiring capacitance give 124 MHz, against 121.6 MHz extracted. The gain is gm1 times the output resistance. At tt the PMOS side gives (gm3/gds3)/(gds1 + gds of xn1) = 127/78.6 uS = 1.62 MΩ and the NMOS side (gm/gds of xn3)/(gds of xn5) = 247/37.7 uS = 6.6 MΩ, so 1.30 MΩ and 67.4 dB without the body effect of xp3, against 69.5 dB simulated. The printed replica_mv (1.7925 mV at tt) equals v(vcmfb) − v(vbias_cm) read from a separate op run of the same deck, 1.00037 V − 0.99858 V.

## The cascode_short fault

tests/faults/cascode_short.patch cuts xp3 and xp4 from 1.5 um to 0.5 um in the schematic and the layout script. The faults check of the same `signoff run` builds the cut copy, extracts it and runs openloop:

| Corner | Design (dB) | Cut (dB) |
|---|---|---|
| tt | 69.51 | 61.65 |
| ss_hot | 64.53 | 57.55 |
| ff_cold | 71.55 | 63.52 |

The cut gain falls below 60 dB at ss_hot, so spec:gain catches the fault.

## The startup_cut fault

tests/faults/startup_cut.patch ties the gate of xsk to vss. In the same run the cut copy gave start_ratio 0.253 at tt, 0.988 at ss_hot and 0.410 at ff_cold, so the bias_start row (0.98 to 1.02) catches it at tt and ff_cold. At ss_hot the network happens to start without help.

## Layout

layout/ota.tcl calls the drawing library menkar/magic/draw.tcl with the rows of specs/ota.sizes. Every device is a kit generator cell with its own guard ring, so no thick-oxide marker edge crosses a device. Each device's drain, source, gate and ring come up to metal2 strips across its slot, metal3 stubs take them down to metal2 tracks in the channel under the row, and metal3 trunks on the left join a net's channels. Ports are labelled on metal2 in the top cell, in port order.

The cell measures 14,218 um² with 1,122 fF of wiring capacitance, as the same run reports; DRC has no violation and LVS matches 31 devices and 9 ports. The routing is loose and the matched devices are placed side by side, not interdigitated or in common centroid, so offset from gradients is not judged yet. A device narrower than 1.4 um has no room for its drain and source strips, and the script stops with an error (1.3 um stops, 1.4 um draws, tests/layout.test; DRC of a 1.4 um device alone was not run).

## Run times

`signoff sim` of openloop or biasramp at one corner on the extracted netlist takes about 2.5 s of wall time on this machine, inside the 15 s budget of a bench. The whole `signoff run` took 9 s of wall time with two cores.

.ci/run on a clean clone of main, on this machine with two cores, printed these part times:

| Part | Time (s) |
|---|---|
| install | 0 |
| layout ota | 1 |
| unit tests | 3 |
| signoff | 10 |
| total | 14 |
