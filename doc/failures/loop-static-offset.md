# Settling run: static offset past the offset loop's reach

## Seen
The DTC fit of the settling runs (transistor bias, DTC, PFD, pump and filter, pump code 5, trim
code 16, no mismatch) put the loop's balance point at +6.56 ps at tt, +13.63 ps at ss and +2.42 ps
at ff in the whole sign-off of commit f25827a, with the divider edge ahead of refd. The offset loop
trims from code 16 with at least 15 steps either way, 0.34 ps a step at tt and 0.43 ps at ss, so it
reaches 5.1 ps at tt and 6.5 ps at ss. The `loop_offset` row (within 2 ps, which leaves room for the
arbiter's 2 ps) failed at tt and ss.

## Cause
The pump's steering pairs. Each branch switches its current between vctrl and the dummy with a pair
of switches driven by complementary PFD outputs, and qb lagged q by the flop's output inverter, so
upb and dnb lagged up and dn by 5.4 to 8.4 ps. Both switches of a pair are then off for a moment at
one edge, the source's drain node stores that current, and the stored charge goes into vctrl when the
UP switch turns on but into the dummy when the DN switch turns off. With ideal, aligned gate drives a
copy of the pump balances within -1.2 to +2.0 ps from 0.25 to 0.40 V at all three corners, and
each picosecond of skew between the pairs moves the balance by about 1.1 ps.

We measured the balance point directly, with the PFD and pump driving a held vctrl at the settling
run's lock voltage, refd and div from kit inverters, div 20 ps either side of refd, and the net
charge of one cycle interpolated to zero. As built it was +5.1, +11.0 and +2.5 ps at tt, ss and ff.
The pump's DC mismatch at the middle trim (0.33, 1.25 and 0.62 % in the same runs) accounts for
0.3, 1.4 and 0.4 ps of it, and the idle leakage into vctrl (0.18 nA) for 0.1 ps.

## Attempt 2: aligned steering drives
Variants of the PFD's output stage were run in the same testbench at the three corners, at 0.25 V,
the lock voltage and 0.40 V:

| output stage | tt | ss | ff |
|---|---|---|---|
| as built | 5.1 | 11.0 | 2.5 |
| cross-coupled inverters on the middle nodes | 1.7 | 5.4 | 1.6 |
| 16-fin final drivers as well | 2.3 | 5.5 | 0.4 and 0.9 at 0.25 and 0.40 V |
| slower first inverter on q, with the cross-coupled inverters | -2.0 | -2.2 | 0.6 |
| dummy switch driven by a local inverter of its partner, in the pump | -0.9 | 1.7 | -1.5 |
| odd stages on the DN path, so both pairs break at turn-on | 1.8 | 2.2 | 3.1 |
| pass gate on q (l = 42 nm) and the cross-coupled inverters | 0.5 | 2.5 | 0.7 and -0.4 at 0.25 and 0.40 V |

(ps at the lock voltage, divider ahead positive, 15 kohm reset RC; the ff runs at the lock voltage
that stopped on the time step in the bias block are given at the other two voltages.) The local-inverter and odd-stage variants moved
by 3 to 6 ps between 0.25 and 0.40 V, because the moment a switch turns on then depends on the
threshold against a source that follows vctrl. The pass gate stands in for the flop's output
inverter and keeps the spread over vctrl to about 2 ps, so it was kept (commit be6eb06). It made the
reset pulse 11 ps longer (121 ps at ss against the 120 ps row), and the reset RC went from 15 to
5 kohm, which gives 84.3 ps at tt and 111.6 ps at ss in the `pfdcp` bench.

With that output stage the balance is -0.5, +0.7 and +0.9 ps at the lock voltages. The `pfdcp`
bench now measures it at 0.20, 0.32 and 0.45 V (row `cp_balance`): +1.4, -0.3 and -2.5 ps at tt,
+4.6, +0.9 and -1.95 ps at ss, +1.8, +0.4 and -1.4 ps at ff. At ss the pump's DC mismatch runs from
2.1 % at 0.20 V to 0.6 % at 0.45 V.

Closed-loop runs of the settling deck started in lock at ss, read cycle by cycle without the fit,
rose to 13.6 ps over 14 cycles as built and to 5.6 ps with the pass gates (still with the 15 kohm
reset RC). At tt the same start rose to 2.7 ps. So the loop's offset sits 2 to 3 ps above the
testbench's balance at tt and ss. Two causes were ruled out. A bias current from an ideal source in
place of the bias block left the ss run unchanged to 0.1 ps. The DTC's delays along the run's own
code sequence, run on transistors at ss (gain 195, each code after its predecessor), carry up to
2.9 ps of nonlinearity, but taken through the loop's response and the same fit they account for
0.1 ps of the offset and 1.25 ps of the fit's rms.

The settling deck's step control is too coarse for this row. The testbench above, rerun at ss with the
settling deck's options (trap, trtol 2, 200 ps largest step, KLU), gave 7.8 ps against 10.9 ps
with 1 ps steps, trtol 1 and reltol 1e-4, and its charge slope came out 17 % high. With 5 ps steps
and the default trtol it gave 10.95 ps, so the `pfdcp` bench keeps those. A cycle's pump charge
is the difference of two currents of 70 uA over about 0.1 ns, and 0.1 fC of integration error
moves the balance by 1.5 ps. In this testbench the settling deck's options moved the balance down,
while the loop reads above the testbench, so the error depends on what else sets the step and its
sign there is not known. Either way the settling run can't resolve the 2 ps row without a finer step
around every PFD event, and the balance is judged in the `pfdcp` bench.

In the whole sign-off of commit 9261af6 the settling run's fit gives +1.41, +3.68 and +0.91 ps at
tt, ss and ff, so the `loop_offset` row still misses at ss, and `cp_balance` gives +1.39, -0.27 and
-2.48 ps at tt, +4.63, +0.93 and -1.95 ps at ss, +1.77, +0.42 and -1.36 ps at ff at 0.20, 0.32 and
0.45 V, missing at tt and ss.

## Attempt 3: a pump that stays flat over vctrl
We split the balance into a DC part and a dynamic part. DC operating points at code 5 and trim 16,
with vctrl held, showed the trim legs' current following vctrl, because their diode sits at
vds = vsg while the legs sit at about vdd - vctrl. That is 1.1 % of Icp at ss and 0.20 V, and the
off legs of the code DAC leak about as much at 125 C. Trim legs and their diode at 84 nm moved the
mismatch by 0.2 % only. A copy of the off legs in the replica shifted the mismatch by about -0.9 %
at every vctrl without changing its slope, so it was not kept. A copy of the middle trim in the
replica (a 67-fin diode fed by a quarter unit, and 16 trim fins beside a 16-fin replica source)
brought the mismatch at ss to +0.65 % at 0.20 V and -0.05 % at 0.45 V, against +2.14 and +0.60 %
as built. At tt it became -0.63 to -0.93 % and at ff -0.45 to -0.83 %.

The dynamic part was measured with the `pfdcp` balance testbench on copies of the pump at ss, run
by hand (transistors, ps, divider ahead positive):

| pump | 0.20 V | 0.32 V | 0.45 V |
|---|---|---|---|
| as built (whole sign-off, commit 9261af6) | +4.63 | +0.93 | -1.95 |
| trim legs and their diode at 84 nm | +4.39 | +0.48 | -2.32 |
| 16-fin complementary device beside each switch | +8.42 | +1.30 | -0.46 |
| trim copy in the replica | +1.48 | -1.62 | -3.42 |
| same, make-before-break drive from NOR and NAND pairs in the pump | -0.19 | -3.78 | -5.66 |
| same, slvt switches | +3.01 | -1.42 | -3.89 |
| same, 16-fin switches | +0.90 | -4.13 | -7.86 |
| same, vdum from an ideal follower | -0.64 | -1.96 | -2.07 |
| same, two-stage buffer with one common-source output | +1.11 | -1.65 | -2.53 |
| same, buffer with one output device for each input pair | -1.18 | -1.91 | -1.62 |

The 16-fin switches also cut the current at code 31 to between 185 and 306 uA over 0.20 to 0.45 V
at ss, so smaller switches were out in any case. The ideal follower showed that the offset of the dummy buffer was the larger
part of the spread, at about 0.3 ps a millivolt (see the note on the pump's dummy-node offset). The
buffer with an output device for each input pair was kept.

That left the balance about 1.5 ps below zero at tt and ss (-1.04 to -1.92 ps at tt with the ideal
follower), so the replica's trim copy was cut from 16 to 13 fins. The middle trim then sits 1.1 %
above balance in DC, and the balance is centred. The `pfdcp` bench on this pump (commit faaa4cf of
a branch that was later lost) gave:

| corner | 0.20 V | 0.32 V | 0.45 V | cp_mismatch |
|---|---|---|---|---|
| tt | +0.11 | -0.31 | -0.41 | +0.70 % |
| ss | +0.72 | -0.01 | +0.13 | +1.90 % |
| ff | +0.87 | +0.06 | -0.28 | +0.90 % |

Every other row of the bench stayed met at the three corners, and the pump's range (icp_min,
icp_max) and the trim range moved by less than 1 % at tt and ss.

The settling run at ss with this pump fitted a static offset of +2.84 ps, against
+3.68 ps in the whole sign-off of commit 9261af6, with lock at 46.3 ps, drift 17.7 ps and a DTC
range error of -0.160 %. The run locked at 0.326 V, where the `pfdcp` testbench puts the balance at
-0.01 ps, so the settling deck still reads about 2.8 ps above it, as it did before this attempt.
The `loop_offset` row still misses at ss, and what is left was put down to the settling deck's step
control, which the note on the settling run's step control later ruled out. The settling run was not repeated at tt and ff.

This pump was held back at first. The model bench at ss on its fitted figures (pump mismatch 1.90 %
against 2.14 %) failed the `model_logic` row: the logic case `channel_change` read the offset trim
at 11 against a balance of 14.1, 0.1 code past the case's limit of 3 codes, because the offset
loop's trim walked by up to 3 codes about its balance in lock (see the note on the trim's walk).

Once the offset loop tracked with a count to 32, the pump went into the product. Its netlist was
rebuilt from the description above, because the branch that held it was lost (commit 8241c3b, the
merge a25370d). The `pfdcp` bench (`signoff sim`, transistors) gave a balance of -0.14, -0.37 and
-0.36 ps at tt, +0.66, +0.04 and +0.10 ps at ss and +0.80, +0.19 and +0.11 ps at ff at 0.20, 0.32
and 0.45 V, with `cp_mismatch` 0.70, 1.90 and 0.90 % and every other row met. On the merge, the
settling runs gave a static offset of +0.92, +2.84 and -0.01 ps at tt, ss and ff, and the model
bench's logic cases passed at all three corners.

## Still open
The settling run reads about 2.8 ps above the balance deck at ss, 1.3 ps above it at tt and 0.2 ps
below it at ff, so `loop_offset` still misses at ss. The off legs of the code DAC leak at 125 C,
about 0.9 % of Icp at ss at every vctrl, where they and the trim copy's deliberate 1.1 % make up the
1.9 % `cp_mismatch` at ss.
