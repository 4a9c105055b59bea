# Cycles: no operating point for the VCO fit at ff

## Seen

At ff (0.735 V, -40 C) the band search of the cycles bench stopped in its second deck, band 31 at
0.32 V. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular
matrices at the stage nodes of the ring (`xvco.xst2.nncp`, `xvco.xst4.npcp`), and the transient
operating point stopped with `Timestep too small` at `vdd`. The deck of band 0 before it had stopped
on the time step at a 27.1 ps largest step and ran at 5 ps. Adding the VCO bench's `vntol=1e-5
gmin=1e-15` left the band 31 deck without an operating point (now at `xbias.enb`).

The same deck ran when the supply and the enable ramp from zero over 0.5 ns with `uic`, and the kick
moves to 0.6 ns, after the ramp. The ring was running by 1.5 ns (6 ns, 1111 points, 8.5 CPU
seconds).

## Cause

At -40 C the off currents of the kit's devices fall so far that the ring, the bias block and the
divider's dynamic nodes leave the DC matrix nearly singular, as in the divider's own bench at ff.
A ring has no stable DC point in any case, so the solver can only find its metastable point.

## Fix

The fits now run at ff with node shunts and a fallback without KLU (see the note on the ten-cycle
fits at ff). The whole-loop deck still finds no operating point there, and a ramped start by hand
stopped on the time step after the placement, so the ramped start of every deck, as the divider
bench has it, is still open.
