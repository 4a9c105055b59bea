# Settling run at ff stops on the time step after 16 cycles

## Seen
At ff (0.735 V, -40 °C) the settling run with the transistor DTC (gain 107, range 1351.8 ps, band 24,
pump code 10) found no operating point under KLU, ran without it, and stopped with "Timestep too
small" at 620 ns, 16.1 reference cycles in, after 38 minutes. By then the loop had gone from 288 ps to
-43 ps at cycle 10 and back to -34 ps at cycle 16, as at tt:

    288 233 163 93 46 11 -17 -33 -36 -43 -42 -42 -39 -36 -34 -34 (ps, cycles 1 to 16)

A rerun of the same deck stopped at the same time (619.919 ns, 1.5 ns after a reference edge, so inside
a DTC edge), and ngspice named no node ("Timestep too small; time = 6.19919e-07, timestep = 2.5e-22:
cause unrecorded"). The sign-off run from a clean clone stopped there again.

## Attempts
Each variant is the stopped deck with one change, run side by side on the loaded machine.

| change | outcome |
|---|---|
| `minbreak=1e-14` | stopped at 619.919 ns, the same point to the digit, so breakpoint spacing is not the cause |
| `xmu=0.4` | stopped earlier, at 158.8 ns, with the same message |
| node shunts 1 Gohm in place of 10 Gohm | ran past 620 ns to 657.6 ns, where it was stopped by hand |
| `trtol` 1 and a 100 ps largest step | ran past 620 ns to 676 ns, stopped by hand |
| `method=gear` | ran past 620 ns to 638 ns, stopped by hand |

## Cause
Not traced to a device. The step falls from 200 ps to 2.5e-22 s, which is thirteen cuts by eight, the
cut that ngspice makes when Newton fails to converge, and no node is named, so the failing check is a
device's own and not a node voltage. Any change to the step control or the shunts moves the
trajectory and with it the point where this happens, so a run passing 620 ns shows that the stop is
not forced by the circuit at that time, not that the deck can't stop elsewhere.

## Fix
The settling run's decks at ff take 1 Gohm node shunts (10 Gohm at tt and ss), the cheapest of the
three changes that ran on. A 1 Gohm shunt draws 0.7 nA from the loop filter, under 0.3 ps of phase
offset at the 60 µA pump. The settling run at ff with the pump at code 5 and the 1 Gohm shunts is the
test; its result is in the README.

## Result
The settling run at ff with the pump at code 5 and 1 Gohm shunts (`signoff sim` at ff) settled in 25
cycles: 59.7 ps over the last ten, drift 4.7 ps, 121.6 CPU seconds a cycle:

    288.0 258.9 217.8 170.6 133.1 99.3 64.5 37.1 20.5 -1.3 -15.2 -27.7 -37.3 -43.6 -50.2 -56.2 -54.6
    -59.0 -59.7 -57.4 -56.7 -56.0 -51.8 -52.5 -46.1 (ps, cycles 1 to 25)

The sign-off still voided that run: the divider fit's first attempt stopped on the time step and ran
again at a 20 ps step, as it does at ff, and the bench's note of the retry quoted ngspice's message,
which the sign-off reads as a failed simulation. The note now says that the deck stopped on the time
step and points to its log, which keeps ngspice's own words, as the VCO bench does for its Gear reruns.

The DTC trim deck at ff (gain 107, two edges) stopped on the time step in a whole sign-off of commit
2154986 (which was stopped before its end) and in the runs before it that followed the PFD's aligned
output stage. It ran again under the second step control (trtol 1, 100 ps largest step) in 348 CPU s
and gave a range of 1352.2 ps, against 1351.8 ps in the run above, so the fallback carries it.
