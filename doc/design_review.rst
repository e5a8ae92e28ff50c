Design review
=============

The plan of samplehold was read three times side by side, for faults in
normal operation, at limits and mode changes, and against the budgets (R1 to
R8). Those readings ran no simulation, and two check simulations followed
(R6 and R8). A second reading of the plan found three cases in which a broken
block would pass every row. None of them could be simulated, because
samplehold, its benches and clockgen are not built. The drawn ota was then
simulated on its extracted netlist at the three corners and both crossings
(R9 to R11), and a reading of the changed plan simulated the schematic and
extracted ota at the five corners (R12 to R15). One more fault, in the bias
start-up of ota, was found while building the cell. The tool's first sizing
was then drawn and run through ``signoff run`` as it stood (R16 to R19).
A seeded mutation draw on the tool (seed 20261225, 24 of 838 sites, run on
main at 4e059d7) left six changes to what the tool does that no case saw
(M1 to M6), and the case written for M1 found one more fault (Lag below
1e3). Sizing, drawing and measuring the cmfb and clockgen cells on their
extracted netlists found five more (Narrow fingers to Share of vcmfb).

Severity is high where the failing case lets a broken block pass sign-off or
makes a binding row fail, medium where a figure is wrong but another row or
run catches it, and low otherwise. Where the part that answers a finding is
not built yet, the row names that part and its key in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With vcmfb on the PMOS source gates the common-mode loop stays
       negative. The outputs settle about 1 V high and still follow a 50 mV
       step, so cm_step can pass, and a cmstep measure that never triggers
       voids the run.
     - High
     - cmstep always prints a number (the run length when nothing settles),
       and a test runs the polarity check on the patched netlist and shows
       the refusal. The device that the fault drives is set by R11.
     - vcmfb_swapped fault, cmstep bench and polarity refusal test. Not built
       yet (menkar:review:R1).
   * - R2
     - Polarity was checked ahead of emit, so the sweep could not see the
       netlist that is released, and a fault below the check could never be
       shown to be refused. A wrong sign would still fail cm_error.
     - Medium
     - emit writes to build/emit/, polarity sweeps that netlist, and only a
       passing netlist reaches cells/ and layout/.
     - ``make`` emits the tool's sizes to build/emit/, runs ``menkar
       polarity`` on that netlist at the five corners of the table set, and
       copies it to cells/ and layout/ only when it passes (Makefile targets
       emit, polarity and release). The rebuilt check of ``signoff run``
       holds cells/ and layout/ equal to build/emit/. The fault builds run
       ``make gds`` alone and draw the patched scripts. tests/polarity.test
       shows the refusals, the swapped netlist among them.
   * - R3
     - With metal3 bottom plates on vcmfb, two CH arrays carry about 14 fF to
       the substrate before routing, against a 15 fF budget. Bottom plates on
       the OTA inputs lower β from 0.85 to 0.83.
     - High
     - Top plates face vcmfb and the OTA inputs. The CMFB sits beside the
       sink gates, with a vcmfb route under about 50 um between shields
       spaced wider than the minimum.
     - The cmfb layout draws every top plate on vcmfb or a CS top plate and
       every bottom plate on a driven net (docs/cmfb.md), with vcmfb's
       extracted load printed by the cmfb_wiring bench. The samplehold
       layout, the block's vcmfb load and the shield check are not built yet
       (menkar:review:R3, menkar:check:vcmfb_load,
       menkar:check:vcmfb_shield).
   * - R4
     - At CH/CS = 1.5 eight shares are needed, and a step just after φ2 ends
       completes them after 8.05 cycles, so cm_step fails. The averaged model
       (5.9 cycles) hides this.
     - High
     - The exact recursion with its one-cycle delay decides, so seven shares
       must suffice and CH/CS is at most 1.33. cmstep steps just after φ2
       ends.
     - The exact recursion of ``menkar size`` and ``menkar predict``
       (menkar/cmfb.tcl) follows every share after a worst-timed step, with
       the incomplete shares, the charge of CS in phase 2, the loop's lag
       and its static error. tests/cmfb.test holds the hand figures (7
       shares and 0.99 mV at 1.33, 8 shares and 8.03 cycles at 1.5) and the
       averaged model below the exact one at every ratio, and
       benches/cmnetwork.sp agrees within half a cycle (7.113 against 7.141
       cycles, network-against-exact). The sizing prints the 3 to 5 times
       rule as broken by cm_step and keeps CH/CS = 1.31, because at 1.33
       the loop's static error takes the 13 uV that seven shares leave
       (docs/cmfb.md). The worst-timed cmstep bench on the block is not
       built yet (menkar:bench:cmstep).
   * - R5
     - A single pole at 1.7 times the crossover already leaves 59.5°, before
       the other poles and the Cgd zero, so phase_margin fails.
     - High
     - The margin is predicted at the real crossover from every pole and zero
       that the tool can compute, wiring included, at each corner. This puts
       the folding pole near 3 times the crossover.
     - ``menkar predict`` gives the margin at the hold-phase feedback factor
       from the solved three-node half circuit (folding pole, NMOS cascode
       pole, Cgd zero and switch pole) at every corner, and ``menkar size``
       holds it to the row with 5° of prediction tolerance. Covered by
       margin-hand in tests/predict.test (one pole near 3 times the unity
       gain, 73.21° by hand). The loop bench (benches/loop.sp) measures
       the margin of the extracted ota at the hold-phase feedback factor,
       70.17° to 74.36° at the three corners in ``signoff run`` and 70.01°
       and 74.42° at the crossings with ``signoff sim``, so phase_margin is
       met, and the prediction is 0.6° to 1.2° above it (docs/ota.md,
       docs/prediction.md).
   * - R6
     - Cutting the PMOS cascode pair cost 3.0 to 7.1 dB in a check
       simulation, so a design with honest margin keeps 60 dB and the fault
       goes uncaught.
     - High
     - Lengths are the shortest that meet the gain row with 3 dB to spare.
       The tool prints the cut gain at every corner, and where it still meets
       60 dB the fault is judged by the prediction check (extracted gain
       within 3 dB of the prediction). The OTA is never resized to make the
       fault catch.
     - cascode_short fault in ``signoff run``, caught by spec:gain at ss_hot
       (cut gains in docs/ota.md). ``menkar predict`` prints the cut gain
       at every corner (gain_cut_db), within 0.25 dB of the fault's
       extracted runs at the three corners, and ``menkar size`` takes the
       shortest lengths that hold the gain row with 3 dB to spare
       (docs/prediction.md, hand-ota-tt in tests/predict.test). The own
       row gain_prediction holds the extracted gain within 3 dB of the
       prediction at each corner (bench prediction, ``menkar gainerror``,
       tests/prediction.test). On the released ota it reads −0.05 to
       −0.004 dB, and the cut gains are 61.21, 57.79 and 63.50 dB against
       61.21, 57.78 and 63.49 dB predicted (docs/ota.md).
   * - R7
     - About 51 bench runs at 2 minutes each take 51 minutes on 2 cores before
       the build, and a hold bench that starts with vcmfb near 0 V reads its
       figures during start-up.
     - Medium
     - Benches have time budgets on one core (hold under 20 s, AC and DC
       benches under 15 s), start from the predicted operating point and read
       figures after a counted number of cycles. CI prints each part's time.
     - Part times printed by ``make`` and .ci/run. Half built, because hold,
       cmstep and the predicted initial conditions do not exist yet
       (menkar:review:R7).
   * - R8
     - Mid-supply transmission gates are weakest at ss, −40 °C and 3.0 V,
       which the table set did not hold. A check simulation of two 10/0.5
       devices gave 2.2 kΩ there against 1.9 kΩ at ss and 125 °C (the
       plan's figures; see the fix column for what the switch tables
       give).
     - Medium
     - The table set adds the crossings, and each switch is sized for its
       highest on-resistance over the levels it passes at the worst table
       corner.
     - The gm/ID tables hold both crossings, ss_cold and ff_hot
       (tests/tables.test, corners-spec, built-loads-ss_cold,
       built-loads-ff_hot and the second simulations at both, in
       docs/tables.md). ``menkar switches`` writes the on-resistance of a
       transmission gate against the level it passes at every corner, one
       ngspice process each, and a gate of ten 1 um fingers simulated on its
       own agrees within 0.001% (tests/switches.test). There two 10/0.5
       devices give 1.66 kΩ at 1.65 V and 2.18 kΩ at 1.7 V at ss_cold, so
       the 2.2 kΩ of the finding is at 1.7 V (docs/tables.md).
       ``menkar size`` sizes every switch for its highest on-resistance over
       its levels at the worst corner, ss_cold for the mid-supply gates and
       ss_hot for the two on vbias_cm (docs/cmfb.md; tests/cmfb.test,
       pick-order, pick-tie, hand-switch-corner). The cmfbron bench
       measures the gates of the drawn cmfb against the tables at ss_cold
       (docs/cmfb.md, ``signoff sim signoff/crossings.toml cmfbron
       --corner ss_cold``). The openloop bench already runs at both
       crossings (docs/ota.md).
   * - R9
     - The gain row was judged at zero output only. At ss_hot and at the ff,
       125 °C, 3.0 V crossing the extracted ota gave 64.5 dB at zero but
       48.0 dB at ±1 V differential, the block's full scale, because xp1 sat
       0.27 V above its saturation edge. In a hold step it held 1 V as
       0.9979 V, twice the settling band.
     - High
     - Every PMOS width of the ota times 1.6, which lowers the saturation
       voltages of xp1 and xp3 at the same currents, and the PMOS cascodes
       shortened to 1.25 um, the shortest that keeps the row. The sizing step
       applies the row as a rule (docs/prediction.md).
     - Own row fullscale_gain on benches/swing.sp in
       ``signoff run signoff/samplehold.toml``, met with 60.9 dB at ss_hot,
       and 67.6 and 61.1 dB at the crossings with ``signoff sim``
       (docs/ota.md).
   * - R10
     - The sink gates load vcmfb with about 0.50 pF at tt, more than one CH,
       so only 2CH/(2CH + Cg), about 0.6, of a common-mode change reaches
       vcmfb, and a loop predicted without Cg is about 1.7 times too fast.
       The transient benches would still show the slower loop.
     - Medium
     - The tool takes Cg from the ota's sizes into the common-mode loop and
       ripple predictions. The vcmfb load check still counts wiring only,
       against 5% of CH.
     - ``menkar predict`` takes Cg of both sinks from the ota's sizes at
       every corner, with their gate-drain part raised by the gain to the
       sink nodes, into the sense share 2CH/(2CH + Cg + wiring), the
       common-mode loop and the ripple bound (docs/cmfb.md). For the
       hand-drawn ota at tt it gives 0.217 pF against 215.40 fF from
       vcmfb_ac on its schematic (tests/cmfb.test, hand-cg), and the loop's
       unity-gain frequency and margin agree with a hand calculation
       (hand-cm-loop). The channel charge behind the ripple bound and the
       injection was compared with a transient of one gate
       (tests/injection.test): the simulated charge is 34% to 51% of the
       bound, and the even split used for the injection is low by 1.16 to
       1.92 times. The transient benches on the block are not built
       (menkar:bench:cmstep, menkar:bench:hold).
   * - R11
     - The fault moved vcmfb to an NMOS that sets the PMOS sources through a
       mirror, which the drawn ota does not have. On the PMOS source pair the
       slope stays negative, so a sign-only polarity check passes a netlist
       whose outputs sit at 2.45 to 2.90 V. cm_error would still fail it.
     - Medium
     - vcmfb_swapped moves vcmfb to the PMOS source pair (the sinks take
       vbias_cm). The polarity check also finds the vcmfb level that centres
       the outputs and refuses one out of the CMFB's reach.
     - ``menkar polarity`` refuses a level further from vbias_cm than the
       cm_error row allows, and refuses tests/faults/vcmfb_swapped.patch at
       1056 mV (tt) and 881 mV (ss_hot) in tests/polarity.test. Which rows
       the fault entry must fail follows R12. The entry itself waits for the
       samplehold cell and the cmstep bench (menkar:fault:vcmfb_swapped,
       samplehold:faults:vcmfb_swapped).
   * - R12
     - With the cmstep band around the new vcm_ref, the good ota never
       settles at tt or ff_cold because of its replica offset of 1.6 to
       3.2 mV. With the band around the final value, the swapped ota follows
       a 50 mV step by 49.35 to 50.07 mV and cm_step misses the fault.
     - High
     - The 1 mV band is centred on the level before the step plus 50 mV.
       cmstep also prints its final level, held by the own row cm_level
       (cmstep.level_mv within ±10 mV). vcmfb_swapped must fail cm_level and
       cm_error, and cm_step only where the faulted run shows it.
     - The band around the level before the step plus the step is built in
       the second simulation of the recursion, benches/cmnetwork.sp, and its
       counter (tests/cmnetwork.test, in both step directions), and the
       exact recursion of the tool counts to the same band, including the
       loop's static error, which moves CH/CS from 1.33 to 1.31
       (docs/cmfb.md). The cmstep bench on the block and the row cm_level
       are not built yet (samplehold:spec:cm_level, menkar:bench:cmstep).
   * - R13
     - The extracted ota carried 54.1 fF on vcmfb (33.3 fF to vss, 8.7 and
       11.8 fF to sinkn and sinkp), while the whole block may carry under
       18 fF at CH = 0.36 pF. CH cannot grow because of cm_step.
     - High
     - The sinks are halved to 36 um each, drawn as nine 4 um fingers with
       the poly contacted on top only, and their gates are joined by one
       metal2 strap above the row instead of a channel track. Wider fingers
       gave less (12.7 fF) but put the replica 8 to 21 mV off, because the
       replica sink is one 4 um finger.
     - Own bench wiring (``menkar wiring``, which sums the extracted
       capacitors on vcmfb) and own row vcmfb_load (at most 10 fF for the ota
       alone) in ``signoff run signoff/samplehold.toml``. The hand ota read
       21.8 fF. The released ota, with its sinks split (R16), reads 8.81 fF
       and meets the row. The limit of 5% of CH for the whole block waits
       for the samplehold layout (menkar:check:vcmfb_load).
   * - R14
     - 70 cycles of the bare ota took 53 s on one core at a 0.1 ns step, and
       the block has about three times the devices, so cmstep is likely to
       take 130 to 160 s against its 90 s budget.
     - Low
     - The cmstep budget comes from a timed run of the block, and its maximum
       step is the largest at which halving it moves no figure by more than
       0.1 cycle.
     - Timed run and halving test of cmstep. Not built yet
       (menkar:bench:cmstep, menkar:review:R7).
   * - R15
     - held_error and cm_start stood in the pending list with no figure,
       limit or bench defined for them.
     - Low
     - Both are own rows in signoff/samplehold.toml, with the figures of
       cases 1 and 2.
     - Rows written, benches not built yet (samplehold:spec:held_error,
       samplehold:spec:cm_start).
   * - R16
     - The sized sinks alone would fill the vcmfb budget. Each gate finger
       on vcmfb carries about 1 fF of wiring in the drawn cell (its own
       contact columns, the poly and contact heads over the substrate, the
       library's metal), so 29 fingers of 4 um on each sink gave 67.1 fF.
     - High
     - vcmfb drives n fingers of each sink (xn5, xn6) and the rest (xn7,
       xn8) sit on vbias_cm. ``menkar size`` puts on vcmfb the most fingers
       that the ota's share of the wiring allows (the lesser of the own row
       and 5% of CH less the CMFB's switches and route), lowers the sink's
       gm/ID so that each finger carries more gm, and prints the trade over
       n with the row that bounds it.
     - tests/trade.test (the wiring model at its limits, the split, and the
       common-mode loop of the released ota at tt against an ngspice run,
       22.3 MHz against 20.4 MHz predicted). The released ota has 4 of 17
       fingers on vcmfb and reads 8.81 fF against 8.6 fF predicted
       (docs/ota.md).
   * - R17
     - The replica was drawn from fingers that the tables do not hold (1.52
       to 17.1 um), and its offset came out −2.2 to −4.9 mV extracted against
       −0.0 to −0.2 mV predicted. With vcmfb on part of each sink the error
       is multiplied by 1/f.
     - High
     - The replica is drawn from whole 4 um and 16 um fingers. Its counts
       are searched so that its branch matches the half circuit's per sink
       finger also with the NMOS mirrors 5% off, at the half circuit's
       densities, and the cascode and input counts are then trimmed on the
       predicted offset. The tables step Vds by 50 mV up to 0.5 V, where a
       100 mV step had left 0.25% of ID/W at the sources' Vds.
     - The predicted offset of the released ota lands within 0.21 mV of
       replica_mv of openloop on the extracted netlist at tt, ss_hot and
       ff_cold, and within 0.3 mV at the crossings (docs/ota.md).
       tests/trade.test holds the count search on round numbers.
   * - R18
     - The drawing of the sized ota failed LVS in the bias start-up (17 of
       18 nfets, kick and vbpc unmatched), and bias_start missed. The
       library saved each new device cell under a path to measure it, Magic
       renamed it, and the last new cell (xsk) was never placed.
     - High
     - Each device cell keeps its own name when saved, and placing a cell
       that Magic no longer holds stops the build.
     - draw-last-cell and draw-cell-gone in tests/layout.test. LVS of the
       released ota matches 33 devices and 9 ports, and bias_start reads 1.000
       at the three corners and both crossings (docs/ota.md).
   * - R19
     - The first sizing drew 34,650 um² for the ota alone, against 40,000 um²
       for the whole block in the stretch area row.
     - Medium
     - ``menkar area`` predicts the drawn box from the sizes without Magic,
       and ``menkar size`` lowers the gm/ID of the NMOS cascodes, the sinks
       and the PMOS cascodes one step at a time while every binding row
       holds and the area falls.
     - tests/area.test (the model against three drawn cells to 5 nm). The
       released ota draws 24,728 um², as predicted (``make area``). The
       lengths are not part of the search.
   * - Case 1
     - The hold bench judged settling against the output's own final value.
       A block that loses part of the sampled charge, or holds +1 V as −1 V
       because its inputs are crossed in netlist and layout, settles just as
       cleanly and passes every row.
     - High
     - Own binding row held_error. The hold bench prints held minus sampled
       differential voltage for +1 V and −1 V, within ±5 mV at every corner
       on the extracted block.
     - Row written, hold bench not built yet (samplehold:spec:held_error,
       menkar:bench:hold).
   * - Case 2
     - Both common-mode benches start from the right answer, and a floating
       vcmfb keeps its charge for the few microseconds simulated. A dead CMFB
       then reads near zero on cm_error and settles at once on a cmstep
       measured against its own final value.
     - High
     - cmstep and cm_level follow R12, so a dead loop never settles and
       cmstep prints its run length. Own binding row cm_start (a bench that
       starts with vcmfb at vss must bring the output common mode within
       10 mV of vcm_ref in 40 cycles).
     - Row cm_start written, cmstep and cmstart benches not built yet
       (samplehold:spec:cm_start, samplehold:spec:cm_level,
       menkar:bench:cmstep).
   * - Case 3
     - The phases were defined by what they do but not by a level of clk, so
       clockgen and the benches could take opposite levels. A hold bench
       reading during the reset half sees the shorted outputs decay to zero
       in about 18 ns and passes the settling row.
     - High
     - docs/samplehold.md states that clk high is φ1 (track) and clk low is
       φ2 (hold), and when the held output is valid. clockgen, the benches,
       the model and the datasheet follow it.
     - clockgen is built to it, and its bench measures each gap from the
       edge of clk that starts it (rows clock_gap and clock_early in
       ``signoff run``). The hold bench, the model and the datasheet are
       not built yet (menkar:bench:hold, menkar:view:veriloga,
       menkar:doc:datasheet).
   * - Start-up
     - The bias network of ota had a state with no current and stayed in it
       on a slow supply ramp (0.19 mA of 0.73 mA at tt).
     - High
     - A start-up circuit (xsp, xsn and xsk, described in docs/ota.md).
     - biasramp bench, own row bias_start and the startup_cut fault, in
       ``signoff run signoff/samplehold.toml``.
   * - Split check
     - Found by reading menkar/predict.tcl before the stop of issue 14. The
       check of a sizes file added xn7 and xn8 to the namespace's device
       list when the sinks were split, and kept them, so a whole-sink ota
       checked after a split one in the same interpreter was refused for
       want of xn7. ``menkar predict`` checks one sizes file per process, so
       no emitted file was affected.
     - Low
     - The check works on local copies of the device and pair lists.
     - tests/predict.test: sizes-split-then-whole,
       sizes-whole-then-split-unequal and sizes-split-half, failing before
       the fix and passing after it.
   * - M1
     - The upward turn of the crossing scan's phase step made downward: the
       scan never ends once the lag passes 360° before the gain falls to
       one. Only an unstable network reaches it.
     - Low
     - The step is turned by one proc that takes at most one turn and
       refuses a step still outside ±180°, so the scan ends in at most 400
       points.
     - tests/predict.test: crossing-past-turn (five poles, 377.26° by hand),
       crossing-never, crossing-below-start, crossing-below-one, crossing-one-at-dc,
       wrap-limits, wrap-two-turns and wrap-garbled.
   * - Lag below 1e3
     - Found by crossing-past-turn: the scan took the lag from the angle at
       1e3 rad/s, not at DC, so it left out 0.29° for the five poles and
       0.1° to 0.3° of the sized ota's margins, which were predicted high.
     - Low
     - The scan starts from the angle at DC. The sizes of
       specs/samplehold.spec came out the same in ``make``, and the
       predicted margin at ff_cold fell from 70.5° to 70.3°.
     - tests/predict.test: crossing-past-turn, which failed by 0.29° before
       the fix.
   * - M2
     - The 1 of the xpb3 bias test doubled: the bias never counts as
       settled, and the sizing of specs/samplehold.spec stops only where
       sizes repeat (41 passes instead of 28).
     - Low
     - None in the product; cases added.
     - tests/size.test: refine-settled, refine-bias-limits,
       refine-network-limits and refine-seen.
   * - M3
     - The Vds of the replica's xnrc taken as vbias_cm plus rsink:
       replica_mv moves by 0.1 to 0.2 mV, inside the 3 mV that
       hand-ota-tt allows.
     - Low
     - None in the product; case added.
     - tests/predict.test: replica-stack-tt (xnr and xnrc carry one current
       within 0.1% by table lookups at the solved nodes).
   * - M4
     - The error for a missing key of a sizes file removed: a file without
       cell, ports or rows is read without a word.
     - Low
     - None in the product; cases added.
     - tests/sizes.test: missing-cell, missing-ports, missing-devices and
       missing-rows.
   * - M5
     - The sign of the NMOS cascode pole penalty flipped: the sizing of
       specs/samplehold.spec lengthens the NMOS cascodes to 4 um, draws
       0.781 mA instead of 0.720, puts the NMOS cascode pole at 0.68 times
       the crossover, and still exits 0.
     - Medium
     - None in the product; the usual pole rules stay printed, not refused.
     - tests/size.test: size-reference-poles (the sizing of
       specs/samplehold.spec holds both usual pole rules).
   * - M6
     - The error for a table of another device or corner removed: a pfet
       table saved under the nfet's name is read as the nfet's.
     - Medium
     - None in the product; cases added.
     - tests/tables.test: header-other-both, header-other-device and
       header-other-corner.
   * - Narrow fingers
     - Found while drawing a first cmfb in the work on issue 14: the layout
       library refused every device under 1.4 um wide ("too narrow for its
       drain and source bars"), while the CMFB sizing gives every switch
       fingers of 1 um, the width of the switch tables.
     - Medium
     - A device too short for the full bars gets bars 0.28 um tall, just
       enough for their vias, so fingers from 0.96 um up are drawn. Magic's
       full DRC gave no error on a 1 um gate of six fingers with its dummy.
     - tests/layout.test: draw-narrow (0.6 um refused), draw-narrow-edge
       (0.95 um refused), draw-narrowest (0.96 um drawn) and
       draw-switch-fingers; the cmfb's DRC and LVS in ``signoff run``.
   * - Whole units
     - CS and CH came out of the sizing as any values (0.400 and 0.496 pF),
       which no array of one unit draws, so the drawn CH/CS would differ
       from the one that the exact recursion judged.
     - Medium
     - The sizing draws CS and CH from one square MIM unit, CS in 4 to 8
       units, and takes the whole ratio nearest under the one that cm_step
       allows, so the ratio only falls. The unit's capacitance is the kit
       model's at nominal. samplehold takes 5 and 6 units of 79.94 fF
       (CH/CS = 1.2), and the released ota did not change.
     - tests/cmfb.test: unit-capacitance-ngspice (within 0.2% of ngspice
       from 2 to 30 um), unit-side-least, unit-side-under, unit-side-most,
       unit-side-floor, whole-units-samplehold, whole-units-at-ceiling,
       whole-units-tie, whole-units-order, whole-units-under-one,
       whole-units-garbled, whole-units-cs-within, whole-ratios;
       tests/size.test: size-cmfb-written and the cm_step cases.
   * - Clock beside CS
     - Found by the cmfb bench on the extracted cell: the output common
       mode sat 29.4, 21.5 and 37.3 mV below vcm_ref at tt, ss_hot and
       ff_cold, against 5.0 to 6.2 mV on the schematic. The channel router
       ran the clock tracks and trunks beside those of the CS plates, which
       coupled to a phase and its complement unequally (cs2t 5.9 fF to phi1
       and 1.4 fF to phi1b, cs1b 7.1 fF to phi2 and 3.5 fF to phi2b). With
       the couplings of the CS nets to the clocks taken out of the
       extracted netlist, ngspice gave 5.7 mV at tt.
     - High
     - A cell with clock nets runs them at the bottom of each channel under
       a vss shield track, each phase beside its complement, with their
       trunks right of the power trunks. The CS nets now couple alike to a
       phase and its complement within 0.12 fF, and the offset on the
       extracted cell is 5.4, 2.0 and 8.1 mV low. The ota, which has no
       clocks, draws as before.
     - tests/mim.test: clocks-channel, clocks-order, clocks-trunks,
       clocks-none, clocks-shield-net and clocks-track-net; own row
       cmfb_offset (±10 mV) and row cmfb_share on the extracted cmfb in
       ``signoff run signoff/samplehold.toml``.
   * - Injection sign
     - Found by the cmfb bench. The tool predicts cm_error of +4.5 to
       +5.6 mV from the injection of cmfb_bias without dummies, while the
       drawn cell with its dummies sits 2.0 to 8.1 mV below vcm_ref. In one
       run of a copy of the schematic without the dummies the offset was
       +7.4 mV at tt and +11.2 mV at ff_cold, and the ripple 29.6 mV at
       ff_cold, past the tool's ripple bound of 21.0 mV.
     - Medium
     - None yet. The tool's injection and ripple figures are to take the
       dummies and every switch on CS into account (menkar:review:injection).
     - cmfb bench at three corners in ``signoff run``; row cmfb_offset.
   * - Share of vcmfb
     - Found by the cmfb_wiring bench: the first drawn cmfb carried
       17.04 fF on vcmfb to nets other than the outputs, against the 7.6 fF
       that the sizing leaves it of 5% of CH, most of it in the eight
       devices on vcmfb and their rail, beside their guard rings, bulk
       strips and gates.
     - High
     - The two half-size dummies of each type on vcmfb are one device of two
       fingers, the devices on vcmfb keep their gate and tap contacts away
       from the rail and stand 0.4 um apart under the line, the ring units
       beside the line are tied to the outputs, and metal2 tied to the
       outputs lies under the rail and under the joined top plate. The cell
       now carries 6.75 fF, and 63.8 fF to the outputs as CH's excess. The
       sizing's model of the CMFB's share still leaves out the drawn
       devices' bars and the rail (menkar:check:vcmfb_load).
     - Own row cmfb_vcmfb_load (at most 7.6 fF) on the cmfb_wiring bench in
       ``signoff run signoff/samplehold.toml``.
   * - Claims of the documents
     - With 10 ns clk edges at ff_cold phase 1 turns off before phi1e, and
       the released ota's mismatch alone fails cm_error_mc.
     - Low
     - docs/cmfb.md and docs/ota.md say so (menkar:bench:clk_edge,
       menkar:stretch:cm_error_mc).
     - No run of the project's own.

The ±5 mV of held_error allows the static error of a 60 dB OTA at β = 0.85
(1 V/(1000·0.85) = 1.2 mV), the 1 mV settling band and some charge injection.
A 10% charge loss (100 mV) and crossed inputs (2 V) are far outside it.
