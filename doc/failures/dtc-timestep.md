# DTC bench: transient stops with "timestep too small"

## Seen
Whole-block decks stopped at reference edges with `Timestep too small` (exit code 0), for example at
2.2 ns (ff, gear, no step limit), 9.1 ns (tt, gear, 3 ps), 15.7 ns (tt, gear, 5 ps) and 20.1 ns
(ss, gear, 2 ps). `reltol`, `abstol`, `gmin`, `rshunt`, `cshunt`, `itl4` and KLU moved the stop without
removing it, and a deck of six cells failed or passed with each small change of a device. Gear at a
1 ps maximum step ran every corner through, at about 43 s of CPU a reference cycle.

## Cause
Newton fails from the last accepted point at every step size. The divider and VCO benches met the
same thing and traced it to the gate tunnelling current of the kit card and to the default `chgtol`,
which is too coarse for the small device charges to hold the step back at a fast edge.

## Fix
The bench runs `method=trap chgtol=1e-16 trtol=3` with a 6 ps maximum step and reruns a deck at 3 ps
if it still stops. On five-edge decks with mismatch (seed 2) this ran ss and ff through at 4 ps and at
6 ps, and the ss delays at 6 ps were within 0.25 ps of those at 4 ps. At 8 ps the ff deck stopped at
10.1 ns. A reference cycle of 5.8 ns takes about 1500 steps.

The present bench keeps these options, adds KLU and `rshunt=1e8`, and has no rerun. No deck of its
runs at tt, ss and ff stopped on the time step.
