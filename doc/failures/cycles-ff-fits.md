# Cycles: the fits at ff under KLU, and band 0 too slow for the first deck

## Seen

With KLU and 1 Gohm node shunts at ff (0.735 V, -40 C), the ten-cycle bench's fits ran further than
with 10 Gohm shunts (`signoff sim bench/cycles.toml cycles --corner ff`, first run of the cost study).
Under KLU the operating point failed in three of the seven decks that ran: band 31 at 0.32 V, and the
DTC trim at gains 136 and 108. Gmin and source stepping failed with singular matrices at the ring's
stage nodes (`xvco.n3`, `xvco.xst3.npcn#di`) and at the DTC's ramp loads (`xdtc.xc10.nnc#di`), and the
transient operating point stopped at `xbias.na` or `xbias.enb`. The default solver found each of them by
dynamic gmin stepping, and the trim reached gain 107 (1351.4 ps for 1353.7 ps).

The band search then stopped with "4 rising edges after 4e-09 s, 5 needed: the ring did not start".
The ring had started. Band 0 at 0.32 V runs at 387.3 MHz at ff, -40 C (2.58 ns a period), so the 15 ns
deck held only four rising edges after the 4 ns of settling.

## Cause

At -40 C the off currents leave the ring, the bias block and the DTC's unselected nodes without a
defined DC state. A 1 Gohm shunt on every node is enough for the default solver's gmin stepping, and
KLU still fails on some of these decks. The band search was sized at tt, where band 0 runs at 415 MHz.

## Fix

At ff every deck takes 1 Gohm node shunts, then 100 Mohm (as in the DTC bench), each tried under KLU
first and then without it whenever the operating point fails. A fit that runs again at the finer step
starts from the solver that found its operating point. The first pair of the band search (bands 0
and 31) runs for 20 ns, and the error names a short run as well as a ring that did not start.

## The loop deck at ff

With these fits the ff run found its lock point (bands at 0.32 V: 0 at 387.2, 22 at 716.6, 23 at
730.6, 24 at 744.5 and 31 at 840.0 MHz; band 23 at 0.32619 V, 1075 MHz/V, pump code 4, DTC gain 107
for a range of 1351.4 ps), but the deck of the whole loop found no operating point under any of the
four settings. Every attempt reported singular matrices at the pump (`xcore.xcp.nprn#t`), at the DTC's
ramp loads (`xcore.xdtc.xc5.nnc#di`, `xcore.xdtc.nnfc#di`) or at the ring's stages, and the transient
operating point stopped at `xcore.xbias.enb` or `xcore.xbias.na`.

A hand copy of that deck started from zero (`uic`), with the supply and the enable ramped over 0.5 ns,
the kick moved to 0.6 ns and 1 Gohm shunts without KLU, ran its first 15 ns in 244 CPU seconds (3413
points). The ring started late (rising edges at 1.36, 4.61 and 6.02 ns) and then ran at 737.02 MHz
(1.3568 ns, the fit gave 1.3563 ns at this point), with vctrl held at 0.32621 V by its initial
condition. This is not in the bench yet. It also needs the placement to measure the VCO period on
edges after a time instead of by edge count, because the late start moves the count.

A second hand copy ran the whole one-cycle deck that way, with the period read on the five periods
after 8 ns. It placed the reference (divider edge 15.634 ns, period 1.3568 ns, 332 CPU seconds up to
the pause) and then stopped with "Timestep too small; time = 2.8395e-08, timestep = 3.39125e-23: cause
unrecorded" at 551.5 CPU seconds, before the first counted edge. The settling run's stop at ff in
its own note ended with the same words. So the ff loop on transistors has still not run a cycle.
