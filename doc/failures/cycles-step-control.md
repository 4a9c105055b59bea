# Cycles: looser step control stops the transistor decks

## Seen

The whole loop on transistors (tt, band 21 at 0.328 V, old DTC at gain 0, `chgtol=1e-17 trtol=3`,
`xtrtol=3`) took 114 CPU seconds for the 5 ns from 19.1 to 24.0 ns, in 1802 time points and 5813
Newton iterations. That is 19.6 ms an iteration, 83 % of it in device loading, on a machine running
eight ngspice processes. The largest step (27.1 ps, a fiftieth of a VCO period) was never reached.
The step stayed between 4 and 7 ps while the ring's internal nodes move and fell to about 1 ps for
the 40 ps after each edge of `outp`. Ten reference cycles (404 ns) would take about 2.5 CPU hours
at that rate.

The VCO with its loads alone (same band and control voltage, 16 ns, kicked start) sets the same
steps, so we tried the step settings on that deck first:

| options | accepted | rejected | iterations | frequency, MHz | result |
|---|---|---|---|---|---|
| trap, `chgtol=1e-17 trtol=3` | 3988 | 1257 | 16488 | 737.223 | ran |
| trap, `chgtol=1e-16 trtol=3` | 2933 | 1031 | 13053 | 737.182 | ran |
| trap, `chgtol=1e-16 trtol=3`, 8 ps largest step | 3049 | 936 | 12804 | 737.216 | ran |
| trap, `chgtol=1e-16 trtol=3 klu` | 2945 | 1035 | 13059 | 737.185 | ran |
| gear, `chgtol=1e-17 trtol=3` | 5813 | 1680 | 22890 | 737.184 | ran |
| gear, `chgtol=1e-16 trtol=7` | 3084 | 1030 | 13740 | 736.981 | ran |
| trap, `chgtol=1e-17 trtol=7` | 586 | 199 | 7860 | | stopped at 3.5 ns |
| trap, `chgtol=1e-15 trtol=3` | 117 | 45 | 1524 | | stopped at 0.75 ns |
| trap, `chgtol=1e-16 trtol=5` | 139 | 55 | 3786 | | stopped at 0.75 ns |
| trap, `chgtol=1e-17 reltol=1e-2` | 80 | 31 | 782 | | stopped at 0.75 ns |
| trap, `chgtol=1e-15`, 5 ps largest step | 1538 | 20 | 12910 | | stopped |

Every stopped run ended with `Timestep too small` at the first falling edge of `outp` (0.75 ns),
after a step of about 15 ps across it had driven `outp` to between 2 and 7 V. On the loop deck,
`trtol=7` with `xtrtol=7` stopped the same way at 4.1 ns (`ibn_vco`), and `klu` stopped at the
initial time point (`xvco.og`).

On the DTC trim deck (DTC at gain 128, 20.5 ns), `chgtol=1e-16` took 15815 iterations against 18565
and moved the delays at codes 0 and 511 by 0.1 and 0.8 ps. We then ran the whole bench at tt with
`chgtol=1e-16` everywhere. In the band search the deck of band 0 at 0.32 V stopped at 6.1 ns
(`xbias.enb`) and ran again at a 5 ps largest step. The fits took 684 CPU seconds (about 10 minutes
on two processes) and gave band 21, 0.32782 V, 812 MHz/V and DTC gain 143. The loop run then stopped
at 45.5 ns, 26 ns after the reference was placed, with "Too many iterations without convergence"
and then `Timestep too small` (18 minutes of run).

## Cause

The output edges of the ring and of the divider's first stage are about 15 ps long. A step that
reaches across such an edge leaves Newton on a wrong solution of the BSIM-CMG charges, and ngspice
then cuts the step to nothing. Only a charge tolerance of about a tenth of the device charges keeps
the step short enough there, and the same tolerance holds the step to a few picoseconds between the
edges, where the twelve hundred devices of the loop are all evaluated at every point.

## Fix

Looser settings buy at most a fifth of the iterations, and the loop does not survive the first of
them, so the cost stays with the step that the ring needs. The bench keeps trap with
`chgtol=1e-17 trtol=3`, `xtrtol=3` and the largest step of a fiftieth of a period, and each fit that
stops on the time step runs again at 5 ps.

The time is cut elsewhere. The fits run side by side on two processes, with the DTC trim beside the
band search, and the trim needs three decks instead of up to seven. The ten cycles run as two runs
of five at once, each started in lock. The second run's accumulator makes five additions in the
50 ps after the reset, ahead of the first divider edge, so it counts the same moduli and DTC codes
as cycles 6 to 10 of one long run. The CPU time stays the same, but the time that the bench takes
is about half.

With the redesigned DTC at tt (band 21, 0.32782 V, Icp code 5, DTC gain 143, from the fits of the
run above) the two runs of five gave:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| VCO periods | 28 | 28 | 29 | 28 | 28 | 29 | 28 | 28 | 29 | 28 |
| modulus | 28 | 28 | 29 | 28 | 28 | 29 | 28 | 28 | 29 | 28 |
| error, ps | -96.5 | -88.5 | -77.5 | -63.7 | -49.8 | -97.0 | -91.8 | -75.5 | -63.5 | -50.4 |
| step, uV | 244.0 | 224.7 | 198.2 | 165.4 | 131.6 | 244.9 | 232.8 | 193.6 | 164.7 | 133.0 |

so no count error and no sign error. Each run covered 211 ns and took 4287 and 4326 CPU seconds
(62022 and 60565 accepted points, 264425 iterations in the first), about 72 minutes side by side.
That is 20.5 CPU seconds a nanosecond, or 790 a reference cycle, and 390 for the start-up to the
placement of the reference.
