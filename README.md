# Menkar

Menkar sizes fully differential folded-cascode OTAs with a four-capacitor switched-capacitor CMFB on the SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5), and proves the sizes on a real block, `samplehold`, a flip-around sample-and-hold with 2 pF on each output at a 10 MHz clock. The cells built so far are the OTA, `ota` (docs/ota.md), the four-capacitor SC-CMFB, `cmfb`, and the clock generator, `clockgen` (both in docs/cmfb.md). The tool's parts built so far are `menkar tables`, which writes gm/ID tables of both devices at the five corners of the table set, `menkar switches`, which writes the on-resistance of a transmission gate against the level it passes at the same corners, and `menkar lookup`, which reads the gm/ID tables (docs/tables.md), `menkar size`, which sizes the OTA, the CMFB capacitors and every switch from a spec file at the worst corner of the table set, and `menkar predict`, which predicts the figures of the OTA and of the common-mode loop at every corner (docs/prediction.md, docs/cmfb.md), `menkar clockgen`, which sizes the clock generator for the gates of the block's switches on ngspice runs of its own schematic (docs/cmfb.md), `menkar emit`, which writes the netlist and the layout script of a cell from its sizes (the cmfb's from the CMFB part of the ota's), `menkar polarity`, which sweeps vcmfb on an emitted ota and refuses a wrong sign, a weak slope or a level out of the CMFB's reach before the ota is released, `menkar area`, which predicts the drawn box of a cell from its sizes without Magic (with `--drawn` it sets the box of a drawn GDS or Magic cell beside the prediction), and the measurements that the benches call, `menkar swing` (output range and full-scale gain from the swing bench), `menkar wiring` (the extracted wiring capacitance of one net, with the part to nets in parallel apart), `menkar gainerror` (the extracted gain less the predicted one), `menkar correction` (the cmfb's charge share after a common-mode step over the tool's exact figure) and `menkar ron` (the on-resistance of a drawn transmission gate against the switch tables). The released ota, cmfb and clockgen are the tool's own sizings.

## Running it

On a fresh machine of the project's kind, from a clone:

    make          # writes the gm/ID and switch tables, sizes the ota and the CMFB from specs/samplehold.spec and
                  # the clock generator for their switches, predicts their figures and those of the hand-drawn
                  # ota, emits ota, cmfb and clockgen to build/emit, sweeps the ota with menkar polarity and only
                  # then copies the three cells to cells/ and layout/, builds every layout from source and prints
                  # the ota's drawn area beside the predicted one
    make test     # unit tests, then signoff run signoff/samplehold.toml

`.ci/run` does the same from an empty HOME, installs the Debian packages that it uses, prints the time of each part and prints signoff/pending.

The time of each part in a run of `.ci/run` on a clean clone of commit 7fc6c23, held to two cores with taskset and run with an empty environment but PATH, PDK_ROOT and PYTHON_EXE, with the Debian packages already installed:

| Part | Time (s) |
|---|---|
| install | 0 |
| tables | 47 |
| switches | 12 |
| size | 120 |
| clockgen | 118 |
| predict (sized ota, hand-drawn ota) | 16, 20 |
| emit (ota and cmfb, clockgen) | 0, 0 |
| polarity | 29 |
| layout ota, cmfb, clockgen | 2, 1, 1 |
| unit tests (618 passed, 0 failed, 1 listed miss) | 503 |
| signoff | 160 |
| total | 1029 |

The clone had no ../shared beside it, so its lock check was not applicable there. A listed miss is a case of tests/misses that fails on the product as it is; it is printed and does not fail the run.

The unit tests size specs/samplehold.spec once more beside the eleven cases of tests/cases/size (tests/size.test); the time of that one process was not taken apart. While the tests ran in the work on issue 17, `ps` showed about 2.6 GB held by the tclsh of tests/all.tcl and 0.53 to 0.83 GB by each of the twelve sizing processes of tests/size.test, so two runs side by side need about 20 GB.

Two targets are not part of CI. `make plots` remakes the committed plots of the tables in docs/tables/, of the common-mode step in docs/cmfb/ and of the drawn cells in docs/layout/, and needs gnuplot and the klayout module of $PYTHON_EXE, and `make benchmark` times the tables against one ngspice process per length (docs/tables.md). The crossings run outside CI too, with `signoff sim signoff/crossings.toml BENCH --corner NAME` (docs/cmfb.md).

## Tools it needs

The machine must have Magic, Netgen, ngspice, KLayout, tclsh 8.6, and the SKY130 kit under $PDK_ROOT. Sign-off is made by `signoff`, the machine's sign-off command, which the project uses as it is and never edits. Read `signoff help` and `signoff help drawn spec project`.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every figure not met yet and every part of the design not built yet, each with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| menkar/ | The tool, one Tcl file per step, the `menkar` command and the Magic layout library (menkar/magic) |
| specs/ | Sizes and spec files of real blocks |
| cells/, layout/ | Emitted SPICE and Magic Tcl, one file per cell (generated, committed) |
| benches/ | ngspice testbenches |
| signoff/ | samplehold.toml, the locked limits file, the pending list and crossings.toml, the crossings that run outside CI |
| docs/ | Design notes, with plots of the drawn cells in docs/layout and their generator |
| doc/ | design_review.rst, the review table with every finding, its severity, its fix and the test or run that covers it |
| tests/ | tcltest files, own cases in tests/cases, fixtures in tests/fixtures, planted faults in tests/faults and the benchmark of the tables in tests/benchmark |
