Design review, second reading
=============================

A second reading of the plan and the specification found three cases. Nothing
was simulated for them, and each held for the plan as it stood. docs/review.md
tracks the row, bench or rule that answers each one.

1. Held value never compared with the sampled one
-------------------------------------------------

The hold bench judged settling against the output's own final value. A block
that loses part of the sampled charge, or that holds +1 V as -1 V because its
inputs are crossed in both netlist and layout, settles just as cleanly and
passes every row. The own binding row held_error is now in the signoff
configuration: the hold bench, not built yet, must print held minus sampled
differential voltage for both signs, within 5 mV at every corner on the
extracted block.

2. A dead common-mode loop passes both common-mode rows
-------------------------------------------------------

Both common-mode benches start from the right answer, and a floating vcmfb
keeps that charge for the few microseconds simulated. cm_error then reads near
zero, and cmstep, measured against the output's own final value, settles at
once. The rule for cmstep, not built yet, is that it prints its run length
unless the common mode moved 50 mV to within 5 mV of the new vcm_ref. The own
row cm_start, now in the signoff configuration, asks a bench that starts with
vcmfb at vss to bring the common mode within 10 mV of vcm_ref in 40 cycles.

3. No level of clk is tied to track or hold
-------------------------------------------

The plan defined the phases by what they do but not by the level of clk, so
clockgen and the benches could take opposite levels. A hold bench reading
during the reset half sees the shorted outputs decay to zero in about 18 ns
and passes the settling row. docs/samplehold.md now states that clk high is
phase 1 (track) and clk low is phase 2 (hold), and when the held output is
valid.
