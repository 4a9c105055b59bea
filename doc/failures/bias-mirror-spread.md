# Bias: output currents spread by a third under mismatch

## Seen
The bias block mirrors its PTAT current to the pump, the DTC and the VCO through 4-fin PMOS devices
off a 4-fin diode. Over mismatch seeds 1 to 16 (`bench/tb_bias_spread.sp`, one operating point a
seed, each output into a receiver-like diode without mismatch, transistors) the outputs spread as
follows, as the standard deviation of the change from the nominal die and the range over the seeds:

| corner | ibn_cp | ibn_dtc | ibn_vco |
|---|---|---|---|
| tt | 27.7 %, -74 to +42 % | 33.8 %, -67 to +57 % | 28.4 %, -61 to +43 % |
| ss | 18.5 %, -53 to +25 % | 22.5 %, -47 to +35 % | 17.9 %, -41 to +25 % |
| ff | 36.0 %, -87 to +60 % | 44.9 %, -81 to +81 % | 38.4 %, -76 to +62 % |

Seed 4 gives 17.1 uA of `ibn_dtc` at tt against 10.9 uA, which is why it trims at gain 253 of 255
at ss in the DTC bench.

## Cause
The mirror runs deep in weak inversion, where a threshold offset moves the current most, and with
mismatch applied one group of devices at a time the PMOS pair NP1 and NP2 sets most of the spread,
then NM1 and NM2, then the outputs. More fins alone would need 512 to 1024 PMOS fins, and the lvt
devices then sit so far into weak inversion that Vsg falls to about 65 mV at ss and the diode NP2
leaves saturation. The kit fixes the drawn gate length, and the project's mismatch draw scales with
fins only, so a longer channel buys nothing in simulation.

## Attempt 1
Every PMOS of the mirror (NP1, NP2 and the three outputs, 128 fins each) on a 10 kohm source
resistor, whose 100 mV cuts the share of a threshold offset that reaches the current about fourfold,
NM1 and NM2 at 128 and 1024 fins (K = 8 kept) with the devices that mirror their gate scaled alike,
and RREF at 5.45 kohm to hold the current. Over the same 16 seeds the spread fell to 3.9, 4.2 and
3.6 % at tt, 2.8, 3.1 and 2.5 % at ss and 4.9, 5.4 and 4.6 % at ff (worst seed -11.2 %, at ff on
`ibn_cp`), and the cold start got faster (`bias_start` 0.88, 0.89 and 0.90 us against 0.95, 0.97
and 0.95 us). The nominal currents moved by -0.2 to -2.7 % at tt, +2.2 to +3.9 % at ss and -2.1 to
-3.5 % at ff, because the current now follows absolute temperature more closely, and the disabled
leakage of each output rose about 32 times (322 nA at ss).

Every bench but the logic bench was run on it at tt, ss and ff with `signoff sim` (the copy of the
product with the pump of commit 8241c3b and this bias, transistors). It was not taken:

- the settling run at ss trimmed the DTC to gain 193 and read a range error of -0.613 %, outside the
  ±0.5 % row, which the product meets at -0.160 %;
- the settling run at ff stopped on the time step;
- the model bench at tt stopped on its spur position check at N = 28, F = 2^19, with lines on
  neither the word's grid nor those of the gain and the trim.

At tt every other loop row held (lock 51.1 ps, drift 16.3 ps, range error -0.400 %, static offset
from the step fit +1.10 ps), the DTC, VCO and pump rows kept their figures within a few per cent,
and the model's jitter fell from 19.08 to 17.83 ps at ss and from 15.97 to 14.96 ps at ff.

## Attempt 2
Attempt 1 had moved the nominal currents, so this attempt first looked for mirrors that keep them.
Every variant below was read with one operating point of 32 blocks side by side (seed 7), each output
into a diode like its receiver (pump 8 fins, DTC 640 fins, VCO 4 fins, no mismatch), and one of the
nominal die. The spread is the standard deviation over the blocks, and the change is the nominal
`ibn_cp` against the product's.

| variant | ibn_cp change, tt / ss / ff | spread, tt / ss / ff |
|---|---|---|
| PMOS mirror (NP1, NP2, outputs) at 64 fins | +9.8 / +15.1 / +10.5 % | 18.9 / 13.6 / 24.0 % |
| as above, NM1 and NM2 at 64 and 512 fins | -13.5 / -9.3 / -13.6 % | 14.9 / 10.6 / 19.2 % |
| PMOS at 256 fins, NM1 and NM2 at 64 and 512 | -8.4 / -1.1 / -8.1 % | 8.8 / 6.2 / 11.3 % |
| PMOS at 64 fins on 10 kohm, NMOS pair kept | -0.8 / +1.5 / -1.5 % | 13.7 / 9.8 / 17.4 % |
| PMOS at 128 fins on 5 kohm, NM1 and NM2 at 64 and 512 | -18.7 / -15.5 / -19.6 % | 6.0 / 4.3 / 7.7 % |
| PMOS at 128 fins on 10 kohm, NM1 and NM2 at 128 and 1024 | -22.1 / -19.3 / -23.4 % | 4.1 / 2.9 / 5.3 % |

More fins alone move the PMOS pair's drain voltages apart (NP2's Vsg falls about 90 mV at 64 fins),
and the lvt devices' drain-induced barrier lowering then moves the PTAT pair's current ratio by
about a fifth. Fins alone also stay above 8 % at ff below 256 fins. The NMOS pair's own offset is
about a tenth of its 74 mV across RREF, so it must grow too, and a larger pair sits deeper in weak
inversion with a smaller Vgs difference, which RREF makes up.

The design taken is the last row with RREF at 5.4 kohm, the devices on `na` (NST2, NMT, NNO) scaled
with NM1, and wire loads on the five new source nodes. The 4-fin mirror gave the DTC's 640-fin diode
about 3 % more than the pump at tt through its larger drain voltage, and the degenerated mirror
gives about 1 %, so the DTC and VCO outputs sit on 9.77 and 10.09 kohm to keep their currents at tt.

| corner | output | product, uA | attempt 2, uA | change |
|---|---|---|---|---|
| tt | ibn_cp | 10.597 | 10.604 | +0.07 % |
| tt | ibn_dtc | 10.911 | 10.906 | -0.04 % |
| tt | ibn_vco | 10.497 | 10.501 | +0.04 % |
| ss | ibn_cp | 11.557 | 11.918 | +3.12 % |
| ss | ibn_dtc | 12.169 | 12.277 | +0.88 % |
| ss | ibn_vco | 11.320 | 11.779 | +4.06 % |
| ff | ibn_cp | 10.598 | 10.438 | -1.52 % |
| ff | ibn_dtc | 10.829 | 10.737 | -0.85 % |
| ff | ibn_vco | 10.533 | 10.337 | -1.86 % |

The PTAT current itself (V(ns) over RREF) moves +2.55 % at ss and -0.78 % at ff, because the larger
NMOS pair follows absolute temperature more closely. At ss the 4-fin mirror also gave the pump and
the VCO 1 to 2 % less than the PTAT current and the DTC 6 % more, while the degenerated mirror gives
each output nearly the same share at every corner. So no mirror that meets the spread holds every
current within 1 % at ss with a single set of values, and this one holds them at tt.

On the 32-block operating point (standard deviation over the blocks) the design taken spreads
3.9, 4.5 and 4.1 % at tt, 2.8, 3.2 and 2.9 % at ss and 5.0, 5.7 and 5.2 % at ff for `ibn_cp`,
`ibn_dtc` and `ibn_vco`, with no block beyond -12 % or +11 %.

This attempt's pump bench printed the spread over sixteen blocks of its own draws (seed 1, the root mean
square of each draw's change from the nominal die) and the worst draw. At tt (`signoff sim
signoff/coot.toml pfdcp --corner tt`, 364 CPU s) the spreads are 3.42, 2.58 and 2.17 % for
`ibn_cp`, `ibn_dtc` and `ibn_vco`, with worst draws of -6.4, -6.1 and +4.8 %. Every pump row held
at tt: start-up 0.88 us (0.95 before), reset 84.3 ps, wide 4 of 4, arbiter -0.5 ps, pump mismatch
0.70 %, trim step 0.33 ps and balance -0.31 ps (-0.37 before). With its receivers all 8-fin diodes,
that bench's own bias deck reads 10.604, 10.797 and 10.530 uA, because the DTC and VCO resistors
are set for their real receivers. The disabled leakage of an output rose from 0.20 to 6.4 nA.

### The settling run at ss
The trim search at ss starts at gain 195 and stops at the first probe that lies within 0.5 % of
the target, which is as wide as the `loop_dtc_range` row. With the product, gain 195 gave 1354.4 ps
for the 1353.7 ps target (+0.05 %). With this bias `ibn_dtc` is 0.88 % higher at ss, the cells run
faster, and gain 195 gives 1348.4 ps (-0.39 %), so the search stops there. The product's run at ss
reads -0.160 % with its +0.05 % trim, so about -0.2 % of the row comes from the rest of the fit, and
the two together make about -0.6 %, as attempt 1's -0.613 % at gain 193. One gain code moves the
range about 0.73 % at ss, so gain 196 would sit near +0.34 % and leave about +0.14 % in the row.
The failure is therefore the trim search's tolerance meeting a small shift of `ibn_dtc`, and not a
fault of the mirrors. A search that stops only within about 0.1 % (one or two more trim decks of 50
to 150 CPU s), or that tries the neighbouring code on the other side of the target, would take it.
At ff the first probe, gain 107, gave 1361.3 ps (+0.56 %, against 1351.4 ps with the product), and
the second, gain 106, gave 1354.5 ps (+0.06 %).

The settling runs on this bias (`signoff sim signoff/coot.toml loop`, one corner each) gave these
figures, beside those of the product in the last whole sign-off from a clean clone:

| figure | ss, product | ss, attempt 2 | ff, product | ff, attempt 2 |
|---|---|---|---|---|
| DTC gain, range | 195, within 0.2 % | 195, 1348.4 ps | 107, within 0.2 % | 106, 1354.5 ps |
| lock, largest error over the last ten cycles | 46.3 ps (26 cycles) | 48.5 ps (26 cycles) | 61.8 ps (21 cycles) | 61.6 ps (21 cycles) |
| lock drift | 17.7 ps | 15.7 ps | 14.0 ps | 14.2 ps |
| `loop_dtc_range` | -0.160 % | -0.676 % | -0.305 % | -0.107 % |
| fit rms, model agreement | 1.68 ps, 1.61 % | 1.68 ps, 3.22 % | 0.91 ps, 1.04 % | 0.90 ps, 0.75 % |
| bench CPU | 1202 s (sign-off of 16fa298) | 1127 s | 1499 s (sign-off of 16fa298) | 1451 s |

At ss the run misses the range row at -0.676 %, with the -0.39 % trim and about -0.29 % from the rest
of the fit, as foretold above. At ff the settling deck ran through all 21 cycles. Its divider fit and
the trim deck at gain 107 stopped on the time step and ran again under their next step control, as
they do with the product. Attempt 1's netlist was not kept, so its stop at ff can't be compared
device by device. This bias puts wire loads on its new source nodes like every other node, and the
settling run's stops at ff have so far moved with any change to the trajectory (settling run at ff
failure note), so the stop is not taken as a fault of the mirrors until it comes back.

The model bench at tt (`signoff sim signoff/coot.toml model --corner tt`, 600 CPU s) printed every
figure, and its spur position check passed. At N = 28, F = 2^19 the 26 lines off the word's grid
(largest -42.83 dBc at 688.7 kHz) all lie on the grid of 604 reference cycles that the gain and the
trim repeat on, and at F = 65536 all 42 lines off the grid lie on a cycle of 416. The rows read as
the product's: spur -42.83 dBc (-42.67), bandwidth 1.113 to 1.177 MHz, phase margin 57.1°, lock time
49.29 us. The jitter estimate fell from 18.14 to 16.86 ps, with the bias block's own row at 7.21 ps.
Attempt 1 moved the currents at tt by up to -2.7 %, which moved the fitted pump, DTC and band
figures and with them the sign-LMS gain's dither. Where the dither does not repeat within the
window, the check falls back on the lines of the gain's dither times the code (spur lines failure
note), and attempt 1's lines fitted neither. With the currents held at tt the gain repeats and the
check passes, so the fail with attempt 1 most likely came from the changed currents through the
dither and not from a new spur in the circuit. Attempt 1's run was not kept, so this was not
replayed on its trace.

To test the cause at ss, the settling run was repeated on a copy of the tree whose trim search
starts at gain 196 at ss. Gain 196 gave 1358.8 ps (+0.38 %) and the run settled in 26 cycles with
every row met: lock 47.6 ps, drift 17.6 ps, `loop_dtc_range` +0.087 % (foretold near +0.09 %), fit
rms 1.70 ps, model agreement 1.46 %, 1009 CPU s. So the range error at ss is the trim search taking
the first code within 0.5 %, and the mirrors' own part in it is the +0.88 % of `ibn_dtc` at ss.

## Still open
The three faults of attempt 1 are traced, and on this bias the settling run at ff and the model
bench at tt pass. Before it can merge, the settling run's trim search must pick the code nearest the
target at every corner (one code moves the range about 0.75 % at ss, so the row keeps about 0.3 % of
room then), and the currents at ss (+3.1 % on the pump, +4.1 % on the VCO, +0.9 % on the DTC) must
be run through the pump, VCO, DTC and model benches at ss, which this attempt did not run. The
product keeps the 4-fin mirrors and its pump bench prints no spread until this attempt merges.
