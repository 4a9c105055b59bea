# Cycles: the error crossed the pump's balance point

## Seen

The first whole run from lock (tt, hand run with the behavioural DTC stand-in, Icp code 10 for
110 uA, refd placed 100 ps ahead) counted every cycle right but gave one sign error. The time error
(refd less div) and the vctrl step across each pump pulse were:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| error, ps | -87.0 | -77.5 | -61.9 | -43.6 | -29.8 | -18.0 | -9.9 | -1.3 | 2.3 | 3.8 |
| step, uV | 354.0 | 306.3 | 235.8 | 155.4 | 96.0 | 46.3 | 17.2 | -18.0 | -31.9 | -37.7 |

The steps fall on a line of 4.3 uV/ps that crosses zero near -5 ps, so in cycle 8 the pump pulled
vctrl down while refd still came first.

## Cause

The ring's gain at the lock point is 810 MHz/V, where the plan assumed 350 to 530 MHz/V, so at 110 uA
the loop settles about twice as fast as planned and reaches the pump's balance point within ten
cycles. That point lies a few picoseconds from zero error (pump mismatch, PFD path skew and charge
injection at trim code 16), and the offset loop of the chip is not part of this run. Between pulses C2
also shares each step with C1 through R1 (61 ns), which moved vctrl by up to 4.6 uV/ns.

## Fix

The bench sets the Icp code from the measured VCO gain to the plan's loop gain, code 5 (60 uA) at tt,
as the chip trims it per corner. It also removes the drift of vctrl, measured over the periods before
each pulse, from the step. The same run then gave errors from -86.9 to -17.2 ps, steps from 193.4 to
25.3 uV, and no sign error.
