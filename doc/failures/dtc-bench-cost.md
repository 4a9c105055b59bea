# DTC bench: a corner costs five times its budget

## Seen
The bench trims three mismatch seeds and reads every code of each. Its first full run at tt (seeds 1
to 3, gains 217, 219 and 213) took 4443 CPU seconds, 74 minutes against a budget of 15, and 26
minutes of wall time with the three seeds in parallel:

| run, one seed | reference edges | simulated time | CPU seconds |
|---|---|---|---|
| trim probe | 1 | 4.9 ns | 21 to 33 |
| gain 0 | 2 | 7.8 ns | 57 to 64 |
| every code | 32 | 150 ns | 1340 to 1394 |

A reference edge costs about 42 CPU seconds, 52,000 time points for the 32-edge run at about 8 ms
a Newton iteration.

## Cause
A cycle must be long enough for the rising edge to pass tap16 (3.1 ns high) and for the falling edge
to reach tap16 and load the next code (1.6 ns low), and something in the line moves through the
whole of it. With `trtol=3` the ramps take steps of about 3.5 ps and the falling edge, the flops and
the fine switches about 1.3 ps. With the default `trtol` the deck stops on the time step. The
32 edges cannot be cut further while every fine code is read once.

The other corners cost less at ss and about as much at ff:

| corner | CPU seconds, three seeds | 32-edge run, one seed |
|---|---|---|
| tt | 4443 | 1340 to 1394 |
| ss | 2868 | 844 to 852 |
| ff | about 3700 | 1063 to 1094 |

## Check against a direct measurement
At tt, seed 1, gain 217, a second deck read 32 codes directly (0, and both ends of every tap) in
1150 CPU seconds. Both gave a range of 2.4270 ns. The directly read boundary steps were 4.80 to 7.30
ps and the bench's 4.22 to 6.68 ps, each boundary 0.55 to 0.83 ps higher in the direct deck, and the
bench's delays of those 32 codes differed from the direct ones by -1.40 to +0.97 ps. The direct deck
switches all fine bits together before every edge, while the bench moves one tap and one fine code,
so part of the gap may be fine-stage settling within the 1.6 ns low time. That was not traced.

## Fix
What was cut: the PFD load is its input stage (two inverters) instead of the whole PFD, KLU is on,
the trim takes two one-edge probes that read all 16 taps instead of a search over two-edge runs, and
one edge at code 32k + f gives tap k (pointer) and fine code f at once, so 32 edges cover all 512
codes. The old bench needed 65 edges a seed and up to 14 probes. The remaining cost is open: the
bench limit is 45 minutes, and a corner takes 48 to 74 CPU minutes and 20 to 26 minutes of wall time.
