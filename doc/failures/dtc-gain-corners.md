# DTC: the gain DAC did not span the corners

## Seen
The `dtcslow` and `dtcfast` benches (seeds 1 to 3, transistors) at ff gave 2.317 ns at the slowest
gain code at 125 °C, 0.735 V with R and C -20 %, short of 2.4 ns, and 1.4626 ns at the fastest code
at -40 °C with R and C +20 %, above the 1.354 ns of 511/512 of a 737.28 MHz period, so calibration
ran into the DAC's end and `lock` stayed low. Two-edge decks without mismatch gave 1.926 ns at the
slowest code at ss, 125 °C, 0.735 V with R -20 %, so the hot crossings missed at every process.

## Cause
The DAC took its current from `ibn_dtc`, the bias block's PTAT current set by RREF, and subtracted
bits from 27 times it. At one gain code the cell current moved about 3:1 between hot with R -20 %
and cold with R +20 %, while the cells' own ramp charge needs about the same current hot and cold.
Fitted to two codes per condition (delay = a + b/I), the DAC would have needed a 9.8:1 range in
units of `ibn_dtc`, and it had about 7:1 at tt that fell to 5.4:1 hot, where its PMOS mirror left
saturation. The 4-fin output mirror of the bias block added its 25 to 35 % spread on top.

## Fix
The DTC takes its current from a reference of its own: an amplifier holds vdd/2 across Rref
through a PMOS reference source, and the gain DAC is PMOS sources on the same gate line that a set
bit switches off, each on a 50 mV source resistor. The current is about vdd/R, nearly independent
of temperature, so the same fit needs a 4.6:1 range, and the new DAC gives about 7:1. `ibn_dtc`
only biases the amplifier.

## Attempts
1. The first reference fed the V-to-I's output into a diode-connected PMOS that the DAC sources
   mirrored. At 125 °C the diode ran at 13 nA a fin with 66 mV across it, out of saturation, and
   the currents rose 21 % from -40 to 125 °C. Driving the sources' gate line from the amplifier
   directly holds the reference source at vdd/2 of drain voltage and removed it (within 2 %).
2. Without source resistors the step from code 127 to 128 was off by 1.0 LSB (1 sigma) at 27 °C
   and 1.4 LSB at -40 °C (operating points at tt, 11 and 6 seeds that converged), worse than the
   0.8 of the subtractive DAC. With the 50 mV resistors it is 0.46 LSB at 27 °C and 0.42 LSB at
   -40 °C (13 and 8 seeds).
