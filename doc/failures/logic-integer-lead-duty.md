# Logic cases: lead duty at an integer word at ff

## Seen
On the model fitted at ff in the last whole sign-off, `bad_words` (N = 30, F = 0) missed
`integer_lead_duty` with lead high in 344 of the 512 cycles in lock, against 179 to 333.

## Cause
At an integer word the DTC code stands still and the model has no noise, so only the trim moves lead.
Tracking then settles into a cycle of 64 reference cycles over the codes next to the balance (13, 14,
15 and 14 at ff, 16 cycles each), and lead is high while the trim, seen through the loop's lag, lies
below the balance. The duty then tells where the balance lies between codes, not how well the loop
tracks it: 344 of 512 at ff (balance 14.38), 193 at tt (14.79), 302 at ss (13.74). The 179 to 333
range was set on the typed tt params, where the balance happened to sit near a code.

## Fix
Where the code moves less than one step over the 512 cycles, the testbench allows the duty the cycle
gives (128 to 384, a quarter to three quarters) and adds `integer_trim_mean`, the trim's mean in lock
within half a code of the balance. The means are 14.00 (ff), 15.00 (tt), 13.48 (ss) and 18.00 (typed
tt params, balance 17.84). Fractional words keep the 179 to 333 range.
