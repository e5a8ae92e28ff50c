# samplehold

samplehold is a flip-around sample-and-hold with 2 pF on each output and a 10 MHz clock. During φ1 the sampling capacitors track the input with bottom-plate sampling, while the OTA outputs are shorted together. During φ2 the capacitors are flipped around the OTA and the outputs hold the sampled differential voltage. The OTA (docs/ota.md), the CMFB and the clock generator (both in docs/cmfb.md) are built so far, and the top cell is listed in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| vinp, vinn | input | Differential input, 2 Vpp differential full scale |
| voutp, voutn | output | Held output, 2 pF load on each side |
| vcm_ref | input | Output common-mode reference, 1.65 V nominal |
| clk | input | 10 MHz, 50% duty cycle. High is φ1 (track), low is φ2 (hold). The clock figures are taken with edges of 0.2 ns (benches/clockgen.sp), and the early phase leads φ1 only with fast edges (docs/cmfb.md, Clock generator) |
| ibias | input | 20 uA drawn from the block |

## Clock phases

clk high is φ1, the track phase, and clk low is φ2, the hold phase. clockgen derives φ1, the early φ1e and φ2 from clk with non-overlap gaps, so φ2 begins one gap after the falling edge of clk and ends at the next rising edge. The held output is valid from 40 ns after the start of φ2 until the next rising edge of clk, when the outputs are shorted again. Every bench, the Verilog-A model and the datasheet use the same levels: a bench that reads the output while clk is high reads the reset half of the cycle.

## Judging the held value

The hold bench samples +1 V and −1 V differential on alternate cycles. Besides settling, it prints held minus sampled differential voltage at the end of φ2 for both signs (held_error, within ±5 mV), so a lost charge or crossed inputs fail even when the output settles cleanly.

The common-mode benches never start from the answer alone. cmstep centres its 1 mV band on the common mode just before each step plus the 50 mV step, so the output has to move the whole step, and it prints the run length when the output never settles. It also prints the final common mode less vcm_ref, held by the own row cm_level (±10 mV), so a loop that follows the step from a wrong level fails on the same bench. A separate start bench (cm_start) begins with vcmfb at vss and counts the cycles until the output common mode stays within 10 mV of vcm_ref, so a CMFB whose switches never close fails there.
