# Settling run at ff stops on the time step after 16 cycles

## Seen
At ff (0.735 V, -40 °C) the settling run with the transistor DTC (gain 107, range 1351.8 ps, band 24)
found no operating point under KLU, ran without it, and stopped with "Timestep too small" at 620 ns,
16.1 reference cycles in, after 38 minutes. By then the loop had gone from 288 ps to -43 ps at cycle
10 and back to -34 ps at cycle 16, as at tt:

    288 233 163 93 46 11 -17 -33 -36 -43 -42 -42 -39 -36 -34 -34 (ps, cycles 1 to 16)

The bench then started again from zero with trtol 1 and a 100 ps largest step, which would have
passed its own limit, and that run was stopped by hand.

## Cause
Not traced. A rerun of the same deck stopped at the same time (619.919 ns, 1.5 ns after a reference
edge, so inside a DTC edge), and ngspice named no node ("Timestep too small; time = 6.19919e-07,
timestep = 2.5e-22: cause unrecorded"); it cost 4477 CPU seconds on the loaded machine. The sign-off
run from a clean clone stopped there again. At ff every deck of the loop bench has needed more help
than at tt (a node shunt, a shorter mmd step, no KLU).

## Fix
None yet for the stop. The settling deck now runs under its first step control only, so a stop costs
one run and not two, and the bench logs the time errors that the stopped run reached. The lock rows
at ff stay in the pending list. A shorter time step through the DTC edges at ff
(trtol 1) is the next thing to try, at about twice the cost.
