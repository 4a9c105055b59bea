# Transistor DTC stops the time step at its cell outputs

## Seen
With the transistor DTC in the loop core (bias, DTC, PFD, charge pump and filter, reference and code
bits through kit drivers, one reference cycle of 38.5 ns at gain 96, DTC of the first cut), the run
stopped with "Timestep too small" whenever the largest step or the truncation tolerance let the step
grow past about 15 ps in the DTC's busy time. The last good points before each stop show a cell node
`s` ramping slowly through 0.4 V while the cell output (`tap0` at 2.16 ns, `tap16` at 4.33 ns) has
just started to rise, and the next step of 15 to 20 ps carried the whole output edge. "Trouble with
node" then named a driver input (`xref.ain`, `xcode8.ain`), which is only the last node checked.

| method | trtol | chgtol | largest step | result | iterations | CPU s |
|---|---|---|---|---|---|---|
| trap | 7 | 1e-17 | 20 ps | stopped at 2.16 ns | | |
| trap | 7 | 1e-17 | 5 ps | ran | 19,913 | 222 |
| trap, itl4 60 | 7 | 1e-17 | 100 ps | stopped at 2.17 ns | | |
| trap | 1 | 1e-17 | 100 ps | ran | 14,020 | 155 |
| trap, reltol 3e-3 | 1 | 1e-17 | 100 ps | stopped at 4.33 ns | | |
| trap | 1 | 1e-16 | 200 ps | ran | 10,876 | 112 |
| trap | 2 | 1e-17 | 200 ps | ran | 10,569 | 106 |
| trap | 2 | 1e-16 | 300 ps | ran | 8,290 | 98 |
| trap | 3 | 1e-16 | 300 ps | stopped at 4.33 ns | | |
| trap | 2 | 1e-15 | 300 ps | stopped at 3.11 ns | | |
| gear | 2 | 1e-16 | 300 ps | ran | 11,740 | 129 |
| trap, newtrunc | 7 (ltetrtol) | 1e-16 | 300 ps | stopped at 2.17 ns | | |

The CPU seconds were taken with other benches running on the machine, so they scatter by about a
fifth. Trap at trtol 2 and chgtol 1e-16 later stopped in a trim deck (23.7 ns, the falling reference
edge that retimes the code) and in a settling run (64.2 ns, also a falling edge), so it sits at the
edge of what runs.

## Cause
A DTC cell ramps its node `s` quietly and then its output inverter snaps within a few picoseconds.
The truncation check sees nothing ahead of the snap, because the ramp is nearly straight and the
output has not moved yet. When a step spans the snap, Newton diverges. The BSIM-CMG model through
OSDI does no limiting, and ngspice starts each shorter step from the diverged solution, since OSDI
devices do not restore their last accepted state, so no shorter step converges either. More Newton
iterations (itl4) do not help, because the iteration diverges rather than converging slowly.

The step in the busy time is therefore set by the truncation check alone, and the DTC is busy for
about 2.5 ns on each rising reference edge and 1.5 ns on each falling one. Between them the step
grows to the largest step, so the largest step hardly matters: one cycle took about 2,500 steps, of
which only 200 to 300 fell in the 34 ns without DTC edges. The cost is about 10 ms an iteration for
the 700-odd kit devices of the core, whatever the step.

## Fix
The decks with the transistor DTC (the trim decks and the settling run) run trap with trtol 2,
chgtol 1e-17 and a 200 ps largest step, and once more with trtol 1 and a 100 ps step if that stops.
Decks with d_cosim set the trtol again through `xtrtol`, because ngspice drops it to 1 for XSPICE
devices. In the closed loop at 737.28 MHz (DTC of the redesign, gain 74) the first 3.5 reference
cycles took 9,734 steps and 38,842 Newton iterations, 515 CPU seconds on a busy machine: about 2,700
steps and 145 s a reference cycle, against about 10 s with the DTC stand-in. The DTC edges take 2,300
of those steps, and the 34 ns between them about 400.
