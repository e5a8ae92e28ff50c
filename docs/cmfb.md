# Common-mode feedback

samplehold holds its output common mode with a four-capacitor switched-capacitor CMFB. CH1 and CH2 sit between voutp, voutn and vcmfb all the time. During phase 2 (hold) CS1 and CS2 are charged between vcm_ref and vbias_cm, and during phase 1 (track) each is put across its CH. vcmfb drives the gates of the NMOS sinks xn5 and xn6 of ota, so the loop is negative. In steady state CS and CH carry the same voltage and no charge moves, so the output common mode sits at vcm_ref plus the difference between the level that ota needs on vcmfb and vbias_cm. The top plate of each capacitor faces vcmfb, because the bottom plate carries most of the parasitic capacitance.

`menkar size SPEC` sizes the CMFB along with ota, and `menkar predict SPEC` prints its figures at every corner of the table set, below the ota's. The cmfb cell and the clock generator are drawn and measured on their own (Layout of the cmfb, The cmfb benches and Clock generator below). The figures of the common-mode step and loop are predictions or simulations of the capacitor network alone, because the block is not assembled yet.

## Sizes

The sizes below are from `make size` (build/size/samplehold.size.txt and build/size/samplehold.sizes) on commit d42d621.

| Part | Size | Set by |
|---|---|---|
| CS1, CS2 | 0.400 pF each, 5 units | a fifth of the 2 pF load, the most that the rule allows |
| CH1, CH2 | 0.480 pF each, 6 units | CH/CS = 1.2, the exact recursion and the cm_step row, in whole units |
| MIM unit | 6.16 x 6.16 um, 79.94 fF | the largest square unit on the 0.01 um grid that keeps CS at most a fifth of the load |
| Cg (sink fingers on vcmfb, not drawn by the CMFB) | 0.086 to 0.094 pF | the ota's sizes, most at ff_cold |

CS and CH are drawn from one square cap_mim_m3_1 unit, so their ratio does not depend on the MIM's absolute value or its fringe. The tool takes CS in 4 to 8 units and, of those counts, the one whose whole CH count comes nearest under the CH/CS that the cm_step row allows, so the ratio can only fall on rounding. Here seven shares allow 1.33, and 9 over 7 units (1.286) comes nearest, but at 1.286 and at 1.25 the output stops short of the band by its static error, so the tool steps down the whole-unit ratios to 6 over 5 (1.2). The unit's capacitance is the kit model's area and perimeter terms at nominal (2 fF/um² and 0.19 fF/um on the drawn side less 0.025 um). tests/cmfb.test (unit-capacitance-ngspice) holds it within 0.2% of an ngspice AC run of the kit's cap_mim_m3_1 at tt for sides of 2, 6.16, 10 and 30 um.

CS is taken at the most the load rule allows, because CH follows it at a fixed ratio and CH must stay large against Cg and the wiring on vcmfb. The hold load of ota becomes 2 pF plus CH, and the ota is sized with that load.

Every switch is a transmission gate of equal nfet and pfet width at L = 0.5 um, drawn from 1 um fingers (the finger of the switch tables, docs/tables.md), in an even count so that its half-size dummy on the opposite clock is whole fingers too.

| Switch | Clock | Passes | Fingers | Dummy | Highest on-resistance | Target |
|---|---|---|---|---|---|---|
| cmfb_out (CS to the output) | phase 1 | 1.15 to 2.15 V | 6 | 3 | 4.21 kΩ at ss_cold, 1.75 V | 5.88 kΩ |
| cmfb_top (CS top plate to vcmfb) | phase 1 | vcmfb | 2 | 1 | 3.20 kΩ at ss_hot, 0.99 V | 5.88 kΩ |
| cmfb_ref (CS to vcm_ref) | phase 2 | 1.60 to 1.70 V | 6 | 3 | 4.04 kΩ at ss_cold, 1.70 V | 5.88 kΩ |
| cmfb_bias (CS top plate to vbias_cm) | phase 2 | vbias_cm | 2 | 1 | 3.19 kΩ at ss_hot, 0.99 V | 5.88 kΩ |
| sample_in (input to Cs) | phase 1 | 1.15 to 2.15 V | 26 | 13 | 0.97 kΩ at ss_cold, 1.75 V | 1 kΩ |
| sample_cm (ota input to vcm_ref) | phase 1e | 1.60 to 1.70 V | 26 | 13 | 0.93 kΩ at ss_cold, 1.70 V | 1 kΩ |
| feedback (Cs to the output) | phase 2 | 1.15 to 2.15 V | 26 | 13 | 0.97 kΩ at ss_cold, 1.75 V | 1 kΩ |
| short (output short) | phase 1 | 1.15 to 2.15 V | 26 | 13 | 0.97 kΩ at ss_cold, 1.75 V | 1 kΩ |

Each switch is sized for its highest on-resistance over the levels that it passes, at the worst corner of the table set. For the gates that pass mid-supply levels that is ss at −40 °C and 3.0 V, as R8 of the design review expected. The two switches on vbias_cm pass about 0.9 V, where the nfet carries the gate, and there ss at 125 °C is worse. The switches of the block take the 1 kΩ that the hold-phase prediction of ota assumes (`hold switch` in specs/samplehold.spec).

The CMFB switches are sized for Ron·CS at a twentieth of the phase, which the switched-capacitor CMFB article prefers (section 3.2), rather than the tenth that the usual rule allows. The reason is the last share of the common-mode step. At 10 kΩ, which meets the tenth, CS charges through two switches with a time constant of 8 ns in the 47 ns phase and stays about 0.3% short of its new level. That alone adds an eighth share at CH/CS = 1.33 (benches/cmnetwork.sp gave 8.03 cycles at 10 kΩ and 7.22 at 9 kΩ, from the runs of tests/cmnetwork.test). If the twentieth still missed the row, the tool would halve the target again.

## Rules

Every rule is printed once by `make size` as held or broken. Where a rule and a row disagree, the row wins.

| Rule | Verdict | Figure | Row that decides |
|---|---|---|---|
| CS at most a fifth of the load | held | 0.400 pF of 2 pF | |
| CH three to five times CS | broken | 3 times takes 15.03 and 5 times 23.03 cycles | cm_step, at most 8 cycles |
| Ron·CS below a tenth of the phase | held | 1.68 ns (cmfb_out at ss_cold) against 4.70 ns | |
| Switches of the block at the hold-phase resistance | held | 0.97 kΩ against 1 kΩ | |
| Transmission gates with half-size dummies on the opposite clock | held | as sized | |
| Cs tracks within the phase | held | 13.15 ns against 47 ns | |
| Common-mode loop at 0.5 to 1 times the differential crossover | broken | 0.19 (ff_cold) to 0.22 (ff_hot) | vcmfb_load, through the sink split |
| Common-mode loop margin at least 55° | held | 88.1° at ff_cold | |
| cm_step | held | 7.23 cycles at ff_hot | cm_step |
| cm_error | held | 5.59 mV at ss_hot | cm_error |
| vcmfb_ripple | held | 21.04 mV at ff_cold, a bound without dummies | vcmfb_ripple (stretch) |
| vcmfb wiring under 5% of CH | held | 16.2 fF predicted against 24.0 fF, the ota's share 8.6 fF | vcmfb_load (own, the ota's share) |

These verdicts are from the same `make size` run on commit d42d621.

A broken binding row refuses the sizing with the row and the best figure reached, and nothing is written. A cm_step row of 2 cycles, for example, is refused with 2.05 cycles at CH/CS = 0.02 (tests/cases/size/cm_step_past.spec), because one share at that ratio leaves only 8 fF of CH against Cg and the common-mode loop inside ota becomes slow.

## The common-mode step

After a step on vcm_ref, each phase 1 shares CS with CH, and the error shrinks by z = CH/(CH + CS). A new vcm_ref reaches CS only in phase 2, so a step that arrives just as phase 2 ends waits one cycle, and its k-th share ends a little after k cycles. A 50 mV step needs 50 mV·z^k ≤ 1 mV, and the cm_step row of 8 cycles leaves room for seven shares. That allows CH/CS up to 1.33, where seven shares leave 0.99 mV.

The exact recursion of the tool follows the charge of CH and CS through every phase. Each phase-1 share ends incomplete after its switches' time constant, CS charges in phase 2 through its own, and the output follows the voltage on CH through the closed common-mode loop of ota (one time constant, 1/2π f_u of that loop). The output also stops short of the new level by the step over the loop's DC gain from vcmfb to the output common mode, because ota needs a slightly different vcmfb at the new level. At 1.33 the 13 uV that seven shares leave inside the band are less than that static error, 33 uV at ss_hot for the sized ota, so the tool lowers CH/CS to 1.31 and takes 7.16 cycles at the worst corner. The averaged model, a resistor 1/(fclk·CS) charging CH, gives CH/CS·ln 50 cycles, 5.12 at 1.31. It is optimistic at every ratio, because e^−x < 1/(1 + x).

The second simulation is benches/cmnetwork.sp, the capacitor network alone with ideal switches at the sized on-resistance of each, Cg and the wiring on vcmfb, and a bench stand-in for ota (the sinks' gm into the output load and the output resistance). It steps vcm_ref up and down 0.1 ns after a phase 2 ends and counts the cycles until the output common mode stays within 1 mV of the level before the step plus the step for 24 cycles. It is the project's own check, and its stand-in never enters a cell.

![Cycles of a worst-timed 50 mV step against CH/CS](cmfb/cycles.png)

The plot comes from `make plots` (docs/cmfb/cycles.tcl and docs/cmfb/cycles.gp) at tt for the sized ota, with the ota and switches kept and CH varied. The deck lands within 0.05 cycle of the exact recursion at every ratio plotted.

| CH/CS | Exact recursion | cmnetwork up | cmnetwork down | Averaged model |
|---|---|---|---|---|
| 1.0 | 6.08 | 6.07 | 6.07 | 3.91 |
| 1.31 | 7.12 | 7.10 | 7.10 | 5.12 |
| 1.5 | 8.07 | 8.07 | 8.07 | 5.87 |
| 3.0 | 14.06 | 14.06 | 14.06 | 11.74 |

These are from `make plots` (build/plots/cmfb/cycles.dat and deck.dat). For the hand-drawn ota at tt, with the CMFB sized from the spec at 1.31, tests/cmfb.test (network-against-exact) prints 7.141 cycles from the recursion against 7.113 up and 7.113 down from the deck, and 5.125 from the averaged model.

## The common-mode loop inside ota

The loop runs from vcmfb through the sinks to the outputs and back through CH. In phase 2 only 2CH/(2CH + Cg + wiring) of an output common-mode change reaches vcmfb, because the sink gates load vcmfb (R10 of the design review). The tool takes Cg from the ota's sizes at each corner, as the sinks' Cgg with their gate-drain part raised by the gain from vcmfb to the sink nodes. It then solves the same three-node half circuit as for the differential loop, driven at the sink gates, for the unity-gain frequency and margin of the loop.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Cg (pF) | 0.731 | 0.684 | 0.783 | 0.771 | 0.700 |
| Sense share | 0.582 | 0.598 | 0.566 | 0.569 | 0.592 |
| Common-mode f_u (MHz) | 65.8 | 53.4 | 79.0 | 78.0 | 53.8 |
| Over the differential crossover | 0.67 | 0.72 | 0.61 | 0.64 | 0.72 |
| Margin (°) | 81.4 | 81.5 | 81.3 | 81.3 | 81.4 |
| First-order correction of a 50 mV change (mV) | 38.17 | 38.17 | 38.17 | 38.17 | 38.17 |
| Exact charge share of it (mV) | 21.65 | 21.65 | 21.65 | 21.65 | 21.65 |
| Exact cycles | 7.12 | 7.16 | 7.09 | 7.12 | 7.15 |
| Averaged cycles | 5.12 | 5.12 | 5.12 | 5.12 | 5.12 |

These are from `make predict` (build/size/samplehold.predict.txt). The loop stability article aims the common-mode loop at 0.5 to 1 times the differential one with 55 to 70° of margin (section 3), and the sized ota meets both. The margin is high because the loop bypasses the folding node, and its only other pole is the NMOS cascode source node at about 370 MHz. The first-order correction (CS/CH)·ΔV overstates the exact CS/(CS + CH)·ΔV by the factor 1 + CS/CH, 1.76 at this ratio.

Cg was compared once with a simulation. For the hand-drawn ota at tt the tool gives 0.217 pF (build/size/ota.predict.txt), and vcmfb_ac gave 215.40 fF on its schematic (docs/ota.md). The common-mode f_u and margin were compared with a hand calculation, sense·gm5/(2π C_out) and 90° less the lag of the sink pole, within 15% and 3° (tests/cmfb.test, hand-cm-loop).

## Ripple, injection and the common-mode error

| Figure (mV) | tt | ss_hot | ff_cold | ss_cold | ff_hot | Row |
|---|---|---|---|---|---|---|
| vcmfb ripple, bound | 10.79 | 9.44 | 12.42 | 7.43 | 10.80 | vcmfb_ripple, at most 30 |
| Injection on CS, output shift | 5.15 | 4.36 | 6.15 | 3.47 | 5.10 | |
| Replica offset plus injection | 4.90 | 4.06 | 6.04 | 3.35 | 4.78 | cm_error, within ±10 |

These are from `make predict` as well. The ripple is a bound. At each edge of cmfb_top, the switch on vcmfb, the channel charge of either device with its gate feedthrough may land on vcmfb, and the bound takes the larger, both switches and both edges, over the capacitance of vcmfb (2CH + Cg + wiring). Because Cg is larger than CH, it keeps the ripple small. The injection figure is the even split of cmfb_bias at its opening, the half of the nfet's and pfet's charge that does not cancel plus their feedthrough, on the CS top plate. Both leave out the half-size dummies, which are drawn to remove exactly that part, so they hold for a dummy that does nothing. The channel charge is the intrinsic Cgg times the overdrive from the switch tables, an estimate.

The channel charge was compared once with a transient of one transmission gate, 2 fingers of 1 um on each side at the switch length, turning off with 0.2 ns edges onto 0.5 pF (tests/injection.test, run on 2026-12-25 with `tclsh tests/all.tcl`). The charge is the step of the held node times its capacitance:

| Corner, level | Simulated (fC) | Even split (fC) | Simulated/split | Bound (fC) | With a half-size dummy (aC) |
|---|---|---|---|---|---|
| ss_cold, 1.0 V | −1.811 | −1.449 | 1.25 | 3.546 | +9.48 |
| ss_cold, 1.65 V | −0.680 | −0.354 | 1.92 | 1.960 | +0.02 |
| tt, 1.0 V | −2.330 | −2.006 | 1.16 | 4.748 | +22.39 |
| tt, 1.65 V | −1.077 | −0.752 | 1.43 | 3.149 | +0.30 |

The even split has the simulated sign and comes out low, by 1.16 to 1.92 times, so the injection column above may be short by up to about twice when no dummy works. The simulated charge stays at 34% to 51% of the bound, so the ripple bound holds with room. A half-size dummy clocked the other way removed the charge to within 1% in this bench, whose two clocks are exact mirrors. The test fails if the sign turns or the ratio leaves 0.5 to 2, so the ratio of 1.92 at ss_cold sits near its edge.

The wiring of vcmfb in the whole block must stay under 5% of CH, 26.2 fF at this CH. The hand-drawn ota alone carries 21.8 fF (the wiring bench, docs/ota.md), which leaves 4.4 fF for the CMFB switches, the CH top plates and the route. The sized ota's larger sinks would carry more (R16 of the design review).

## Layout of the cmfb

`menkar emit` writes layout/cmfb.tcl beside cells/cmfb.spice, and `make gds` draws it with the layout library (menkar/magic/draw.tcl) into build/gds/cmfb.gds. The MIM array sits at the top of the cell and the switch rows below it. `signoff run signoff/samplehold.toml --only drc,lvs` passes on it.

![The drawn cmfb](layout/cmfb.png)

The plot is made by `make plots` (docs/layout/plot.py on build/gds/cmfb.gds), with the wiring, contact and MIM layers shown.

### The array

The array is drawn from the unit that the sizing chose, a square cap_mim_m3_1 of 6.16 um and 79.94 fF, one kit cell per unit. The library refuses a unit under the kit's least side of 2 um and a capacitor whose value is not a whole number of units within a hundredth of a unit, so the layout script passes each capacitor's value and the unit capacitance rather than counts.

| Capacitor | Units | Top plate | Bottom plate | Centroid from the array's centre (x, y) |
|---|---|---|---|---|
| CH1 | 6 | vcmfb | voutp | 0, 0 um |
| CH2 | 6 | vcmfb | voutn | 0, 0 um |
| CS1 | 5 | cs1t | cs1b | −2.62, +0.78 um |
| CS2 | 5 | cs2t | cs2b | −2.62, −0.78 um |

The core has four columns of six units. Each capacitor takes one column segment in each half of the array, three units from the top of one column and the same count from the bottom of the column turned half a turn about the centre, so CH1 and CH2 sit exactly on the centre. CS1 and CS2 have an odd count, so the larger half of each (three units) is on the left and the smaller (two) on the right. Their centroids lie 0.3 of a column left of the centre, inside half a unit's side (3.08 um) on both axes, and the two dummies that complete the right column sit between the CS segments there. tests/mim.test reads the centroids back from the saved layout.

CH takes the two middle columns. The left half of the array is mirrored, so the middle columns face each other with their top plates, and their twelve top plates are joined into one metal4 plate. Where that plate spans the 1.2 um gap between the two columns' metal3 plates, metal2 lies under it in two pieces, one over each half of the core, each tied by a via in the left column's segment there to that segment's bottom plate (voutp above, voutn below), so that the plate's coupling across the gap adds to CH rather than going to the substrate. Within a segment the units stand at the kit's spacing of 1.2 um, with their metal3 plates and metal4 top plates and contacts joined across the gaps. Every top plate (capm, via3 to metal4) is on the sensitive side, vcmfb or a CS top plate, and every metal3 bottom plate on a driven net, as R3 of the design review asks. The end unit of each segment takes its top plate and bottom-plate contact on metal4 stubs to metal3 tracks in a channel above or below the core, 1.34 um clear of every plate, and the tracks run to metal4 trunks left of the array, which come down onto the trunks of the switch rows.

A ring of 24 dummy units surrounds the core. Every dummy has its top plate shorted to its own bottom-plate contact, so LVS drops it. The vcmfb line crosses the top and bottom rows of the ring between two of them, and those four units (the flanks) take the bottom plate of the CH unit next to them, through a metal4 column across the channel from that unit's contact. The top flanks are on voutp and voutn from left to right and the bottom flanks on voutn and voutp, so the line's coupling to them adds to CH in equal parts instead of loading vcmfb, and no metal3 runs under the line there. The other 20 ring units and the two dummies of the core are tied to vss. We keep them on vss, because on the outputs they would load the outputs with 22 more plates' capacitance to the substrate for no gain, as the line does not pass them. The flanks part the vss ring in both rows, so a metal2 jumper under the top row joins its two halves again.

### The switch rows

The six devices on vcmfb fill the first row under the array: the cmfb_top switches of both sides and one dummy of each type. The two half-size nfet dummies of the two sides are both on vcmfb, phi1b and vss, and the two pfet dummies on vcmfb, phi1 and vdd, so `menkar emit` writes each pair as one device of two fingers (xtopdn and xtopdp), in cells/cmfb.spice as in the layout. The row holds xtop1p, xtop1n, xtopdn, xtopdp, xtop2n and xtop2p, so the switches of the two sides stand in mirror places about the dummies and no two pfets meet. The devices stand 0.4 um apart, 0.1 um more than a pfet's diffusion needs from the next nfet's tap ring (diff/tap.20), and the row is centred under the vcmfb line.

That row is drawn upside down, so that the drain and source bars face the array and the gates, bulk strips and every other net go down to the channel below. Its device cells are generated with their gate contacts and the metal1 of their tap rings at the cell's top only, which ends up at the bottom of the row, away from vcmfb. vcmfb takes the upper of the two bars, so that its stub up to the rail crosses no other bar. The two-finger switches carry vcmfb on their single source stripe, and each dummy has one vcmfb bar over its three stripes. vcmfb reaches them from the array on a metal4 rail 1 um above the row. Metal2 under the rail, parted at its middle, is tied up to the bottom flank above each half, voutn on the left and voutp on the right. The other 24 devices are in four rows of one device type each, cmfb_bias and cmfb_out nfets, the same pfets, then cmfb_ref nfets and pfets, routed in the library's channels and trunks.

### vcmfb

vcmfb leaves the cell at its top edge on metal4, 0.3 um wide, between the top plates of the two top flanks, on voutp and voutn, 0.85 um from each. The nearest grounded shapes at the exit are the vss ring units beyond the flanks, one unit further out on each side, so a clock route of the block that comes near the exit needs a shield of its own. The top edge is chosen because the ota's vcmfb strap is metal2 in the bottom device row of build/gds/ota.gds, so the cmfb is meant to sit below the ota. No clock route runs beside or across vcmfb outside the devices: the clock stubs of the first row go down from the gate strips, away from the vcmfb bars, and the array's channels carry no clock. The gate strips of the six devices on vcmfb run below their own bars inside their slots, as the clock gates of those devices.

### Area and wiring

`menkar area build/size/samplehold.sizes --drawn build/gds/cmfb.gds` gives the drawn box as 71.58 by 149.00 um, 10,665 um² on commit 5bee020 with the clock shields (its predicted figures are the ota's, as the tool predicts only a sizes file's own cell).

The cmfb_wiring bench, `signoff sim signoff/samplehold.toml cmfb_wiring --corner tt`, runs `menkar wiring` on the extracted cmfb with the outputs named as parallel to CH:

| vcmfb to | Capacitance (fF) |
|---|---|
| voutp, voutn (CH's extracted excess) | 31.90, 31.89, 63.79 in all |
| vss | 3.26 |
| vdd | 0.76 |
| cs1t, cs2t | 0.68 each |
| phi1, phi1b | 0.61, 0.60 |
| cs1b, cs2b | 0.09 each |
| Load (all but the outputs) | 6.75 |

`make predict` (build/size/samplehold.predict.txt) budgets 24.0 fF of vcmfb wiring for the block (5% of CH) and gives the ota 8.6 fF of it and the CMFB 7.6 fF, the switches' junctions and a 5 fF route. The drawn cmfb carries 6.75 fF, so with the ota's 8.6 fF and a 5 fF route the block would come to 20.35 fF, under the 24.0 fF budget and just under the 20.6 fF that 5% of CH gives at low capacitors (Crossings below). The tool's share holds only about 2.6 fF for the cell itself, and the drawn cell carries 4.15 fF more.

What is left is spread over the drawing. The six devices on vcmfb carry the largest part, in the coupling of their vcmfb stripes to their own gates, to the drain stripes on cs1t and cs2t and to their guard rings, which no routing removes. The metal4 rail and the vcmfb line where it crosses the array's channels run over the substrate, and Magic's tech file gives each metal4 edge 36.7 aF of fringe to the substrate per um, about 0.073 fF per um of line. The metal2 under the rail, which reaches 0.3 um past its edges, took only 0.46 fF of it off the load and put 1.17 fF on the outputs. A shorter rail, with the devices of one type sharing a guard ring, would take off more.

The flanks and the metal2 under the joined plate and the rail move part of the coupling into CH's excess, which is now 31.9 fF on each side (6.7% of CH) against 29.1 to 29.6 fF between the plates of CS1 and CS2 (`menkar wiring` on cs1t and cs2t with the bottom plate as parallel). The extracted CH/CS is therefore 1.192 and 1.193 on the two sides against the sized 1.200, where it was 1.185 and 1.186 before. vcmfb couples to voutp and voutn within 0.01 fF of each other, so the excess adds no coupling of the differential output onto vcmfb.

## The cmfb benches

benches/cmfb.sp runs the emitted cmfb cell (build/emit/cmfb.spice) with its own transistors and MIM units, clocked from bench sources at fclk. Phase 1 is high while clk is high, each phase is half the period less a 1.5 ns gap on each side, and the edges take 0.2 ns, with the complements as exact mirrors. ota is replaced by the stand-in of benches/cmnetwork.sp. The sinks' gm on vcmfb pulls both outputs through the output resistance and capacitance that the tool predicts, and a capacitor of cg_pf, as build/size/samplehold.predict.txt prints it, loads vcmfb. The stand-in's levels of vcmfb and vbias_cm are the tool's operating point at each corner. Because signoff names no corner to a deck, the deck picks the figures of tt, ss_hot and ff_cold by their supply, and the corners of signoff/crossings.toml give their own as params. The post, `menkar correction`, refuses a run whose stand-in Cg is not the tool's at that corner, so a new sizing that changes Cg fails the bench until the stand-in follows it.

The run starts from the predicted operating point and settles for 12 cycles. vcm_ref then steps up 50 mV in the middle of phase 1, and 16 cycles later it steps back down. The deck reads the voltage across CH (the output common mode less vcmfb) at every rising edge of clk, when all switches are open. Since the loop brings vcmfb back to the level that ota needs, a share changes this voltage and the output common mode by the same amount, and that change is the correction that the tool's exact figure cm_exact_mv = CS/(CS + CH)·ΔV describes. The correction of a step is the change over the cycle of its first share less the change over the cycle before the step, which is the steady change. It is printed for the up and the down step, signed so that a correction towards the new level is positive. The switched-capacitor CMFB article estimates the correction to first order as (CS/CH)·ΔVout,cm (section 2.3, A quantitative estimate: ripple size and feedback strength), and at CH/CS = 1.2 that is 1.83 times the exact share. The deck also prints the peak-to-peak ripple of vcmfb over the cycle before the first step, and the output common mode less vcm_ref there, the two figures that the article's table of checks records first (section 4.3, Checks worth recording, and debugging).

`menkar correction` divides each correction by cm_exact_mv at the run's corner and prints it as cmfb.correction_ratio. The own row cmfb_share holds it between 0.9 and 1.1. The design rests on this figure, because CH/CS was chosen from the exact recursion to meet cm_step in seven shares.

The figures below come from `signoff sim signoff/samplehold.toml cmfb --corner CORNER` on the extracted cell at commit 5bee020, and the schematic columns from the same command with `--schematic`. Each run takes about 15 s on one core. `signoff run` runs the bench at the same corners, and the rows cmfb_share and cmfb_offset hold it.

| Corner | Correction up, down (mV) | correction_ratio | Ripple (mV) | Ripple bound of the tool (mV) | Output common mode less vcm_ref (mV) | Schematic: ripple, common mode (mV) |
|---|---|---|---|---|---|---|
| tt | 22.748, 22.800 | 1.0008 to 1.0031 | 7.90 | 17.65 | −5.42 | 10.52, −4.97 |
| ss_hot | 22.745, 22.791 | 1.0007 to 1.0027 | 4.93 | 14.81 | −2.03 | 5.97, −2.46 |
| ff_cold | 22.754, 22.815 | 1.0010 to 1.0037 | 11.28 | 21.04 | −8.10 | 17.34, −6.21 |

The exact share of the tool is 22.73 mV (22.727 mV at five units of CS to six of CH). The maximum time step is 0.025 ns. On the schematic, at half of it the corrections moved by at most 0.008 mV, the ripple by at most 0.32 mV and the common mode by at most 0.10 mV (`--schematic --at tmax=0.0125n`):

| Corner | Correction up, down (mV) | Ripple (mV) | Output common mode less vcm_ref (mV) |
|---|---|---|---|
| tt, 0.0125 ns | 22.733, 22.746 | 10.68 | −4.97 |
| ss_hot, 0.0125 ns | 22.725, 22.740 | 6.04 | −2.46 |
| ff_cold, 0.0125 ns | 22.740, 22.745 | 17.66 | −6.12 |

We started at 0.2 ns, where halving moved the correction at tt by 0.35 mV. At 0.1 ns halving still moved the common mode at ff_cold by 0.88 mV and the ripple by 1.04 mV, and at 0.05 ns the common mode by 0.35 mV.

The ripple stays under the tool's bound at every corner and under the 30 mV of the stretch row vcmfb_ripple, which the hold bench of the block judges. The common mode sits 2.0 to 8.1 mV under vcm_ref, while the tool predicts cm_error 4.5 to 5.6 mV over it. The tool's injection figure counts no dummy, and with the half-size dummies of the cell the sign has turned at every corner (menkar:review:injection in signoff/pending). The replica offset of the stand-in (vcmfb less vbias_cm, −1.5 mV at ff_cold) is part of the figure, as it is of cm_error. The own row cmfb_offset holds the figure of the cell to the ±10 mV of cm_error, which the hold bench judges on the block.

The first drawing of the cell put the output common mode 29.4, 21.5 and 37.3 mV under vcm_ref at tt, ss_hot and ff_cold. The channels ran the clock tracks and trunks beside those of the CS plates, and a plate took unequal charge from a phase and its complement (cs2t 5.9 fF from phi1 and 1.4 fF from phi1b, cs1b 7.1 fF from phi2 and 3.5 fF from phi2b). With those couplings taken out of the extracted netlist, ngspice gave 5.7 mV at tt, as on the schematic. The library now runs the clock nets at the bottom of each channel, each phase beside its complement, under a vss track, with their trunks right of the power trunks. Every CS plate now takes alike from a phase and its complement within 0.12 fF (`menkar wiring build/extracted/cmfb.spice cs1b --parallel phi2`, and so on).

### Crossings

signoff/crossings.toml includes the same limits file and adds the crossings as corners of its own, outside CI. They are ss at −40 °C and ff at 125 °C, both at 3.0 V with typical resistors and capacitors, the slow and fast devices of ss_hot and ff_cold with the other capacitor corner, and the two cold and hot crossings with low and with high capacitors. The figures come from `signoff sim signoff/crossings.toml cmfb --corner CORNER` and `signoff sim signoff/crossings.toml cmfbcap --corner CORNER` on the extracted cell at commit 5bee020, and the first three rows from the runs above. benches/cmfbcap.sp measures CH1 and the mean of CS1 and CS2 from AC currents at 1 MHz, so its CH holds CH's extracted excess and the plate fringe that the extraction adds (R20 of the design review).

| Corner | Devices, supply, temperature | Capacitors | Correction up, down (mV) | Ripple (mV) | Output common mode less vcm_ref (mV) | CH (fF) | 5% of CH (fF) |
|---|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 °C | typical | 22.748, 22.800 | 7.90 | −5.42 | 509.9 | 25.5 |
| ss_hot | ss, 3.0 V, 125 °C | high | 22.745, 22.791 | 4.93 | −2.03 | 581.0 | 29.0 |
| ff_cold | ff, 3.6 V, −40 °C | low | 22.754, 22.815 | 11.28 | −8.10 | 444.6 | 22.2 |
| ss_cold | ss, 3.0 V, −40 °C | typical | 22.749, 22.799 | 5.81 | −4.54 | 509.9 | 25.5 |
| ff_hot | ff, 3.0 V, 125 °C | typical | 22.748, 22.796 | 5.93 | −4.72 | 509.9 | 25.5 |
| ss_hot_low | ss, 3.0 V, 125 °C | low | 22.749, 22.807 | 5.66 | −3.10 | 444.6 | 22.2 |
| ff_cold_high | ff, 3.6 V, −40 °C | high | 22.749, 22.796 | 10.16 | −6.54 | 581.0 | 29.0 |
| ss_cold_low | ss, 3.0 V, −40 °C | low | 22.753, 22.808 | 6.21 | −5.09 | 444.6 | 22.2 |
| ss_cold_high | ss, 3.0 V, −40 °C | high | 22.747, 22.791 | 5.46 | −4.09 | 581.0 | 29.0 |
| ff_hot_low | ff, 3.0 V, 125 °C | low | 22.751, 22.805 | 6.36 | −5.42 | 444.6 | 22.2 |
| ff_hot_high | ff, 3.0 V, 125 °C | high | 22.745, 22.789 | 5.56 | −4.13 | 581.0 | 29.0 |

The crossings leave the correction alone. CS and CH are drawn from one unit, so the capacitor corners scale both, and the corrections stay within 0.4% of the exact share everywhere. The MIM capacitance moves by −12.8% and +13.9% between the low and high corners, and the 5% budget of the vcmfb wiring moves with it. The tool takes 24.0 fF from its own unit model. The kit's model of CH alone (the schematic, 412.5 fF at low capacitors in the run on commit a44b385) gives 20.6 fF there, and the extracted CH, which adds the plate fringe that the kit's model may already count (R20), 22.2 fF. With the cell's 6.75 fF, the ota's 8.6 fF and the tool's 5 fF of route, the block would carry 20.35 fF, 0.25 fF under the smaller of the two. Note that ff_cold of the limits file already pairs fast devices with low capacitors, so the block's vcmfb check meets the smallest budget at a corner that CI runs. The ripple and the offset are largest with fast devices at −40 °C, where the channel charge is largest. The extracted CH/CS by this bench is 1.158 to 1.168, under the sized 1.200, because its CS also takes the switches' junctions and the plates' coupling to the nets of the φ2 path. The correction, which is what the cm_step row rests on, stays at the exact share of 1.200.

### On-resistance of the gates

benches/cmfbron.sp closes every switch of the cell and sweeps the level that the gates from CS1 to voutp (cmfb_out) and to vcm_ref (cmfb_ref) pass, with 1 mV on each side of the bottom plate of CS1, as in the switch tables. The post, `menkar ron`, takes the highest on-resistance of each gate over the levels it passes (1.15 to 2.15 V and 1.60 to 1.70 V) and divides it by the highest that the tool's switch table of the corner gives for the same fingers over the same levels. The figures come from `signoff sim signoff/crossings.toml cmfbron --schematic --corner CORNER` on commit a44b385. The bench runs only at corners that have a switch table, so not at the capacitor crossings. On the extracted cell at commit 5bee020, `signoff sim signoff/crossings.toml cmfbron --corner ss_cold` gives ron_out_ratio 1.0000 and ron_ref_ratio 0.9973, the same as the schematic.

| Corner | cmfb_out, simulated | cmfb_out, table | ron_out_ratio | cmfb_ref, simulated | cmfb_ref, table | ron_ref_ratio |
|---|---|---|---|---|---|---|
| ss_cold | 4207.4 Ω at 1.75 V | 4207.5 Ω at 1.75 V | 1.0000 | 4029.9 Ω at 1.70 V | 4041.1 Ω at 1.70 V | 0.9972 |
| ss_hot | 3552.1 Ω at 1.90 V | 3552.2 Ω at 1.90 V | 1.0000 | 2620.4 Ω at 1.70 V | 2626.3 Ω at 1.70 V | 0.9978 |
| tt | 2317.7 Ω at 2.15 V | 2317.8 Ω at 2.15 V | 1.0000 | 1038.2 Ω at 1.70 V | 1039.6 Ω at 1.70 V | 0.9987 |
| ff_hot | 2409.8 Ω at 2.05 V | 2409.9 Ω at 2.05 V | 1.0000 | 1510.0 Ω at 1.70 V | 1512.3 Ω at 1.70 V | 0.9985 |
| ff_cold | 855.7 Ω at 2.15 V | 855.5 Ω at 2.15 V | 1.0002 | 503.4 Ω at 1.70 V | 503.8 Ω at 1.70 V | 0.9993 |

At ss and −40 °C, the sizing corner of R8 in the design review, the gate to the output lands on the table, well within 15%. The agreement is this close because the cell's gates are drawn from the same 1 um fingers at the same length as the table's device and measured the same way. The bench therefore shows that the emitted gates are what the sizing priced, not that the kit's models are right. The gate to vcm_ref reads 0.3% low, because it spans the millivolt below the level rather than the one above, and near 1.70 V the on-resistance climbs by about 15 Ω per mV.

## Weak points

- The common-mode step sits close to its row by design. Seven shares leave 0.94 mV of the 1 mV band at 1.31, so an error of 60 uV in the final level (a lower loop gain, a slower charge of CS) adds a whole cycle. The cmstep bench on the drawn block will decide (menkar:bench:cmstep).
- The stand-in of benches/cmnetwork.sp is a single pole, and the exact recursion takes the loop as one time constant. The sink pole of ota is about seven times the common-mode f_u, so this was not examined further.
- The ripple and injection figures count no dummy and take the channel charge from Cgg. They were compared with a transient of one gate (tests/injection.test), where the even split came out low by up to 1.92 times. On the drawn cmfb with its dummies the offset has the other sign (The cmfb benches). In one run of a copy of the schematic without the dummies, the offset was +7.4 mV at tt and +11.2 mV at ff_cold, and the ripple 29.6 mV at ff_cold, past the tool's bound of 21.0 mV, so that bound does not hold for a dummy that does nothing. The injection figure is of cmfb_bias, which passes vbias_cm at 0.83 to 1.05 V over the corners (the tool's operating point of build/size/samplehold.sizes at the common mode, read with menkar::predict::operating_point), where the transient gave 1.16 times the split at tt and 1.25 at ss_cold. Were it 1.25 at ff_cold too, the injection there would be about 7.7 mV and cm_error still inside its ±10 mV row with no dummy working. The 1.92 is at 1.65 V, the level of the switches on the outputs and vcm_ref, which enter the ripple bound only. The bench's clocks are exact mirrors; a skew between clk and its complement, which the clock generator will have, leaves part of the charge that the dummy does not remove.
- The vbias_cm node is taken as a stiff source when CS charges in phase 2. The replica's diode drives it with about 1/gm.
- The drawn cmfb carries 6.75 fF on vcmfb, and the sizing's model of the CMFB's share (junctions and a 5 fF route) leaves out the devices' own contact columns and bars and the fringe of the rail and the line, so it holds 2.6 fF where the cell carries 6.75 fF. With a 5 fF route the block sits 0.25 fF under the budget at low capacitors, so the route between the cells must stay under about 5 fF.
- The four flanks of the vcmfb line are on the outputs, so the exit has no grounded shape beside it for one unit's width on each side.
- The CS centroids sit 2.62 um from the array's centre, 0.3 of a column, because an odd count cannot be split evenly between the halves. CH/CS thus sees a horizontal gradient across 2.62 um.
- The output common mode of the extracted cell sits up to 8.1 mV under vcm_ref at ff_cold, most of the ±10 mV of cm_error before the replica's mismatch and the block's own switches add theirs. The stand-in also leaves out the ota's 8.6 fF of vcmfb wiring.
- The stand-in's figures are typed into benches/cmfb.sp and signoff/crossings.toml from one sizing. `menkar correction` refuses a Cg that no longer matches, but a new sizing that keeps Cg and moves the levels or the gm passes unnoticed.
- The bench's clocks have 0.2 ns edges and exact mirrors for the complements. The clock generator's edges and skew will move the ripple and the common-mode offset, which depend on how the channel charge splits.

## Clock generator

clockgen derives the phases of every switch from clk on the 5 V devices. clk high is phase 1 (track) and clk low is phase 2 (hold). A cross-coupled NOR pair turns each phase on only after the other has turned off, through a delay in each feedback path. Each delay is a least inverter that charges a gate capacitor (an nfet at L = 2 um with its source and drain on vss), followed by an inverter that restores the edge. A capacitor charged by short-channel devices spreads less over the corners than a long-channel inverter. In a trial with delay inverters at L = 4 um the gap into hold went from 0.26 ns at ff_cold to 1.12 ns at ss_hot, against 0.40 to 0.81 ns for the least gap here, so the widest gap stays well inside its limit.

Each clock has an active-low drive node. The nfet gate line is driven from it through a pass gate (an nfet on vdd and a pfet on vss) and an inverter, and the pfet gate line through two inverters, so both lines are two stages from the drive node and switch together. The pass gate is three quarters of the width of the pre-driver that it stands beside, which puts the two lines of a clock within 25 ps of each other at the edges that turn the switches off. The drive node of the early phase is a NAND of clk and phase 1, so phi1e turns on with phi1 and turns off at the falling edge of clk, ahead of the NOR and the delay that hold phi1 on. This order holds for fast clk edges. On a slow falling clk the NAND switches later than the clk inverter of the phase-1 path, so the lead shrinks as the edge slows, and on a slow enough edge phase 1 starts to turn off before phi1e, which fails clock_early. No bench of the project drives clk with slow edges yet (menkar:bench:clk_edge).

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| clk | input | 10 MHz, high is phase 1. The figures below are taken with edges of 0.2 ns, rail to rail (benches/clockgen.sp) |
| phi1, phi1b | output | Phase 1 for the nfet and the pfet gates of cmfb_out, cmfb_top, sample_in and short |
| phi1e, phi1eb | output | Early phase 1 for sample_cm |
| phi2, phi2b | output | Phase 2 for cmfb_ref, cmfb_bias and feedback |

![The drawn clockgen](layout/clockgen.png)

The plot is made by `make plots` (docs/layout/plot.py on build/gds/clockgen.gds).

### Sizing

`make clockgen` runs `menkar clockgen specs/samplehold.spec build/size/samplehold.sizes`, which writes build/size/clockgen.sizes. The tool sums the gate load of each line from the switches of the sizes file, two of each and one short. A switch's nfet and its half-size dummy pfet sit on the phase, and its pfet and dummy nfet on the complement. Each line also carries 0.1 pF of route, which stands for about 500 um of shielded metal2 in the block. Every stage but the least inverter of each delay is sized from the gm/ID tables for a 10% to 90% edge of 0.4 ns into its load at the worst corner of the table set, which is ss_hot. The load of a stage inside the cell includes 30 fF of wiring. The inner nets of the extracted cell carry 8 to 50 fF, 23 fF on average.

| Line | Gate fingers (nfet, pfet) | Load at ss_hot (fF) | Driver nfet | Driver pfet |
|---|---|---|---|---|
| phi1 | 94, 47 | 331 | 3 x 3.14 um | 6 x 3.67 um |
| phi1b | 47, 94 | 326 | 3 x 3.09 um | 6 x 3.61 um |
| phi1e | 52, 26 | 228 | 2 x 3.24 um | 4 x 3.78 um |
| phi1eb | 26, 52 | 225 | 2 x 3.20 um | 4 x 3.74 um |
| phi2 | 68, 34 | 267 | 2 x 3.80 um | 5 x 3.55 um |
| phi2b | 34, 68 | 264 | 2 x 3.75 um | 5 x 3.50 um |

The width of the gate capacitor is then searched on ngspice runs of the tool's own schematic at all five corners of the table set, one process per corner, with the 30 fF of wiring on each inner net. The runs use benches/clockgen.sp itself, with its load set from the sizes. The gaps and the lead grow with the capacitor, so the tool takes the narrowest width that holds the least gap and the lead at their rows plus a margin of 0.1 ns, and refuses with the rule and the best figure reached when the widest gap then exceeds the 1.5 ns of `cmfb gap` or the current exceeds 0.15 mA. The search found 4 um in five trials, about two minutes on two cores. The drawn cell takes 7,444 um².

### Rows

| Row | Figure | Limit |
|---|---|---|
| clock_gap | clockgen.clock_gap_ns, the lesser gap of both edges of clk | at least 0.3 ns |
| clock_early | clockgen.phi1e_lead_ns, with clk edges of 0.2 ns | at least 0.3 ns |

The bench takes a phase as off once its nfet gate line is below 10% of vdd and its pfet gate line above 90%, and the next phase as on once either of its lines has moved 10% from its off level, so each switch is fully off within the gap. Both rows take 0.3 ns. The 500 um of route that 0.1 pF stands for is about 200 ohm in metal2 0.3 um wide, which delays and slows the gate of the farthest switch by up to about 0.15 ns, and the rest covers the channel of a 0.5 um switch emptying, which takes tens of picoseconds.

### Figures

| Corner | Least gap (ns) | Into hold (ns) | Into track (ns) | phi1e lead (ns) | Skew, off edges (ns) | Skew, on edges (ns) | Current (mA) |
|---|---|---|---|---|---|---|---|
| tt, schematic | 0.558 | 0.641 | 0.558 | 0.819 | 0.009 | 0.049 | 0.082 |
| ss_hot, schematic | 0.814 | 0.869 | 0.814 | 1.260 | 0.004 | 0.037 | 0.074 |
| ff_cold, schematic | 0.402 | 0.510 | 0.402 | 0.522 | 0.025 | 0.082 | 0.094 |
| ss_cold, schematic | 0.664 | 0.726 | 0.664 | 0.980 | 0.008 | 0.034 | 0.070 |
| ff_hot, schematic | 0.605 | 0.807 | 0.605 | 0.815 | 0.009 | 0.059 | 0.079 |
| tt, extracted | 0.590 | 0.630 | 0.590 | 0.730 | 0.016 | 0.067 | 0.086 |
| ss_hot, extracted | 0.865 | 0.865 | 0.881 | 1.140 | 0.019 | 0.061 | 0.077 |
| ff_cold, extracted | 0.428 | 0.521 | 0.428 | 0.436 | 0.013 | 0.096 | 0.097 |
| ss, -40 °C, 3.0 V, extracted | 0.701 | 0.709 | 0.701 | 0.894 | 0.017 | 0.056 | 0.073 |
| ff, 125 °C, 3.0 V, extracted | 0.653 | 0.826 | 0.653 | 0.684 | 0.010 | 0.077 | 0.082 |

The schematic rows are the tool's own runs (`make clockgen` on commit fa1fb32, build/size/clockgen.size.txt). The extracted rows are from `signoff sim signoff/samplehold.toml clockgen --corner tt,ss_hot,ff_cold` on the same commit. The crossings are not corners of the limits file, and `signoff sim` sets them on an existing corner with `--at`, so no configuration of their own is needed. Their rows come from `signoff sim signoff/samplehold.toml clockgen --corner ss_hot --at temp=-40` and `--corner ff_cold --at vdd=3.0 --at temp=125`, which keep the high and low resistor and capacitor sections of their base corners. The widest gap is 0.88 ns at ss_hot, well inside the 1.5 ns per side that the hold phase of the sizing assumes.

### Weak points

- The pass gate and the pre-driver do not match at both edges at once. The share of three quarters keeps the off edges within 19 ps on the extracted cell, and leaves the two lines 56 to 96 ps apart at the edges that turn the switches on. The share is a constant of the tool, taken from schematic runs at ff_cold, and not sized per corner.
- The two edges of clk give different gaps at ff_cold, 0.43 ns into track against 0.52 ns into hold on the extracted cell and 0.40 against 0.51 ns on the schematic. Phase 1 drives the early phase as well, so the halves of the NOR pair are not loaded alike, but the cause was not isolated.
- The wiring is not even over the nets. late1 carries about 50 fF against the 30 fF that the tool allows, and the extracted lead at ff_cold is 0.44 ns against 0.52 ns on the tool's schematic, which the margin of 0.1 ns covers.
- The cell draws 0.097 mA at ff_cold, about the 0.1 mA that `ota other_current` leaves for the rest of the block, though under the tool's own budget of 0.15 mA. About 0.06 mA of it charges the switch gates and the route allowance, and about 0.016 mA the wiring inside the cell.
- The bench holds every switch channel at 1.65 V, and the route allowance is an estimate until the block is drawn.
