Simulation costs
================

Every bench runs ngspice on one thread, and the sign-off runs the benches side by side on the
machine's cores. The costs below are CPU seconds measured on this project's machine (8 cores, with
several benches running at once, so a quiet machine is up to a third faster). They set the run
lengths and seed counts of the benches and the time of a CI run.

Unit costs
----------

.. list-table::
   :header-rows: 1

   * - Unit of work
     - CPU time
     - Where it was measured
   * - One VCO point (one band at one control voltage, kicked start, one settling and three measured
       periods)
     - 23.1 s at -40 °C with two Gear reruns; 8.6 to 13.6 s at 125 °C (five measured periods)
     - ``vco`` bench at tt, 64 points in one session (transistors)
   * - One reference edge of the DTC bench (whole DTC, PFD input stage, 6 ps largest step)
     - 26 to 42 s
     - ``dtc`` bench at tt, ss and ff, seeds 1 to 3 (transistors)
   * - One 38.46 ns reference cycle of the whole DTC on its own
     - 49 s at a 10 ps largest step, 81 s at 6 ps (delays within 1.2 ps)
     - hand deck at tt, seed 1, gain 217 (transistors)
   * - One reference cycle of the settling run, transistor DTC, bias, PFD, pump and filter
       (about 700 devices), behavioural oscillator and dividers
     - 99 s on a quiet machine, 145 to 170 s loaded; about 2700 steps, 2300 of them in the DTC edges
     - ``settle`` run at tt, 737.28 MHz, trap, trtol 2, chgtol 1e-17 (transistors and behavioural
       oscillator and dividers)
   * - One time step of the settling run with the DTC stand-in
     - 5.4 to 8.7 ms
     - ``loop`` bench at tt
   * - One reference cycle of the whole loop on transistors (about 1220 devices, 16 ms a Newton
       iteration)
     - about 790 s
     - ``cycles`` run at tt, two runs of five cycles (transistors)
   * - PFD, charge pump and bias bench
     - 4 to 5 min a corner
     - ``pfdcp`` bench at tt, ss and ff (transistors)
   * - Divider bench: count run, 737.28 MHz chain, post-divider sweep
     - 823, 445 and 151 s at tt; 1381, 682 and 297 s at ss
     - ``mmd`` bench, 2 ps largest step (transistors)

Sizing
------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a corner
     - Sizing
   * - ``vco``
     - tt, ss, ff at -40 and 125 °C
     - about 25 min cold, about 10 min hot
     - 64 points in one session; points that stop on the time step run again with Gear
   * - ``dtc``
     - tt, ss, ff
     - 48 to 74 min
     - three fixed seeds in parallel, two one-edge trim probes and a 32-edge run that reads every
       code
   * - ``pfdcp``
     - tt, ss, ff
     - 4 to 5 min
     - one session
   * - ``loop``
     - tt, ss, ff
     - 15 to 25 min
     - DTC stand-in, settled by count, 20 to 35 reference cycles
   * - ``settle`` (``make settle``)
     - no
     - 60 to 100 min
     - the settling run with the transistor DTC; 35 cycles at 100 to 170 s
   * - ``cycles`` (``make cycles``)
     - no
     - about 158 min
     - ten cycles as two runs of five side by side, 80 minutes of wall time
   * - ``mmd`` (``make mmd``)
     - no
     - 14 to 23 min
     - count run at 1.3 times the top band

A CI run comes to about 360 CPU minutes, against the 240 that the project aims at, and takes about
an hour on 8 cores. The DTC bench and the cold VCO sweeps dominate. The two transistor runs that
would carry the closed loop on transistors, the settling run with the transistor DTC and the ten
cycles, cost one to two and a half CPU hours a corner, because the DTC's starved cells snap within a
few picoseconds after a quiet ramp and the kit needs steps of 1 to 4 ps through every edge. They are
make targets until their cost comes down, and the rows they feed stand in the pending list.

The kit's device charges are about 1e-16 C, far below ngspice's default ``chgtol`` of 1e-14 C, so the
truncation check never shortens the step at an edge and Newton then fails past it. With ``chgtol``
at 1e-17 the settling run with the DTC stand-in takes a largest step of 100 ps in place of 3 ps.
XSPICE devices force ``trtol`` to 1, so the decks with d_cosim set it again through ``xtrtol``.
