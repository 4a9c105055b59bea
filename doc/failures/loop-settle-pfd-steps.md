# Settling run: step control at the PFD events

## Seen
The settling run's fit puts the loop's static offset at +1.41, +3.68 and +0.91 ps at tt, ss and ff
(whole sign-off of commit 9261af6, transistors), while the `pfdcp` bench puts the balance of the same
PFD and pump at -0.27 ps at tt and +0.93 ps at ss near the lock voltage. The settling deck runs trap
with trtol 2, chgtol 1e-17, KLU and a 200 ps largest step, so we suspected that its step control
misses charge at the PFD and pump events.

## Balance testbench
We ran the `pfdcp` bench's balance deck at ss and 0.32 V (PFD and pump into a held vctrl, div 8 ps
either side of refd, charge read over each cycle) by hand on the schematic, commit 2154986. The balance
is the skew at which a cycle's net charge crosses zero, divider ahead positive. The fine reference is
1 ps steps, trtol 1 and reltol 1e-4, and "5 ps" is the `pfdcp` bench's own step control.

| deck | step control | balance, ps | accepted points |
|---|---|---|---|
| as in the bench | fine reference | +0.93 | 47689 |
| as in the bench | 5 ps | +0.93 | 9650 |
| as in the bench | settling deck | +0.99 | 2865 |
| as in the bench | settling deck, comb every 20 ps | +0.92 | 3265 |
| as in the bench, cycles of 38.46 ns | 5 ps | +0.81 | 57884 |
| refd through a 1 ns ramp and three inverters | fine reference | -35.66 | 40375 |
| same | 5 ps | -35.32 | 9864 |
| same | settling deck | -31.70 | 3044 |
| same | settling deck, comb every 10 ps | -36.03 | 3953 |
| same | settling deck, comb every 5 ps | -35.96 | 4714 |
| same | settling deck, 100 ps sine on 1 pF, gated on | -36.07 | 3287 |

The comb is a zero-valued PWL source on its own node with a corner every few picoseconds from 50 ps
ahead of each reference edge to 300 ps after it, and ngspice sets a breakpoint at each corner. With both
edges on corners of the source waveforms, as in the bench, the settling deck's options come within
0.06 ps of the reference, because each corner is itself a breakpoint. The ramp and three inverters
place refd's edge between breakpoints, as the DTC does in the loop. Its balance includes the chain's
own delay and lies 35 ps outside the skews run, so these rows compare step controls only. There the
settling deck's options moved the balance by +4.0 ps, and a comb of 5 or 10 ps brought it within
0.4 ps of the reference. With the divider moved 45 ps later, so that the balance falls inside the
skews, the reference gave +1.29 ps between the refd and div crossings, the 10 ps comb +1.17 ps and
the gated sine +1.29 ps. The settling deck's own options stopped on the time step in that variant,
inside the slow ramp at 15.9 ns.

These testbench decks are more fragile than the loop's. With the bench's drivers, the combs of 2, 5
and 10 ps and the gated sine stopped on the time step at `xb.enb` (the bias block's enable inverter)
between 12.5 and 36.5 ns, and so did the settling deck's options without a comb when vctrl was a
100 pF capacitor in place of the source. Only the 20 ps comb ran.

The bench's deck leaves out parts of the loop, so we tried them one at a time at 5 ps steps. A
38.46 ns cycle (the reference period) in place of 4 ns gave +0.81 ps against +0.83 ps for the same
deck at 4 ns. The idle current into vctrl is -0.16 nA, which moves the balance by -0.1 ps. The wire
loads of the core netlist on refd, div, up, upb, dn and dnb gave +0.86 ps, a 4-fin driver on div
(the loop's) +1.04 ps, and both with a fast refd (a 128-fin last stage, 20 to 80 % in about 2 ps as
the DTC's output) +1.4 ps, within about 0.5 ps because that balance too lies outside the skews.

## Settling runs
Two runs placed a window on every reference cycle, from 60 ps ahead of the earlier of refd and div to
250 ps after the later one. Refd comes from the accumulator's code on the trimmed DTC line and div
from the ideal loop model's time error of that cycle. A comb put a corner every 10 ps in each window,
or a gated sine limited the step there through its truncation error (commit 45b4ffd of the branch
`settle-pfd-steps`, not in the product; the sine with `COOT_COMB_KIND=guard`). The runs without them are the bench at commit 2154986. All are
`signoff sim signoff/coot.toml loop` on transistors.

| run | offset, ps | DTC range error | lock, ps | drift, ps | model agreement | accepted points | settling deck, CPU s |
|---|---|---|---|---|---|---|---|
| ss, as built | +3.682 | -0.185 % | 45.5 | 17.87 | 1.97 % | 61974 | 2422 |
| ss, comb every 10 ps | +3.677 | -0.186 % | 45.5 | 17.86 | 1.98 % | 65205 | 1894 |
| ss, gated sine | +3.678 | -0.185 % | 45.5 | 17.86 | 1.97 % | 62618 | 1917 |
| tt, comb every 10 ps | +1.403 | -0.094 % | 50.5 | 14.82 | 1.24 % | 67566 | 2520 |

Every run took 26 cycles at ss and 22 at tt. The comb and sine runs at ss ran side by side in 35
minutes of wall time, and the run as built and the tt run ran side by side later, on a busier machine,
in 52 and 53 minutes, so their CPU seconds can't be compared with the first two. The point counts can:
the comb adds 5.2 % and the sine 1.0 %. In the comb run 1105 of the 1214 corners fell on time points
(the rest lie past the run's end). The first window of 610 ps held 409 points in the run as built,
with no step above 10.3 ps, and 583 with the comb. The whole sign-off of commit 9261af6 gave +3.68 ps
at ss and +1.41 ps at tt.

## Cause
Not the step control at the PFD events. The loop's deck already takes steps of 10 ps or less through
these windows, because the DTC's snap and the PFD and pump edges hold the step back, and forcing them
shorter moves the offset by 0.005 ps and the range error by 0.001 %. In the balance testbench
the settling deck's options err only where refd's edge falls between breakpoints behind a slow ramp,
which the loop does not have.

The ss run less the ideal model rises from -0.9 ps to between 4 and 6.7 ps over cycles 5 to 17 and
falls back to 2 to 3.7 ps over the last five cycles, with a fit rms of 1.8 ps. A static offset alone
would climb to its value and stay there, so part of the fitted +3.7 ps is a difference in the step
response between the run and the model (the model agreement row gives 5.7 ps at cycle 10), which the
fit takes into the offset. A settling run started in lock, read without the fit, would tell the two
apart.

## Fix
None kept. The comb and the gated sine were taken out of the bench again, because neither moved a
figure and the comb costs 5 % more time points. The offset row stays as the fit gives it, +3.68 ps at
ss. To be tried next: a settling run started in lock at ss, and the balance deck with the DTC itself
driving refd.
