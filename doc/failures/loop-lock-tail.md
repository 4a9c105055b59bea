# Settling run: the lock rows passed a DTC range error

## Seen
The settling run stopped once the last ten time errors lay within 80 ps and the last two groups of
five agreed within 16 ps, checked at 15 cycles and every five after. At tt with the DTC gain three
codes above its trim (gain 153 against 150, so a range about 1.8 % long) it still stopped at cycle 25
with a largest error of 54.2 ps, a drift of 2.7 ps and a model agreement of 6.8 %, and passed every
lock row. The nominal run at tt stopped at the same cycle with 44.3 ps. Both runs are transistor
runs of the `loop` bench at tt with the stop rule of commit 60c7662, the first through the
deliberate test patch `tests/faults/loop_gain_off.patch`.

## Cause
The largest error over the last ten cycles is the undershoot of the slow tail that the filter zero
leaves (about -45 ps at tt near cycle 20). A range error adds a sawtooth of about +/-12 ps that rides
on that tail and stays well inside the 100 ps window.

## Fix
The bench subtracts the loop model's response with an ideal DTC from the run and fits the remainder
to the DTC code of each cycle, taking the loop's own answer to the codes and to the balance point
into account. The range error and the static offset are rows of the design. Fitted to the same two
runs (cycles 3 to 24) the fit gives:

| run | range error | offset | fit rms |
|---|---|---|---|
| tt, trimmed gain 150 | -0.085 % | +6.35 ps | 1.60 ps |
| tt, gain 153 | +1.786 % | +6.40 ps | 1.64 ps |

With the codes taken one cycle early or late the gain-off run leaves 7.7 ps rms, so the codes are
read from the right divider edge.
