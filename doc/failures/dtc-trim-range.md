# DTC: the trim did not reach down to 1.2 ns

## Seen
At tt the range was about 1.8 ns at gain 0, the fastest code, and 2.4 ns near gain 209, so the block
could not span a 737.28 MHz period (1353.7 ps). An operating point of the bias block and the gain DAC
alone showed why: the current into the 5-fin vbn diode fell only from 31 uA at gain 0 to 12 uA at
gain 255 (vbn 0.66 to 0.46 V), although the DAC source was sized for 330 uA.

A hand deck of four cells at tt, fed from an ideal current into the same diode, gave these cell
delays:

| diode current | 20 uA | 40 uA | 80 uA | 160 uA | 320 uA |
|---|---|---|---|---|---|
| cell delay | 584 ps | 310 ps | 176 ps | 124 ps | 108 ps |

From 20 and 40 uA the cell is 36 ps plus a ramp that follows 1/I (46 ps fixed at ss), but above
80 uA the current no longer sets the delay.

## Cause
A 1600-fin starving device needs vbn of 0.5 to 0.67 V for the fast codes, and the switch above it
works as a source follower, so its drain sat near 0.3 V and it went into triode. The DAC's PMOS mirror
also left saturation near vbn 0.6 V and passed a tenth of its current.

## Fix
The ramp load is halved (NNc 40000 fins behind a 16000-fin switch, and the same in the fine stage, with
the fine loads halved), and the starving device and the switch take 3200 fins each. The starving
devices then run at 15 uA a fin at the fastest code and stay saturated. The DAC sources 27 ibn into a
20-fin diode (1:160 to the cells), and each gain LSB takes 0.1 ibn away, so the cell current spans
more than 6:1. The hand deck (ideal current, diode of 20 fins) fitted to 40 and 80 uA gives:

| corner | fixed part | ramp at a 150 ps cell |
|---|---|---|
| tt | 17.6 ps | 88 % |
| ss | 17.7 ps | 88 % |
| ff | 22.6 ps | 85 % |

The whole block without mismatch then gave 0.80 ns at gain 0 and 2.42 ns at gain 216 (tt), 0.76 ns
at gain 0 and 2.90 ns at gain 255 (ss), and 0.94 ns at gain 0 (ff), each from a two-edge deck of
about 150 CPU seconds.
