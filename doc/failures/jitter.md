# Jitter: the ring VCO's bias noise

The jitter row (5 ps rms from 10 kHz to 13 MHz at 737.28 MHz) is an estimate. The model bench now
splits the ring's noise in two. The stages' own devices go through the impulse sensitivity (ISF): the
ring is held at eight points of its cycle with its gate lines held for AC, `.noise` gives the current
into p1 there, and small charge kicks into p1 in a transient give the ISF. Every device outside the
stages (bias block, fixed current, vbn/vbp diodes, band switches, V-to-I) reaches all four stages at
once through the gate lines, so its noise is taken on the lines, summed with the sign of each line's
gain and referred to vctrl, and goes through Kv and the loop's error transfer like the filter
resistor. Attempts 1 to 3 below predate that split and used the ISF for every device. Everything
below is at tt, 25 C, band 21, Icp code 5, with the ring locked near vctrl 0.328 V.

## Seen (attempt 1)
The model bench at tt (`signoff sim signoff/coot.toml model --corner tt`) gave 8.01 ps. The ring's
row, "VCO (ring devices, impulse sensitivity)", was 7.49 ps (87 %), against a budget of about 3.1 ps.
The loop filter resistor gave 1.70 ps, PFD and pump 1.55 ps and the DTC's deterministic error
1.39 ps. A 12 mW ring with 7.5 ps behind a 1.1 MHz loop implies a figure of merit near 145 dB, so
we looked for a few devices rather than the ring's own switching.

## Cause
We reran the eight held-point decks with a per-device summary (`noise ... 1`), which gives every
device's share of the noise into p1, and put each group's share through the budget's own VCO
arithmetic (`vco_density`, loop and band unchanged). The group rows add in squares to within 5 % of
the full row.

| group | budget row, ps | share of row | 1/f part alone, ps | through Kv, ps |
|---|---|---|---|---|
| fixed current (OTA NNa/NNb/NPa/NPb, NNibn, NPfix, Rfix, NPfm) | 4.20 | 35 % | 0.25 | 9.6 |
| bias block (its noise on `ibn_vco`) | 4.05 | 32 % | 0.24 | 9.2 |
| band switch pass devices | 2.91 | 17 % | 0.00 | 4.5 to 6.6 |
| vbn/vbp diodes (NNdio, NNmir, NPdio) | 2.46 | 12 % | 0.35 | 6.9 to 12.8 |
| vctrl V-to-I (NNvi, Rdeg, NPvq, NPvm) | 1.40 | 4 % | 0.06 | 3.0 |
| starving legs | 0.67 | 1 % | 0.12 | 1.4 to 1.5 |
| ring inverters, latches, load capacitors | 0.18 | 0 % | 0.02 | 0.1 |

The ring's own devices give under 1 ps in the budget's arithmetic. The noise comes from the bias chain, whose current is
multiplied 134 times from the 20-fin vbn diode into the band-21 legs, and from the 2-fin band
switches, whose resistance sits in series with the legs' gate lines. The largest single devices are
the bias block's `np2` and `rref` (2.4 and 2.2 ps) and the switches of band bit 4 (1.9 and 1.7 ps).
In the budget's arithmetic nearly all of it is thermal noise. The 1/f corner is near 200 kHz for
the fixed current and the bias block and near 1.5 MHz for the diodes, and half of the row accrues
from 0.3 to 1 MHz, just below the loop's 1.1 MHz bandwidth.

The ibn diode carries 10 uA and sits at 20 nV/rtHz. The fixed current copies that voltage across
Rfix, so the reference's noise reaches the ring as a relative current noise of about 7e-8 /rtHz.

### The budget's arithmetic understates the bias chain
Every source in the bias chain and in the switches reaches all four stages at once. The injections
into the eight nodes are then copies of one another shifted by an eighth of a period, and their sum
reaches the phase through the cycle mean of isf times the signed gain alone. The budget instead
treats each node's noise as independent, weighs the flat part as white noise folded from every
harmonic, and takes the low-frequency excess through the mean of isf times the root of the density,
which drops the gain's sign.

The ISF passes a check on this. An AC run of the eight held-point decks gives the gain from vctrl
into p1 at each phase (+10.1 mA/V near p1's rising crossing, -12.6 mA/V half a period later), and
-8 f0 mean(isf g) gives Kv = 745 MHz/V, where the band-21 points give 774 MHz/V. The budget's way of
weighing slow noise (unsigned, eight independent nodes) gives 48 MHz/V for the same gain.

The last column of the table refers each group to an equivalent noise at vctrl (its density into p1
over the vctrl gain squared, at the two phases of largest gain) and takes it through the measured
Kv, the error transfer and the same band. For the sources behind vbn the two phases agree exactly,
as they should. The ranges show the groups that feed only one of vbn and vbp. On this reading the
ring's row is 16 to 20 ps, and the 1/f part is a quarter of the fixed current's and most of the
diodes'. Both readings name the same devices. The budget's VCO row is therefore not an upper
estimate for noise in the bias lines, and its arithmetic for common sources needs the signed,
coherent sum.

## Attempt 2
We changed a copy of the VCO netlist only in its bias chain and band switches, and reran the model
bench's VCO point, kick and held-point decks (`measure_isf`) on the model run's tt cells netlist with
the VCO subcircuits replaced.

| device | product | attempt 2 | reason |
|---|---|---|---|
| NPfix, NPfm / Rfix | 100 fins / 1.3 kohm | 800 fins / 162.5 ohm | 2 mA fixed current, relative thermal noise down 8 times |
| NNa, NNb / NPa, NPb / Rtail | 8 / 4 fins / 4 kohm | 64 / 32 fins / 500 ohm | OTA noise is referred to the 0.33 V across Rfix |
| Ccc | 100 fF | 800 fF | eight times the OTA and NPfix conductance |
| NNvi, NPvq, NPvm / Rdeg | 40 fins / 800 ohm | 320 fins / 100 ohm | V-to-I scaled with the fixed current, Kv kept |
| NNdio, NNmir / NPdio | 20 / 40 fins | 160 / 320 fins | mirror ratio into band 21 from 134 to 17 |
| NNpass, NPpass | 2 fins | 32 fins | gate-line resistance |
| Rflt, Cflt (new) | none | 100 kohm, 5 pF | RC on the OTA's ibn input, pole 320 kHz |

Every ratio stays, so the bands do not move. The filter is outside the vctrl path, so the loop sees
no phase from it. The vctrl path's own nodes carry eight times the conductance, which moves their
poles up (not measured).

| figure | product | attempt 2 |
|---|---|---|
| band 21 at vctrl 0.20 / 0.3198 / 0.45 V | 666.52 / 730.92 / 831.71 MHz | 666.58 / 730.95 / 831.81 MHz |
| Kv, 0.20 to 0.3198 V / 0.3198 to 0.45 V | 537.5 / 774.2 MHz/V | 537.3 / 774.7 MHz/V |
| ring supply at vctrl 0.3198 V | 16.94 mA (11.9 mW) | 22.82 mA (16.0 mW) |
| budget VCO row / jitter total | 7.49 / 8.01 ps | 2.53 / 3.81 ps |
| VCO row through Kv, all groups | 16 to 20 ps | 10.5 to 11.2 ps |
| vfix within 0.3 mV of final, after enable | within 20 ns | 3.7 us (`ok` at 0.7 us) |
| VCO bench, tt 125 C: range, least overlap, least tuning | 414.8 to 962.6 MHz, 82.35 %, 18.17 % | 414.7 to 962.7 MHz, 82.33 %, 18.19 % |
| VCO bench, tt 125 C: power at 737.28 MHz | 12.57 mW | 17.01 mW |
| VCO bench, ss 125 C: range, least overlap, least tuning | 403.9 to 897.8 MHz, 76.95 %, 13.72 % | 403.8 to 897.7 MHz, 76.93 %, 13.72 % |
| VCO bench, ss 125 C: power at 737.28 MHz | 9.14 mW | 12.49 mW |

The chip total at tt rises by about 4.1 mW to near 17.8 mW, inside the 32 mW row (the power bench was
not run). The budget's total falls to 3.81 ps, inside the 5 ps row and the 4 ps stretch row. Through
Kv the row is still about 11 ps, and the filter's own resistor is now its largest part (8 ps).
Below its 320 kHz pole the resistor's own 41 nV/rtHz reaches the OTA input whole, and at 1 MHz
12 nV/rtHz remains, against the 20 nV/rtHz on ibn that it removes. Attempt 2 therefore passes the
jitter row only in the budget's current arithmetic. The other corners of the VCO bench, the loop bench and the lock time with the filter were not run.

## Third attempt
The held-point decks (product ISF and held levels, Kv 774.7 MHz/V) rate these variants through Kv:

| variant | budget VCO row | through Kv |
|---|---|---|
| attempt 2 with Rflt 1 Mohm, Cflt 20 pF (pole 8 kHz) | 2.47 ps | 4.7 to 6.1 ps |
| attempt 2 with Rflt 10 kohm, Cflt 100 pF (pole 160 kHz) | 2.47 ps | 5.4 to 6.7 ps |
| bias chain 16 times, 64-fin switches, 1 Mohm and 20 pF | 1.90 ps | 3.6 to 4.5 ps |

A third attempt would take the reference filter to a pole of a few kilohertz, with a switch that
shorts Rflt from enable until `ok` (a new VCO input, since the 20 us time constant would otherwise
move the bands during band search). In the first variant the vbn/vbp diodes (2.4 to 4.5 ps, mostly
1/f noise) and the fixed current's OTA and PMOS mirrors (3.1 ps, a fifth of it 1/f) are then the
largest parts. So the diodes and the legs would move to 84 nm together, and the OTA pair and the
mirrors would grow again or take source degeneration. The budget's VCO row should sum the sources common to
all stages coherently with the signed gain before any of these figures is taken as the jitter row.

## Attempt 4: the budget sums the common sources coherently
The product netlist is unchanged. The model bench gained two decks and changed a third.

| deck | what it gives |
|---|---|
| `tb_model_vcostep.sp`, lines held | frequency before and after a 5 mV step on every nmos gate line (vbn, gn0 to gn4) and then on every pmos gate line, each line held by 10 nF in series with its step source |
| `tb_model_vcostep.sp`, lines free | Kv from a 5 mV step on vctrl, measured ten periods after the step |
| `tb_model_vcoline.sp` | `.noise` of a node that sums the twelve gate lines, each weighted by its gain over Kv, with one summary a point so that every device's share is kept |
| `tb_model_vconoise.sp` | as before, with the gate lines held for AC by 1 F, so only the stages' own devices reach p1 |

The legs of one band sit in parallel between a rail and the stage's starved node at one gate voltage,
so each line takes its legs' share of the fins in use (band 21: 336, 256, 64 and 16 nmos fins on vbn,
gn4, gn2 and gn0). The budget then adds the group densities at vctrl times Kv squared over f squared,
through the error transfer, a row for each group.

### Seen
A hand run of the three new decks on the tt netlist of an earlier model bench run (band 21, vctrl
0.3276 V, schematic) gave these gains and rows, with the rest of that run's budget unchanged.

| figure | value |
|---|---|
| Kv, 5 mV step on vctrl | 815 MHz/V |
| nmos lines, 5 mV step, pmos lines held | +1487 MHz/V |
| pmos lines, 5 mV step, nmos lines held | -2667 MHz/V |
| vctrl to the weighted lines in the line deck | 1.013 (the lines move 1.33 and -0.82 mV for the 5 mV step) |
| vbn and vbp at the operating point | 0.484 and 0.260 V |
| stages' own noise into p1 at 1 MHz, phase 0, lines held / free | 37 / 566 pA/rtHz |

| group, through Kv | ps rms |
|---|---|
| fixed current | 10.17 |
| bias block | 9.81 |
| vbn/vbp diodes | 9.47 |
| band switches | 4.33 |
| V-to-I | 3.16 |
| other loads | 0.00 |
| all common groups | 17.84 |

The free-running L(1 MHz) from the common groups is -91.0 dBc/Hz. The bench fails when the lines' gains give less than 0.75 or more than 1.25 of the vctrl step's Kv, which would mean a step or a hold went wrong. The line deck's own stage devices
give 0.17 nV/rtHz at vctrl, far below every group, which shows that the held ring couples little into
the lines. The step decks cost 102 and 104 CPU s and the line deck 7 CPU s.

The model bench at tt with the new decks (`signoff sim signoff/coot.toml model --corner tt`, schematic,
band 21, vctrl 0.3276 V, Icp code 5) gave these figures.

| figure | value |
|---|---|
| Kv, 5 mV step on vctrl | 815 MHz/V (the lock point's 10 mV pair gives 813) |
| nmos / pmos lines, 5 mV step, the other group held | +1490 / -2678 MHz/V |
| vctrl to the weighted lines | 1.016 |
| common groups: fixed current, bias block, vbn/vbp diodes, band switches, V-to-I | 10.20, 9.84, 9.50, 4.34, 3.17 ps |
| common groups together | 17.89 ps, L(1 MHz) free-running -91.0 dBc/Hz |
| stages' own devices (ISF, lines held) | 0.79 ps (an earlier model bench run at tt, lines free, gave 7.80 ps for this row) |
| jitter total (`model.jitter_ps`) | 18.14 ps, against 5 ps |
| added CPU: two step runs and the line deck | 111 + 100 + 7 = 218 s of 1744 s for the bench (2761 s wall, one ngspice at a time beside a whole sign-off) |

### Cause and what is left
The row was missed with the old arithmetic too (8.33 ps in the earlier run), and the coherent sum
puts it at 18 ps. The ring's own devices are well inside the row, and nearly all of the 18 ps comes
from the bias chain. That is
the fixed current, copied 134 times from the 20-fin vbn diode into band 21, the bias block's noise on
`ibn_vco`, the diodes themselves and the 2-fin band switches. The design changes of attempts 2 and 3
(the fixed part of the legs on a filtered, buffered line, a stronger tuning V-to-I with its own
diodes, wider switches) are the way to the row. They now have to be judged by this budget, not by the
ISF rows quoted in those attempts. The ss and ff corners were not run with the new decks.

## Attempt 5: the ring's bias rebuilt
This is the third attempt at the row on the rebuilt bias, after the coherent budget of attempt 4.
Each leg of the ring now splits into a fixed part and a tuning part.

| part | attempt 4 | attempt 5 |
|---|---|---|
| fixed legs (vbn, vbp and the band-switched copies) | on diode lines copied 134 times from the fixed current, unfiltered | on the same diode lines behind 100 kohm and 200 pF each (pole near 8 kHz, ideal capacitors standing for metal), bypassed by switches from enable until band search ends, then unity-gain followers at sixteen times the fixed current, their tails on filters of their own |
| tuning legs | none; the V-to-I added its current to the fixed diodes | one leg a side a stage (448 pmos and 224 nmos fins) on lines of their own (vtp, vtn), fed only by the V-to-I |
| V-to-I | one degenerated device | a degenerated leg for each band leg (21 + band units of 4 fins and 8 kohm), so Kv follows the band's frequency; its own 80-fin pmos diode is vtp |
| band switches | 2-fin pass devices | 64-fin pass devices |

The bypass is a new VCO input, driven by a new sequencer output that is high from enable through
band search, again on a channel change and when `ok` drops (logic bench case `bypass`, planted fault
`seq_bypass_early`).

### Variants run
Each row is the model bench at tt (`signoff sim signoff/coot.toml model --corner tt`, schematic),
band 22 at 737.28 MHz, pump code 5. The first three carried the divider and output edges at their
allocations.

| variant | Kv, MHz/V | jitter, ps | largest rows |
|---|---|---|---|
| tuning legs of 640 and 320 fins, 32-fin switches, no model run | about 1180 at tt, 25 C (band 21, 0.30 to 0.36 V) | not run | the bandwidth would rise about half, past 1.6 MHz at ff, so the tuning legs went to 448 and 224 fins (837, 672 and about 900 MHz/V at tt, ss 125 C and ff -40 C from the same point runs) |
| followers with 128-fin input pairs at twice the fixed current | 852 | 6.39 | followers 4.85, loop filter resistor 1.74, PFD and pump 1.60, DTC 1.60, V-to-I 1.59, tuning diodes 1.44 |
| as above with 20 kohm and 50 pF after each follower, tuning lines with one mirror less, 64-fin switches | 880 | 7.26 | the new resistors 6.10 (their own thermal noise at the lines' gains), followers 1.67 |
| no followers, 50 kohm and 400 pF, the legs' gate leakage through the resistors (the product) | not kept | 3.53 (3.83 at ss, 3.12 at ff) | see below |
| followers at sixteen times the fixed current, 1024-fin input pairs, wide loads, filtered tails | 920 | 4.12 (4.04 in a whole sign-off) | loop filter resistor 1.81, followers 1.81, PFD and pump 1.66, DTC 1.60, V-to-I 1.35, fixed-line filters 1.15 |

The first follower is the fault of the second and third rows. Its own thermal noise is not filtered,
and at the lines' gains (+1694 MHz/V on vbn, -2459 MHz/V on vbp against Kv 880 MHz/V) 4 nV/rtHz on
vbp is 12 nV/rtHz at vctrl, near the loop's bandwidth where the ring's noise counts most. A filter
after the follower trades that for its resistor's noise, kT/(R C^2) above its pole, and needs about
450 pF a line to gain anything.

### The product: no followers
The fourth row is the netlist. The resistors carry the legs' gate leakage, and the lines drop once
the bypass opens. The `vco` bench printed -2.2 mV and a move of -0.58 to -0.66 % at 125 C (under
0.07 % at -40 C), building over R C = 20 us after release.

`signoff sim signoff/coot.toml model --corner ss` and `--corner ff` on the product (schematic, pump
code 5) gave these budgets.

| row | ss, band 20 | ff, band 23 |
|---|---|---|
| Kv, 5 mV step | 694 MHz/V | 969 MHz/V |
| vbn / vbp / vtn gains | +1177 / -1687 / +321 MHz/V | +2080 / -3299 / +471 MHz/V |
| DTC quantisation, mismatch and dither | 1.91 ps | 0.98 ps |
| PFD and pump | 1.76 ps | 1.42 ps |
| loop filter resistor | 1.69 ps | 1.71 ps |
| VCO common: V-to-I | 1.50 ps | 1.10 ps |
| VCO stages' own devices | 1.01 ps | 0.65 ps |
| VCO common: band switches, tuning diodes, fixed-line filters | 0.78, 0.55, 0.55 ps | 0.71, 0.39, 0.92 ps |
| VCO common: fixed-line diodes, fixed current, bias block | 0.33, 0.31, 0.30 ps | 0.41, 0.37, 0.34 ps |
| VCO common rows together | 1.94 ps (L(1 MHz) -111.1 dBc/Hz) | 1.77 ps (-111.9 dBc/Hz) |
| jitter (`model.jitter_ps`) | 3.83 ps | 3.12 ps |

At tt the same bench gave 3.53 ps. The row is met at every corner, with the VCO no longer the
largest part: the DTC's deterministic error, the pump and the filter resistor now share the rest.
The bandwidth over every selectable band is 1.17 to 1.29 MHz at tt, 1.16 to 1.30 MHz at ss and 1.10
to 1.18 MHz at ff, so one pump code serves every corner (design review case 45).

### The drift after release, an open fault
The move builds while the loop calibrates. With that drift in the loop model (measured by an
operating point at the lock point in each bench run and applied from the bypass's fall), the model
bench at tt (-0.105 %) ended the calibration with the pump trim at 24 against 12 and 10 failed logic
checks, and at ss (-0.644 %) the offset search took the trim to its rail, `cal_fail` latched and no
run locked. A sequencer that opened the bypass only at lock, with the offset tracking held for 4096
cycles, failed the logic bench's lead-duty checks in lock (11 checks), because the tracking still
trims the first cycles in lock. The sign-off's model leaves the drift out, and the fault stands in
the pending list (design review case 53).

### Followers, the fix not yet in the netlist
The followers' noise scales as the root of the current for wide input pairs, and the loads must stay
wide because the lines leave them 0.2 V at ss. On the line deck at tt (`.noise`, vctrl-referred at
1 MHz) the first follower gave 12.6 nV/rtHz, four times the current 6.6 and sixteen times 4.6,
against 4.5 for all the other common sources. With the tails on the unfiltered lines, the fixed
current and the bias block reached the outputs through the pairs' imbalance (5.6 and 5.4 nV/rtHz),
so the tails sat on filters of their own (100 kohm and 100 pF), and with 20 pF there the tails'
resistors still gave 1.75 ps at ss. The followers draw about 7.6 mA together (the power bench gave
17.94 mW at tt against 13.93 without them) and leave vbn about 50 mV below its input at ss, 125 C
(fmax 827.4 MHz there, against 800). The lines then move under 0.01 % when the bypass opens.

A whole sign-off from a clean clone of that netlist (commit 3d2ca6a, 2735 s) met the jitter row at
4.04, 4.39 and 3.64 ps and every other row it had met before, except one check of the logic cases
on the model fitted at ss: at the near-integer word below the band (N = 28, F small) the frozen gain
was 193 against an ideal of 194.01, one DAC step being allowed. Its tail of -0.01 % drift also kept
the gain's and the trim's dither from ever repeating in the spur windows, whose check then found
lines of -60 to -88 dBc on no grid, so that model printed the drift and left it out. The near-integer
calibration's margin at ss must be found before the followers go in.
