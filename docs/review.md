# Review table

The design review of the plan found R1 to R8, and a second reading of the plan found three more cases (doc/design_review.rst). Each row names the test or run that covers the finding, or says which part is not built yet. Rows not yet covered also stand in signoff/pending under menkar:review or the row's own key.

| ID | Finding | Test or run | State |
|---|---|---|---|
| R1 | The vcmfb fault kept the common-mode loop negative | The vcmfb_swapped fault, the cmstep bench that always prints a number and the polarity refusal test | Not built yet: needs the samplehold cell, cmstep and `menkar polarity` |
| R2 | Polarity was checked before the netlist existed | `menkar emit` writes to build/emit/ and the rebuilt check of `signoff run` holds cells/ and layout/ equal to it | Half built: the polarity sweep between emit and release is not written, and the copy to cells/ and layout/ is made by hand |
| R3 | MIM plates faced the wrong way | The cmfb and samplehold layouts and the vcmfb load check | Not built yet |
| R4 | The common-mode step had no margin | The exact recursion in the tool and the worst-timed step in cmstep | Not built yet |
| R5 | The phase-margin rule gave 59.5° | The tool's margin prediction and the loop bench | Not built yet. ota is drawn, and its extracted wiring (1,122 fF in all) is in the netlist that the loop bench will use |
| R6 | The cascode fault could pass with honest margin | [[fault]] cascode_short in `signoff run`, caught by spec:gain at ss_hot (57.55 dB cut against 64.53 dB designed, docs/ota.md) | Covered for ota. The tool's printed cut gain and the 3 dB prediction check are not built yet |
| R7 | CI would not fit at 2 minutes a bench | Part times printed by `make` and .ci/run; openloop and biasramp take about 2.5 s a run | Half built: hold, cmstep and their predicted initial conditions do not exist yet |
| R8 | Switches were sized at the easy slow corner | The gm/ID tables at five corners and switch sizing at ss, −40 °C, 3.0 V | Not built yet. The openloop bench has been run at both crossings (docs/ota.md) |

## Second reading

These three cases held for the plan. None of them could be simulated yet, because samplehold, its benches and clockgen are not built.

| Case | Finding | What the project does | State |
|---|---|---|---|
| 1 | No row compares the held output with the sampled input, so lost charge or crossed inputs pass every row | Own binding row held_error in signoff/samplehold.toml: hold.held_error_mv within ±5 mV, printed for +1 V and −1 V, at every corner on the extracted block | Row written, bench not built (pending) |
| 2 | A dead CMFB can pass cm_error and cm_step, because both benches start from the right answer | cmstep prints its run length unless the common mode moved 50 mV to within 5 mV of the new vcm_ref, and its 1 mV band is taken around that level. Own binding row cm_start: a bench that starts with vcmfb at vss must bring the output common mode within 10 mV of vcm_ref in 40 cycles | Row written, benches not built (pending) |
| 3 | The plan never ties track and hold to a level of clk | docs/samplehold.md states that clk high is φ1 (track) and clk low is φ2 (hold), and when the output is valid. clockgen, the benches, the model and the datasheet follow it | Rule written, parts not built (pending) |

The ±5 mV of held_error allows the static error of a 60 dB OTA at β = 0.85 (1 V/(1000·0.85) = 1.2 mV), the 1 mV settling band and some charge injection. A 10% charge loss (100 mV) and crossed inputs (2 V) are far outside it.

## Found while building ota

The bias network of ota had a state with no current and stayed in it on a slow supply ramp (0.19 mA of 0.73 mA at tt). A start-up circuit was added, with the biasramp bench, the own row bias_start and the startup_cut fault that shows the row catches a missing start-up (docs/ota.md).
