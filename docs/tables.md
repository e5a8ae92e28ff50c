# gm/ID tables

The sizing step reads the two thick-oxide devices, nfet_g5v0d10v5 and pfet_g5v0d10v5, from gm/ID tables instead of square-law formulas. `menkar tables` writes one table per device and corner under build/tables/, and `menkar lookup` (or `menkar::tables::lookup` in Tcl) reads any quantity at a bias point by interpolation, in the manner of the gm/ID starter kit. The tables are built by `make` and in CI, and are not committed.

## What a table holds

Each table is one finger of the device: 4 um wide for the nfet and 16 um for the pfet, the finger widths that ota mostly uses. A per-width quantity scales to other finger counts, not to other finger widths, because the models are binned in W as well. A cell sized from the tables should draw its fingers at these widths.

| Column | Quantity | Unit |
|---|---|---|
| l, vds, vsb, vgs | Grid point, all magnitudes, so a pfet has positive Vgs, Vds and Vsb | um, V |
| id_w | ID/W | A/um |
| gm_id | gm/ID | 1/V |
| gds_w | gds/W | S/um |
| gm_gds | gm/gds, the intrinsic gain | |
| gmb_id | gmb/ID | 1/V |
| cgg_w | Cgg/W, the overlap capacitances included | F/um |
| cgd_w | Cgd/W, the overlap included | F/um |
| ft | gm/(2π Cgg) | Hz |
| vth, vdsat | Threshold and saturation voltage that the model reports | V |

The grid is the same at every corner:

| Axis | Points |
|---|---|
| L | 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 3.5 and 4 um |
| Vds | 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0, 2.6, 3.0 and 3.6 V |
| Vsb | 0, 0.2, 0.4, 0.6, 0.8, 1.0 and 1.5 V |
| Vgs | 0 to 3.6 V in 50 mV steps |

Vds reaches the highest supply, because the input pair of ota sits at 2.7 V at ff_cold and the start-up source xsp at nearly the whole supply, and the sizing step refuses a point off the table. Both models are binned in L at 0.6, 0.8, 1, 2 and 4 um, and their parameters jump at each edge. The lengths hold every edge and at least one point inside each bin, so an interpolation in L never reaches across an edge.

The table set is the specification's three corners, read from signoff/samplehold.limits.toml, and the two crossings, so that a worst-corner pick sees all five:

| Corner | Model section | Temperature | Supply |
|---|---|---|---|
| tt | tt | 27 °C | 3.3 V |
| ss_hot | ss | 125 °C | 3.0 V |
| ff_cold | ff | −40 °C | 3.6 V |
| ss_cold | ss | −40 °C | 3.0 V |
| ff_hot | ff | 125 °C | 3.0 V |

A table file starts with a header that names the generator and the command, the kit, the device, the corner, the model section of libs.tech/combined/sky130.lib.spice, the temperature, the supply, the finger width and the grid, and then gives one row per grid point.

## How the tables are made

Each corner has one ngspice deck in build/tables/runs/CORNER/. It loads the corner's section of the kit's combined library once and holds one device of each type and length, 30 in all. Every device hangs from one gate source, which the control script sweeps from 0 to 3.6 V at each of the 98 pairs of Vds and Vsb, set with `alter` on the drain and bulk sources. An nfet has its source at ground. A pfet has its source on the swept node and its gate at ground, so the same sweep gives both devices the same |Vgs|. ngspice does not substitute variables inside vector names, so the deck is written out in full by menkar/tables.tcl with every device vector named. Each run uses `set num_threads=1` and the compatibility mode that `signoff` sets for its own runs (`ngbehavior=hsa` in .spiceinit). The five corners run in parallel, one process each, and a corner's tables are written as soon as its run ends.

A run is checked before its tables are written. Its output must show exactly one model load (one "Circuit:" line, which ngspice prints each time it reads the deck and its library), 98 analyses, all at the corner's temperature, and no error line, and every sweep file must hold all 73 points. Anything else stops `menkar tables` with an error.

BSIM4 reports the overlap capacitances cgso, cgdo and cgbo apart from its intrinsic cgg, so the table's Cgg is their sum. Without the overlaps the nfet's Cgg at tt, L = 1 um and gm/ID = 10 would be 25% low (7.70 fF of 10.26 fF in an operating point of the lone device), and its fT 33% high. The table follows the gm/ID convention fT = gm/(2π Cgg). That is 6.3 to 7.4% below the frequency at which the current gain of the device with its drain held falls through 1 (second simulation below). The AC drain current there is larger than gm·vgs, and the cause was not looked into further.

## Lookup

A lookup takes the device, the corner, the quantity, L, Vds, Vsb and either Vgs or gm/ID:

    $ tclsh menkar/menkar lookup nfet_g5v0d10v5 ss_hot id_w -l 0.75 -vds 0.7 -vsb 0.3 -gm_id 10
    1.57689e-06

In Tcl it is `menkar::tables::lookup nfet_g5v0d10v5 ss_hot id_w -l 0.75 -vds 0.7 -vsb 0.3 -gm_id 10`, with `-folder` for tables outside build/tables. The quantity `vgs` gives the gate voltage at a gm/ID. For a pfet like the cascodes of ota at ss_hot, for example, gm/ID = 12 at L = 1.25 um, Vds = 0.4 V and Vsb = 0.4 V needs Vgs = 1.105 V and gives 0.205 uA/um, gm/gds = 77.3 and fT = 185 MHz (the same command with pfet_g5v0d10v5 and those values).

The lookup interpolates cubically in Vgs, Vds and Vsb, through the four nearest grid points, and in 1/L through the lengths of the bin that holds L, cubically where the bin holds four lengths or more and with a lower order where it holds fewer. ID/W, gds/W and fT are interpolated in their logarithms, because they grow exponentially in weak inversion. A gm/ID is found on the falling side of the gm/ID curve past its peak, as in the starter kit. At the longer lengths the nfet's gm/ID climbs again in deep weak inversion (33.7 at L = 4 um and Vgs = 0 at tt, against 17.2 to 18.3 between 0.5 and 0.75 V), so the peak lies at Vgs = 0 there, and a gm/ID above 18.3 is found at an ID/W below 1e-10 A/um rather than refused. A point outside the grid is refused with the axis, the value and the table's range, never extrapolated, and so is a gm/ID above the curve's peak or below its end. An unknown device, corner or quantity, a kit other than the tables' own, a missing table file and a table with a garbled or missing line are refused with a message that names the file.

Linear interpolation was tried first, on a grid with Vsb steps of 0.2 V and lengths that did not hold the bin edges, and it missed the second simulation below by up to 2.3% in ID/W. With L interpolated across the 0.8 um edge, gm/gds at L = 0.9 um was 17.5% off. These were one-off comparisons run while the tables were being built, and their scripts were not kept. A later one-off probe of the final tables at tt, at L = 0.525, 0.65, 0.85, 1.1, 1.4, 2.25, 3.25 and 3.8 um (all off the grid) with gm/ID = 10, Vds = 0.7 V and Vsb = 0.3 V, gave ID/W within 0.25% and gm/gds within 2.6% of a lone device. The largest gm/gds errors were at L = 0.525 um (pfet, +2.6%) and L = 0.85 um (nfet, −2.4%).

## Checks

tests/tables.test runs with `make test`. The tests that make the second simulation build one ngspice deck per device and corner. Each deck holds the device alone, at L = 1 um, Vds = 0.7 V, Vsb = 0.3 V and the Vgs that the lookup gives for gm/ID = 10, with its source grounded, so a pfet sees negative gate, drain and bulk voltages rather than the table deck's shifted source. The operating point gives gm, ID, gds and the capacitances, and an AC run gives the gate current at 1 MHz and the unity current-gain frequency. The table must agree within 1% for gm/ID, ID/W, gds and Cgg (against the gate current), and within 5% for fT (against gm/(2π Cgg) of the operating point). The unity current-gain frequency is printed, not judged. The table's deviations in percent, from `make test` on this machine:

| Corner | Device | gm/ID | ID/W | gds | Cgg | fT | fT against unity current gain |
|---|---|---|---|---|---|---|---|
| tt | nfet | +0.24 | −0.01 | −0.29 | +0.05 | +0.16 | −7.22 |
| tt | pfet | +0.14 | −0.01 | −0.14 | +0.11 | +0.05 | −6.47 |
| ss_hot | nfet | +0.15 | −0.08 | −0.33 | +0.02 | −0.02 | −7.30 |
| ss_hot | pfet | +0.07 | −0.04 | −0.15 | +0.07 | −0.03 | −6.35 |
| ff_cold | nfet | +0.10 | +0.11 | −0.19 | +0.09 | +0.30 | −7.11 |
| ff_cold | pfet | +0.09 | +0.06 | −0.08 | +0.16 | +0.16 | −6.52 |
| ss_cold | nfet | +0.05 | +0.08 | −0.20 | +0.08 | +0.22 | −7.04 |
| ss_cold | pfet | +0.06 | +0.04 | −0.09 | +0.15 | +0.12 | −6.45 |
| ff_hot | nfet | +0.14 | −0.08 | −0.33 | +0.02 | −0.02 | −7.38 |
| ff_hot | pfet | +0.06 | −0.03 | −0.14 | +0.07 | −0.02 | −6.38 |

The same file counts the model loads of each corner's run from its ngspice output (exactly one, and one `.lib` line in its deck), and tests the lookup on the committed fixture tests/fixtures/tables, two small tables at tt whose header gives the command that made them: a point between grid points lies between its neighbours in each axis, a grid point returns its own row, a gm/ID round trip returns its value, and points just outside each axis are refused. The peak of gm/ID is tested on made-up tables with the peak first, in the middle and tied, and the refusals above each have a case.

## Run time and benchmark

`make tables` took 32 s on two cores of this machine (taskset to two cores) with 12 Vds points, and 34 s once 3.0 and 3.6 V were added. One corner's run took 8.7 s in ngspice on one core with 12 Vds points, of which about 3.3 s is the model load, and 2.6 s in Tcl to write its two tables of about 11 MB each (13 MB with 14 points). Loading a table for a lookup takes about 0.6 s, once per table and process.

tests/benchmark/tables.tcl (`make benchmark`) times the ngspice runs of the whole table set both ways, with two jobs at a time: the tables' way, one process per corner, against one process per length and corner, 75 processes that each hold one nfet and one pfet and run the same sweeps. The two ways take turns, the way that goes first changes from one repeat to the next, and every run passes the same run check as `menkar tables`. Writing the tables is the same work either way and is left out. Two runs of `taskset -c 2,3 tclsh tests/benchmark/tables.tcl 3 2` on this machine, with the 84 sweeps of 12 Vds points, gave, in seconds:

| Run | Way | Processes | Min | Median | Max |
|---|---|---|---|---|---|
| 1 | per corner | 5 | 24.0 | 24.6 | 24.7 |
| 1 | per length and corner | 75 | 140.3 | 140.9 | 151.8 |
| 2 | per corner | 5 | 25.3 | 27.5 | 27.5 |
| 2 | per length and corner | 75 | 143.5 | 153.7 | 162.1 |

The ratio of the medians is 5.73 in the first run and 5.60 in the second. During the first run the tables were rebuilt on two other cores of the machine, and during the first two repeats of the second `make test` and the unit tests ran on four other cores, so the slower repeats may carry some of that load. The ratio follows from the model load. At 3.3 s a load, 75 loads on two cores take about 124 s before any sweep, against about 10 s for five, which run in three rounds.

## Plots

Each plot shows gm/ID against ID/W and gm/gds against gm/ID at Vds = 1.0 V and Vsb = 0, one curve per length. Points below 1e-10 A/um are left out, far below any bias that a design uses. Down there the models' gm/ID climbs again at the longer lengths, to 33.7 for the nfet at L = 4 um and Vgs = 0 at tt. `make plots` remakes them from build/tables with docs/tables/plot.gp and gnuplot.

![nfet at tt](tables/nfet_g5v0d10v5-tt.png)

![pfet at tt](tables/pfet_g5v0d10v5-tt.png)

The other corners are in docs/tables/: nfet_g5v0d10v5-CORNER.png and pfet_g5v0d10v5-CORNER.png for ss_hot, ff_cold, ss_cold and ff_hot.

## Switch tables

Every switch of samplehold is a transmission gate, an nfet_g5v0d10v5 and a pfet_g5v0d10v5 of equal width in parallel at L = 0.5 um, and it passes a level near mid-supply, where such a gate is weakest. We size each switch for its highest on-resistance over the levels that it passes, at the worst corner of the table set. `menkar switches` (`make switches`) writes one table per corner, build/tables/CORNER/switch.table. It holds one 1 um finger of each device against the level that the gate passes, from 0 to the corner's supply in 50 mV steps.

Each corner has one ngspice deck in build/tables/runs/switches/CORNER that loads the corner's section of the combined library once. Its nfet has the gate at the supply and the bulk at ground, its pfet the gate at ground and the bulk at the supply, and both have their source on the swept level and their drain on a 1 mV source above it. The run is checked in the same way as a gm/ID run, and the table's header follows the gm/ID tables. `make switches` took 13 s for the five corners on two cores of this machine. The conductances are the drain currents over 1 mV. The channel charge is only an estimate, the intrinsic Cgg that BSIM4 reports times the overdrive, because these models report qinv as 0.

| Column | Quantity | Unit |
|---|---|---|
| level | Level at both sources | V |
| gn_w, gp_w | \|ID\| / 1 mV / W | S/um |
| qn_w, qp_w | Cgg · max(0, \|Vgs\| − \|Vth\|) / W, with the intrinsic Cgg | C/um |
| covn_w, covp_w | Drain-side gate overlap cgdo / W | F/um |

`menkar::switches::load FOLDER CORNER` reads a table, and `ron TABLE LEVEL WN WP` gives the on-resistance in ohms of a gate of WN um of nfet and WP um of pfet, with the conductances interpolated linearly in level. `charge` gives the channel charge of each device in C at a level, `overlap` the largest overlap over the levels in F, and `worst TABLE LOW HIGH WN WP` the level of highest on-resistance in a range together with that resistance. A level outside the table is refused. For example, the worst level of a 1/1 um gate at ss_cold:

    $ tclsh
    % source menkar/tables.tcl; source menkar/switches.tcl
    % menkar::switches::worst [menkar::switches::load build/tables ss_cold] 0 3.0 1 1
    1.75 25244.814746607066

That figure for every corner, with the full supply range searched, from `make switches` on this machine:

| Corner | Worst level | Ron of a 1/1 um gate there | Ron at 1.65 V |
|---|---|---|---|
| tt | 2.15 V | 13.9 kΩ | 5.86 kΩ |
| ss_hot | 1.90 V | 21.3 kΩ | 14.2 kΩ |
| ff_cold | 2.40 V | 8.90 kΩ | 2.93 kΩ |
| ss_cold | 1.75 V | 25.2 kΩ | 19.6 kΩ |
| ff_hot | 2.05 V | 14.5 kΩ | 8.46 kΩ |

tests/switches.test builds the ss_cold table itself and checks it against a second simulation, a deck of its own with ten repeated 1 um fingers of each device that passes 1.65 V and 1.7 V with 1 mV across. The table must agree within 2%. The same deck with two single 10 um devices is run too, and its figure is printed and not judged, because the models are binned in W and a 10 um finger is not ten 1 um fingers. At both levels the table lies 11 to 18% above the 10 um devices. The 10/10 gate at ss_cold:

| Level | Table (`make switches`, then `ron` with WN = WP = 10) | Ten 1 um fingers (`tclsh tests/all.tcl`) | Two 10 um devices (`tclsh tests/all.tcl`) |
|---|---|---|---|
| 1.65 V | 1964 Ω | 1964 Ω | 1661 Ω |
| 1.7 V | 2425 Ω | 2425 Ω | 2176 Ω |

Finding R8 of doc/design_review.rst gives 2.2 kΩ for two 10/0.5 devices at this corner and 1.65 V. This deck gives that figure at 1.7 V (2176 Ω), and 1661 Ω at 1.65 V.
