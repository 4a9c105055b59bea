# DTC bench: cost a seed

## Seen
The last whole sign-off spent 3974, 3181 and 4511 CPU seconds on the DTC bench at tt, ss and ff with
three seeds, about a third of the CI. At tt, seed 1 took two one-edge probes (1449 and 1450 time
points), the 32-edge run (51,918 points, 899 to 1167 s over three CI runs) and the gain-0 run (2674
points). The 32-edge run is nine tenths of a seed, and the aim was to cut a seed by 40 %.

## Cause
An edge costs about 1600 accepted time points at `trtol=3`, and only about half of them fall in the
rising edge that the bench reads. The falling edge (steps of about 1.4 ps) takes a third, and the
quiet time, held to the 6 ps largest step, the rest. In a probe, the 1.5 ns before the first edge
and the falling edge after tap16 were a third of the run. Every code must still be read once at the
trim, so the 32 edges stay.

## Fix
Three cuts that leave the step control alone:

- A probe ends once tap16 has risen (about 910 time points instead of 1450).
- The first reference edge comes at 0.5 ns instead of 1.5 ns. The reset still lets go 0.48 ns before
  it, and the operating point holds the circuit still until then, so the edges are the same.
- A code whose next lower code is known to fall short of 2.4 ns is the likely trim, so it runs as
  the 32-edge run at once. The run pauses 0.15 ns after the probe's tap16, reads the first edge's
  line, and stops there if that falls short too. This saves the last probe whenever the search
  reaches the trim from below (seed 1 at tt); a short line costs what a probe costs (seed 2 at
  tt, gain 217, 19 s).

A `signoff sim` at tt with seeds 1 to 3 against the CI run of the same circuit:

| seed | gain | range | largest step | smallest step | range at gain 0 | largest change of a step | time points | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 217, 217 | 2.4265, 2.4264 ns | 6.195, 6.203 ps | 3.747, 3.748 ps | 0.7840, 0.7840 ns | -0.033 ps | 57,491 to 55,148 | 996 to 1159 s |
| 2 | 218, 218 | 2.4102, 2.4101 ns | 5.093, 5.078 ps | 2.746, 2.757 ps | 0.7663 ns | -0.040 ps | 60,590 to 58,046 | 1180 to 1210 s |
| 3 | 213, 213 | 2.4086, 2.4089 ns | 6.160, 6.158 ps | 3.887, 3.900 ps | 0.7906 ns | -0.043 ps | 58,954 to 57,033 | 1054 to 971 s |

The CI run left no gain-0 runs of seeds 2 and 3, so their figures there come from the CI run
before it. The bench printed range 2.4089 ns, largest step 6.2028 ps, smallest 2.757 ps, range at
gain 0 0.7906 ns and gains 213 to 218, against 2.409 ns, 6.19 ps, 2.75 ps, 0.791 ns and 213 to 218
in the last whole sign-off, and 3340 CPU seconds against 3974.

That is about 4 % of the time points of a seed, far short of the aim, and on a machine with about
nine runs on its eight cores the CPU time rose instead, because a run's CPU time follows the load.

## Attempts
Read windows. A run keeps `trtol=3` only around the crossings that it reads and takes `trtol=7`
elsewhere, through ngspice's `stop when` and `resume`. An edge's window opened 0.1 ns ahead of the
tap before the code's own and closed 0.15 ns after out, so it read that edge's pointer, fine code and
the cells inside it, and codes 0 and 511 were read from the reference edge on. A code's delay was
tap0 plus the mean cells up to its tap, its pointer and its fine delay, which with every window open
is the present sum. On decks of four or six edges (tt, seed 1, gain 217) against the CI run:

| step control | Newton iterations | largest move of a code's delay from code 0 |
|---|---|---|
| `trtol=3`, six edges (as in CI) | 37,923 | |
| `trtol=5` throughout | stopped on the time step at 26.0 ns (xbias.enb) | |
| `trtol=4` throughout, four edges | -15 % | -0.39 ps |
| `trtol=4` and a 10 ps largest step | -24 % | -4.25 ps (tap16 -4.7 ps) |
| `trtol=7` from 2.95 ns after each edge to the next | -17 % | -0.05 ps |
| the same with `reltol=3e-3` | stopped on the time step at 5.4 ns (xbias.enb) | |
| read windows, `trtol=7` outside, six edges | -27 % | pointer and fine delays within 0.02 ps |
| read windows, `trtol=7 chgtol=4.3e-17` outside | -24 % | as above |
| read windows, Gear with `trtol=7` outside, four edges | +3 % | |

With `chgtol=4.3e-17` outside the windows, `trtol` times `chgtol` on the small device charges stays as
inside them. In a `signoff sim` at tt with seeds 1 to 3 this gave, for seed 1 against the CI run:

| figure | CI run | read windows |
|---|---|---|
| range | 2.4265 ns | 2.4266 ns |
| largest step | 6.195 ps | 6.148 ps |
| smallest step | 3.747 ps | 3.730 ps |
| largest change of any of the 511 steps | | -0.059 ps (step 31) |
| range at gain 0 | 0.78405 ns | 0.78398 ns |
| 32-edge run | 51,918 points | 37,939 points, 693 s |
| seed | 57,491 points | 41,045 points, 754 s |

Seed 3 ran its 32 edges in 37,961 points (679 s). Seed 2's 32-edge run stopped on the time step at
126.0 ns (node ibn_dtc) after 595 s, in the falling edge of the 27th reference edge, and had to run again without
windows. With plain `trtol=7` outside the windows the 32-edge deck had stopped the same way at
137.0 ns (xbias.enb), also in a falling edge. Two of four 32-edge runs stopped, and a stop costs
about 1.6 times a plain run, so read windows would cost more on average than they save. They are not
in the bench. With the falling edge and the quiet time kept at `trtol=3`, so that only the rising cells outside
the read windows ran at `trtol=7 chgtol=4.3e-17`, seed 2's 32 edges at gain 218 ran through in
47,288 points and 819 s, against 51,871 points and 1069 s without windows in the same hour, with range
2.4101 ns, largest step 5.073 ps and smallest 2.728 ps (5.078 and 2.757 ps without). That is one
run; the bench should take it up only after it has held at every corner over several seeds.

Two ngspice hazards met on the way, which the pause of the checked run guards against: a `resume`
after a run that stopped on an error starts it again from zero (so the run goes on only once it has
reached the pause), and `$&` writes a number with six digits, so a pause at 1.150023e-07 s stopped at
1.15002e-07 s and a check against the full value failed (the pause now carries six digits).
