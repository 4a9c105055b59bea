# Model: lock time without the cold bias start

## Seen
The model bench took BIAS_SETTLE (0.03 us) from a deck that stepped `en` with the supply already
up, so the lock run's `lock_us` left out the bias start after power-up. The pfdcp bench starts the
bias from a 1 us supply ramp and reads `bias_settle_us` of 0.95, 0.97 and 0.95 us at tt, ss and ff.

## Cause
The bias testbench of the model bench started from a warm supply. The sequencer leaves its BIAS
state only on the synchronised `ok`, and the SV model raises `ok` BIAS_SETTLE after enable, so the
figure must cover the ramp and `ok` as well as the pump bias current.

## Fix
The bias testbench of the model bench now ramps the supply from 0 to vdd over 1 us with enable held
asserted through its logic driver, as the pfdcp bench does, and every time is counted from the start
of the ramp. BIAS_SETTLE is the later of `ok` rising and `ibn_cp` within 2 % of its final value.
`ok` comes last at both corners run so far (schematic, transistors):

| corner | ibn_cp within 2 % | ok rising | BIAS_SETTLE | run |
|---|---|---|---|---|
| tt | 0.954 us | 1.284 us | 1.284 us | model bench, `--corner tt --out build/signoff/h2-model-tt` |
| ss | 0.967 us | 1.603 us | 1.603 us | model bench, `--corner ss --out build/signoff/h2-model-ss` |

The current figures agree with the pfdcp bench within 0.01 us. The cold start thus adds 1.25 us at
tt and 1.57 us at ss to the lock time over the old 0.03 us. With the sequencer's shorter schedule
(RTL at commit 322895c) the same runs gave `lock_us` 47.44 us at tt and 47.75 us at ss, set by the
near-integer words, against the 60 us limit. ff was not run.
