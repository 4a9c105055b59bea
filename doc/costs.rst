Simulation costs
================

Every bench runs ngspice on one thread, and the sign-off runs the benches side by side on the
machine's cores. The costs below are CPU seconds measured on this project's machine (8 cores, with
several benches running at once; the load changes a run's CPU time by up to a factor of two, as
below). They set the run
lengths and seed counts of the benches and the time of a CI run.

Unit costs
----------

.. list-table::
   :header-rows: 1

   * - Unit of work
     - CPU time
     - Where it was measured
   * - One VCO point (one band at one control voltage, reached from the point before it in one
       transient, its settling and one measured period)
     - 11.9 s at tt, -40 °C with two points rerun under Gear; 8.6 s at tt, 125 °C; 8.3 s at ff,
       125 °C; 12.8 s at ff, -40 °C (before the sweep, each point from its own operating point and
       kicked start: 20.1, 13.5 and 13.3 s)
     - ``vco`` bench, 64 points in one session (transistors)
   * - One reference edge of the DTC bench (whole DTC, bias, PFD input stage, 6 ps largest step)
     - about 21 s on a quiet machine; 27 s at ss and 37 to 40 s at ff with about one run a core;
       47 to 49 s at tt with about 14 runs on the 8 cores
     - ``dtc`` bench, 32-edge runs of seeds 1 to 5 at tt and of seeds 4 and 5 at ss and ff; a
       four-edge hand deck at tt, seed 3 (transistors)
   * - One reference cycle of the settling run, transistor DTC, bias, PFD, pump and filter
       (about 700 devices), behavioural oscillator and dividers
     - 93.8 s at tt (34 ms a step), 80.1 s at ss and 121.6 s at ff at pump code 5; 106.6 s at tt
       (3000 accepted and 940 rejected steps, 39 ms a step) and 83.2 s at ss at code 10; most of
       the steps in the DTC edges
     - ``loop`` bench at tt, 737.28 MHz, trap, trtol 2, chgtol 1e-17, 200 ps largest step, with
       five to eight runs on the 8 cores (transistors and behavioural oscillator and dividers)
   * - The settling run's fits: VCO band search and table, mmd, DTC trim
     - 1496 s at tt (three trim decks of two edges, 145 to 221 s each)
     - ``loop`` bench at tt
   * - One reference cycle of the whole loop on transistors (about 1220 devices, 16 ms a Newton
       iteration)
     - about 790 s without KLU; with KLU 675 to 711 s at tt and 527 s at ss, on a machine loaded
       with 10 to 14 runs on its 8 cores
     - ``cycles`` run at tt, two runs of five cycles; with KLU, one- and two-cycle cost runs of
       ``make cycles`` at tt and ss (``COOT_CYCLES``) (transistors)
   * - PFD, charge pump and bias bench
     - 14 to 16 min a corner (879, 873 and 966 s at tt, ss and ff), of which the three balance decks
       take about 6 min
     - ``pfdcp`` bench at tt, ss and ff (transistors)
   * - Divider bench: count run, 737.28 MHz chain, post-divider sweep
     - 823, 445 and 151 s at tt; 1381, 682 and 297 s at ss
     - ``mmd`` bench, 2 ps largest step (transistors)

A run's CPU time grows with the load on the machine: the same DTC edge costs about 21 s alone and
about 48 s with some 14 runs on the 8 cores. So every ngspice run of every bench first takes one of
as many core tokens as the machine has cores (lock files in the temporary folder, in
``bench/spicerun.py``), and the sign-off starts every bench and corner at once (``-j`` twice the
cores). One token is kept for each settling run that is still alive, up to three, since the
settling run is the longest chain: without that it waited behind the VCO and DTC benches, which come
before it in the limits.

The step count, not the largest step, sets the DTC's cost: on a four-edge deck at tt a 10 ps or
8 ps largest step took 7309 and 7467 steps against 7979 at 6 ps, while moving the delays by up to
1.6 ps more, and ``trtol`` 4 took 6790. Looser settings stopped on the time step (``trtol`` 7 at
11.4 ns, a 20 ps step at the first edge). About half of a DTC edge's steps fall in the rising edge
through the 17 cells and about a quarter in the falling edge.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a corner
     - Sizing
   * - ``loop``
     - tt, ss, ff
     - 10 to 14 min in the sign-off of commit e17428b (21 to 23 cycles); 25 to 30 cycles before the
       first check was foretold
     - transistor DTC; the ideal-DTC loop model foretells the first cycle at which the last ten
       errors lie within 90 ps and the last two groups of five within 18 ps of each other (0.9 of
       the lock rows), 22 at tt and 26 at ss, and the deck checks there and then every cycle, 30 at
       most; band search starts next to the band of the corner's earlier runs, the VCO table is two
       points about the lock voltage and the trim search starts at the corner's earlier trim
   * - ``hold``
     - tt, ss, ff
     - 7 to 15 min in the sign-off of commit e17428b
     - the settling bench's fits again, then 12 reference cycles of the settling deck started in
       lock, and a second run only where the first run's charges all have one sign; at ff the
       first step control stops 43 ns in and the second runs
   * - ``dtc``
     - tt, ss, ff
     - 11 to 16 min in the sign-off of commit e17428b
     - three fixed seeds side by side, as the core tokens allow; one to three one-edge trim probes
       that stop once tap16 has risen,
       a 32-edge run that reads every code, and a two-edge run at gain 0, a seed; ``make dtc-seeds``
       reads seeds 1 to 20 at one corner outside CI
   * - ``dtcslow``, ``dtcfast``
     - tt, ss, ff at two supplies each, at their crossings
     - 43 to 63 CPU s a point
     - one two-edge span run a seed (code 0, then 511) at gain code 255 or 0, seeds 1 to 3, on a
       testbench with an 8 ns reference high
   * - ``logic``
     - once
     - under 1 min
     - fifteen cases of the logic bench around the SV model, and the reset test
   * - ``vco``
     - tt, ss, ff at -40 and 125 °C
     - about 13 min cold, about 9 min hot
     - 64 points in one transient, down the bands at 0.20 V and up at 0.45 V; a point that stops
       on the time step runs alone under Gear and the sweep goes on from the next
   * - ``pfdcp``
     - tt, ss, ff
     - 14 to 16 min
     - the bias, static and dynamic decks in a chain, beside the mismatch deck and the three balance
       decks (5 ps largest step, which gave the balance within 0.05 ps of a 1 ps, trtol 1, reltol
       1e-4 run)
   * - ``cycles`` (``make cycles``)
     - no
     - about 137 min at tt and 109 at ss with KLU (fits 12 and 14 min); ff not run
     - ten cycles as two runs of five side by side, about 80 and 65 minutes of wall time
   * - ``mmd`` (``make mmd``)
     - no
     - 14 to 23 min
     - count run at 1.3 times the top band
   * - ``model``
     - tt, ss, ff
     - 25, 22 and 37 min at tt, ss and ff (1503, 1293 and 2233 CPU s in a whole sign-off; at ff the
       band points took 732 s and the step and line decks 271 s; the logic cases on the fitted model
       under 1 min)
     - 33 band points (every band that band search can select, two points 20 mV apart about its own
       lock voltage), one mismatch seed of the DTC from four probes, 20 charge kicks for the ring's
       sensitivity, the logic bench's 17 cases
   * - ``power``
     - tt
     - 23 min (1380 CPU s; 1786 s with a lead-in cycle)
     - one reference cycle of the whole chip on transistors from 3.6 ns after the first divider
       edge, averaged over a window that holds one of each event of a cycle

The latest whole sign-off, ``.ci/run`` on a clean clone of commit 0b2feaf, with an empty HOME and
CI=true, took 2253 s (37.6 minutes) on the 8 cores, SIGNOFF OPEN: setup and tests 29 s, the benches
2076 s and the faults' reruns 147 s. Two planted-fault settling runs (``make loop-gain-off`` and
``make loop-trim-off``) shared the cores with it. By each bench's own ``bench_cpu_s``, the settling
runs took 703, 654 and 878 s at tt, ss and ff, the runs in lock 453, 431 and 932 s, the DTC bench
881, 706 and 1004 s, the twelve span points 48 to 66 s each (661 s in all), the six VCO sweeps 186
to 333 s (1421 s in all), the model bench 512, 404 and 595 s, the power bench 336 s, the pump bench
207 to 245 s a corner and the logic bench 5 s, about 188 CPU minutes before the faults' reruns. No
bench ended at its time limit or on the time step. Decks that stopped on the time step ran again
under their next step control, as their benches provide: the run in lock at ff, the divider deck of
both settling benches at ff and two VCO points at ff, -40 C (band 21 at 0.20 V and band 4 at
0.45 V). Several DTC decks found no operating point under KLU and ran again without it.

The whole sign-off of commit e17428b (the DTC on its own reference, with the span rows), with the
same product files, took 2123 s (35.4 minutes) on the 8 cores, SIGNOFF OPEN: setup and
tests 26 s, the benches 1950 s and the faults' reruns 147 s. By each bench's own ``bench_cpu_s``,
the settling runs took 645, 589 and 811 s at tt, ss and ff, the runs in lock 450, 449 and 929 s, the
DTC bench 822, 684 and 940 s, the twelve span points 43 to 63 s each (618 s in all), the six VCO
sweeps 173 to 311 s (1314 s in all), the model bench 497, 386 and 560 s, the power bench 347 s, the
pump bench 190 to 225 s a corner and the logic bench 5 s, about 178 CPU minutes before the faults'
reruns. The commit before it (8aacb78) ran the same benches in 2369 s and stopped on the model
bench's spur position check at ss (model spur window failure note).

A whole sign-off, ``.ci/run`` on a clean clone of commit 1457f24, took 2646 s (44.1 minutes)
on the 8 cores: setup and tests 44 s, the benches 2416 s and the faults' reruns 184 s, with the
same figures as the run of commit 16fa298 below. No bench ended at its time limit or on the time
step. Some decks stopped on the time step and ran again under their next step control, as their
benches provide: the run in lock at ff (43 ns in), the divider deck and the trim deck at gain 107 at
ff in both settling benches, and two VCO points each in the ff and tt sweeps at -40 C.

A whole sign-off from a clean clone of commit 776fc7f (the ring's bias split, without followers)
took 2726 s (45.4 minutes) on the 8 cores, SIGNOFF OPEN. The sign-off of commit 3d2ca6a before it, with followers on
the ring's bias lines, took 2735 s (45.6 minutes) and ended SIGNOFF FAIL on one logic check of the
model at ss. By each bench's own ``bench_cpu_s`` in that run, the settling runs took 1162, 963 and
2379 s at tt, ss and ff (at ff the settling deck found no operating point under KLU and ran again
without it), the runs in lock 766, 613 and 1019 s, the DTC bench 1376, 1100 and 1543 s, the six VCO
sweeps 244 to 490 s (2112 s in all), the model bench 743, 621 and 976 s, the power bench 548 s, the
pump bench 352, 315 and 396 s and the logic bench 13 s, about 283 CPU minutes before the faults'
reruns (182 s).

A whole sign-off from a clean clone (commit 16fa298) took 2898 s (48.3 minutes) on the 8 cores:
setup and tests 47 s, the benches 2646 s and the faults' reruns 205 s. By each bench's own
``bench_cpu_s``, the settling runs took 1300, 1202 and 1499 s at tt, ss and ff, the runs in lock
764, 683 and 1236 s with their fits, the DTC bench 1494, 1167 and 1725 s, the six VCO sweeps 239 to
452 s (1939 s in all), the model bench 689, 576 and 1004 s, the power bench 558 s, the pump bench
421, 376 and 427 s and the logic bench 10 s, about 284 CPU minutes before the faults' reruns. The
same decks counted about half the CPU seconds that they counted in the sign-off of commit 3bae8d6
below (the settling run at tt 1300 against 2724 s, with the same 22 cycles and figures), whose
machine was busier. The counts are read from the processes, and the cause of the difference was not
traced, so wall time is the safer figure to compare.

A whole sign-off from a clean clone (commit 3bae8d6) took 4960 s (82.7 minutes) on the 8 cores:
setup and tests 94 s, the benches 4376 s and the faults' reruns 488 s. By each bench's own
``bench_cpu_s``, the settling runs took 2724, 2624 and 3275 s at tt, ss and ff (the settling decks
2336, 2275 and 2609 s for 22, 26 and 21 cycles), the DTC bench 3343, 2637 and 3733 s, the six VCO
sweeps 496 to 965 s (4014 s in all), the model bench 1503, 1293 and 2233 s with the coherent
budget's step and line decks, the power bench 1247 s, the pump bench 879, 873 and 966 s and the
logic bench 24 s, about 523 CPU minutes before the faults' reruns. With the pump bench's mismatch and
balance decks beside its chain, the faults' reruns fell from 846 to 488 s.

A whole sign-off from a clean clone (commit 9261af6) took 6021 s (100.4 minutes) on the 8 cores:
setup and tests 98 s, the benches about 5076 s and the faults' reruns 846 s. By each bench's own
``bench_cpu_s``, the settling runs took 2879, 2858 and 3512 s at tt, ss and ff (the settling decks
2426, 2465 and 2748 s for 22, 26 and 21 cycles), the DTC bench 3743, 2785 and 4011 s, the six VCO
sweeps 567 to 1090 s (4579 s in all), the model bench 1390, 1214 and 1859 s, the power bench
1222 s, the pump bench 911, 822 and 969 s and the logic bench 27 s, about 546 CPU minutes before
the faults' reruns. The pump bench grew by its three balance decks (about 6 CPU minutes a corner),
which run after its dynamic and mismatch decks, and the planted reset fault reruns the whole pump
bench at every corner, so the faults took 846 s against 523 s and the run passed the 100-minute aim
by 0.4 minutes. Since then the pump bench runs its mismatch and balance decks beside the chain of
its bias, static and dynamic decks, as the core tokens allow: alone at tt it took 281 s of wall time
for 820 CPU s, with the same figures. The sign-off above is the first with that change.

The sign-off before it, from a clean clone of commit f25827a, took 5215 s (87 minutes) on the 8 cores:
setup and tests 108 s, the benches 4582 s and the faults' reruns 523 s. By each bench's own
``bench_cpu_s`` (CPU of the process and its reaped children), the settling runs took 3009, 2861
and 3713 s at tt, ss and ff (the settling decks 2539, 2455 and 3173 s for 22, 26 and 21 cycles),
the DTC bench 3717, 3041 and 4073 s with three seeds, the six VCO sweeps 587 to 1026 s (4604 s in
all), the model bench 1533, 1236 and 2033 s, the power bench 1276 s, the pump bench 508 to 590 s a
corner and the logic bench 27 s, about 546 CPU minutes before the faults' reruns. The sign-off
before the settling run's first check was foretold took 4895 s and about 520 CPU minutes, with 25
to 30 settling cycles a corner in place of 21 to 26, but with fewer band points in the model bench
and the CPU read from ngspice's own count. Both are far from the 240 CPU minutes that the project
aims at. The DTC bench and the settling run with the transistor DTC are most of it: the DTC's
starved cells snap within a few picoseconds after a quiet ramp, and the kit needs steps of 1 to 4 ps
through every edge, in the bench and in every reference cycle of the settling run. The ten cycles on
transistors alone (about 137 CPU minutes at tt and 109 at ss with KLU) would not fit beside them in
100 minutes, so they stay a make target with the divider bench, and the rows they feed stand in the
pending list. The logic bench's cases run outside the core tokens (about 30 CPU seconds in all),
because in an earlier sign-off they queued behind the settling runs and the DTC seeds and passed the
bench's 30 minutes.

The kit's device charges are about 1e-16 C, far below ngspice's default ``chgtol`` of 1e-14 C, so the
truncation check never shortens the step at an edge and Newton then fails past it. With ``chgtol``
at 1e-17 the settling run takes a largest step of 200 ps between edges in place of 3 ps.
XSPICE devices force ``trtol`` to 1, so the decks with d_cosim set it again through ``xtrtol``.
