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

## Still open
The range error at ss says that the DTC's trim search lands less close with the new `ibn_dtc`, and
the stop at ff and the spur check at tt were not traced. A bias with these mirrors can go in once
those are understood, with the spread printed by the pump bench over its draws.
