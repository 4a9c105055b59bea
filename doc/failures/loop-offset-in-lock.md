# Settling run: the static offset read in lock

## Seen
The settling run starts from the lock voltage with the divider edge 288 ps ahead of refd and fits a
DTC range error and a static offset to the run less the ideal-DTC loop model. Rerun at ss with
`signoff sim signoff/coot.toml loop --corner ss` on commit 9379c44 (transistors), it gave again an
offset of +3.682 ps against the ±2 ps of `loop_offset`, a range error of -0.185 %, lock 45.5 ps,
drift 17.87 ps and a fit rms of 1.81 ps. Its lock voltage is 0.3257 V, with gain 195 and 69.81 uA
of pump current. The bench took 1109 CPU s, 978 s of it in the settling deck. The `pfdcp` balance
testbench puts the same PFD and pump at +0.93 ps at 0.32 V. Earlier in-lock runs (see "Settling
run: static offset past the offset loop's reach", attempt 2) sat 2 to 3 ps above that testbench.

## In-lock run
We copied that run's settling deck and moved the reference source (and the PFD release with it)
289.32 ps earlier, so the first cycle starts on the ideal loop's lock position. Everything else is
the bench's: vctrl and the filter's inner node at 0.3257 V, gain 195, pump code 5, trim 16, trap with
trtol 2, chgtol 1e-17, KLU and a 200 ps largest step. The run saves the filter's inner node as well,
so each cycle's charge is C1·v(nz) + C2·v(vctrl) (468 pF and 31.2 pF) read half a period either side
of its edges. The deck is a generated copy with the d_cosim divider and is not kept in the repository.
It is remade from the bench's `settle.sp` by moving `Vref`'s delay and `Vprst`'s release by
-289.32 ps and replacing the control block with one `tran` to 27.5 reference periods after the
first reference edge.

With an ideal DTC the error of a cycle is the truncated part of the residue,
q = (r mod 2048) / 2048 × T_VCO / 512 (0 to 2.65 ps), and the ideal loop locks with the mean of q
(1.32 ps) taken out. The ideal column below is the bench's ideal loop model (its unit step response)
answering the sequence of q from that lock position. The first cycle read -1.30 ps against -1.32 ps.

| cycle | code | error, ps | ideal, ps | run less ideal, ps | charge, fC |
|---|---|---|---|---|---|
| 0 | 511 | -1.30 | -1.33 | +0.03 | +0.122 |
| 1 | 329 | -0.66 | +0.71 | -1.37 | +0.094 |
| 2 | 146 | +0.89 | +0.04 | +0.85 | +0.033 |
| 3 | 475 | -0.49 | -0.63 | +0.15 | +0.079 |
| 4 | 293 | -0.24 | +1.36 | -1.60 | +0.076 |
| 5 | 110 | +1.76 | +0.66 | +1.10 | +0.007 |
| 6 | 439 | +0.38 | -0.07 | +0.45 | +0.044 |
| 7 | 256 | -3.19 | -0.80 | -2.39 | +0.258 |
| 8 | 74 | +2.44 | +1.20 | +1.24 | -0.024 |
| 9 | 403 | +1.26 | +0.50 | +0.76 | +0.022 |
| 10 | 220 | +2.46 | -0.26 | +2.71 | -0.031 |
| 11 | 37 | +0.09 | -0.97 | +1.06 | +0.060 |
| 12 | 367 | +2.02 | +1.07 | +0.95 | -0.003 |
| 13 | 184 | +3.16 | +0.36 | +2.80 | -0.069 |
| 14 | 1 | +0.09 | -0.38 | +0.47 | +0.062 |
| 15 | 330 | -0.38 | -1.09 | +0.70 | +0.080 |
| 16 | 148 | +3.82 | +0.98 | +2.84 | -0.108 |
| 17 | 477 | +2.31 | +0.28 | +2.03 | -0.024 |
| 18 | 294 | -0.14 | -0.45 | +0.32 | +0.070 |
| 19 | 111 | +1.72 | -1.16 | +2.88 | +0.009 |
| 20 | 441 | +2.91 | +0.94 | +1.97 | -0.055 |
| 21 | 258 | -0.20 | +0.24 | -0.44 | +0.075 |
| 22 | 75 | +2.13 | -0.49 | +2.62 | -0.008 |
| 23 | 404 | +0.76 | -1.19 | +1.95 | +0.035 |
| 24 | 222 | +4.70 | +0.93 | +3.77 | -0.167 |
| 25 | 39 | +2.45 | +0.23 | +2.22 | -0.023 |
| 26 | 368 | +1.09 | -0.50 | +1.59 | +0.028 |

(in-lock run, 27 reference cycles, transistors, 925 CPU s. A 16-cycle run of the same deck, 561 CPU
s, gave the same errors to 0.01 ps over its cycles.)

The run less the ideal model climbs as a static offset b would, as b times one less the ideal step
response, which reaches 1 at cycle 14 and overshoots to 1.15 by cycle 22. Over cycles 22 to 26 the
error averages +2.23 ps and the run less the model +2.43 ps, which is about +2.1 ps once the
overshoot is taken out. A least-squares fit of b over all 27 cycles gives +1.54 ps with 1.20 ps rms
left. Most of that rms is the DTC's nonlinearity along the codes (code 256 reads 2.4 ps early,
codes 184 and 222 up to 3.8 ps late), which also weighs on any mean over a few cycles.

The charge reads the balance without the DTC's nonlinearity and without the loop's dynamics. A
line through the charge and error of all 27 cycles crosses zero at +1.63 ps, with a slope of only
45.8 uA. The mean charge falls from +0.089 fC over cycles 0 to 7 to +0.012 fC over cycles 8 to 15
and -0.020 fC over cycles 16 to 25, so the loop reaches its balance near cycle 15 and then
overshoots, with no drift left.

## The step run's charge
The same charge, rebuilt for the bench's settling run from its saved vctrl through R1 and C1, falls
on two straight lines (ss bench run, transistors):

| cycles | divider | slope, uA | zero charge at, ps |
|---|---|---|---|
| 0 to 14 | ahead by 4 to 288 ps (DN pulse) | 68.65 | +2.53 |
| 15 to 25 | behind by 7 to 46 ps (UP pulse) | 69.84 | +0.28 |

The ideal model charges 69.81 uA with no offset on both sides. Taken through the ideal loop, the
charge of each cycle beyond the ideal pump reproduces the run less the model (a rise to 4.8 ps at
cycle 13 and a fall to 1.6 ps at cycle 25, against 6.4 and 1.8 ps), and the bench's fit then gives
+3.46 ps of its +3.68 ps. Cycles 0 to 14 alone give +3.39 ps of that. Within them the DN current,
1.7 % below the UP current against 1.25 % in the DC operating point, gives +1.54 ps, and the DN
side's zero at +2.53 ps gives +1.85 ps.

## Balance testbench variants
To see why the loop's balance reads above the testbench, the `pfdcp` balance testbench was run by
hand at ss and 0.3257 V with the loop's parts put in one at a time. The balance is read as the loop
reads it, as refd less div at the vdd/2 crossings where a cycle's charge crosses zero, and also at
the PFD's inner clocks (rclk less dclk, after the two input inverters, where the arbiter compares).

| testbench (ss, 0.3257 V, transistors) | skews, ps | vdd/2, ps | inner clocks, ps | refd / div 20-80 %, ps | CPU s |
|---|---|---|---|---|---|
| as in the bench | ±8 | +0.84 | +0.86 | 4.9 / 4.8 | 42 |
| vctrl on the loop filter | ±8 | +0.81 | | | 44 |
| div from the loop's driver (500 ohm, 4 fins) and wire load | ±8 | +0.71 | | | 42 |
| core wire loads on up, upb, dn, dnb and the bias lines | ±8 | +0.77 | | | 42 |
| refd from the DTC (gain 195, code 0) | ±10 | +1.85 | | | 199 |
| all four | ±10 | +1.60 | | | 224 |
| as in the bench | ±1.5 about balance | +1.15 | +1.11 | 5.1 / 5.1 | 42 |
| refd from the DTC | ±1.5 about balance | +2.12 | +1.12 | 1.7 / 4.5 | 191 |
| all four | ±1.5 about balance | +2.16 | +1.08 | 1.5 / 4.8 | 211 |

Near balance the charge is flatter than the ±8 ps points show, with a slope of 28 to 31 uA within
about a picosecond of it and 67 to 68 uA beyond 4 ps, so the bench's ±4 ps interpolation reads
about 0.3 ps low there. The testbench of the DTC row is kept as "PFD and pump balance point with
refd from the DTC" (it reran at +2.18 ps at vdd/2 and +1.19 ps at the inner clocks in 245 CPU s,
so its step control repeats to about 0.07 ps).

Against the fine testbench curve every cycle of the in-lock run lies 0.72 ps later (sd 0.13 ps,
the same over cycles 0 to 7 and 16 to 26), which puts the loop's balance at +1.9 ps at vdd/2. An
8-cycle rerun of the in-lock deck that saves rclk and dclk (303 CPU s, transistors) reads the
inner clocks 0.96 ps below the vdd/2 crossings and lies within 0.25 ps (sd 0.13 ps) of the
testbench curve there, on the early side.

## Cause
Most of the fitted +3.68 ps is a step-response difference. While the divider leads by more than a
few picoseconds, the pump's DN side delivers charge as if the balance sat at +2.5 ps and with 1.7 %
less current than the UP side, and the ideal model, which has neither, leaves that charge for the
fit's offset term. In lock the loop balances at +1.6 to +1.9 ps.

The 0.7 to 1.0 ps between the loop and the testbench at ss comes from where the time error is read.
The DTC drives refd with an edge of 1.5 to 1.9 ps (20 to 80 %) against 4.5 ps on div, while the
testbench's kit inverters give both about 5 ps. Counted from the vdd/2 crossing, the PFD's input
inverters pass the fast edge about a picosecond sooner than the slow one. The pump's charge is
the same, as the inner-clock readings show (+1.12 ps with the DTC, +1.11 ps without). The filter,
the divider's driver and the wire loads each moved the balance by less than 0.15 ps.

## Fix
The static offset is now read by its own bench, `hold`, which runs the settling deck started in lock
and takes the zero of the line through each cycle's charge against its time error. The windows run
from a quarter period before each source edge to three quarters after it, so they tile the run, and
the charge that the simulator's node shunts draw from the filter is added back (estimated at about 0.5 ps
at ff with its 1 Gohm shunts). A run whose charges all have one sign reads its zero by extrapolation, which
read 2.65 ps for a 3 ps offset in a loop model with the pump's flatter slope near balance, so it runs
again from the balance it read. The step run still prints its fitted offset as `fit_offset_ps`.

On the product with the flat pump the `hold` bench reads +0.19, +0.82 and -0.01 ps at tt, ss and
ff, each from one run, in the whole sign-off of commit 16fa298 (transistors), against +0.92, +2.84
and -0.01 ps from the step run's fit. At ff the run stopped on the time step 43 ns in under the
first step control and ran under the second (trtol 1, 100 ps), which took 944 CPU s. The ss figure agrees with the balance testbench at the lock voltage (+0.04 ps) plus the 0.7 to
1.0 ps of the DTC's faster edge found above. With the pump trim 11 codes above the middle one
(`make loop-trim-off`, a test patch on a copy of the tree) the bench read +4.82 ps at tt after a
second run, because the first run's charges all had one sign, and the row failed as it must.
