# Settling run at ff stops on the time step with per-cycle checks

## Cause
Not yet known. With the settled check every cycle from cycle 15 (stops 0.3 of a reference period after
each source edge) the ff settling deck stopped on the time step at 773.8 ns, about 2.6 ns after the
source edge of cycle 20, inside that cycle's DTC and PFD edges and not at a check. The time errors up to
there (288.0 to -59.7 ps over 19 cycles) equal those of the earlier ff run with checks every five
cycles, which ran past this point, so the circuit is unchanged and the step history set by the extra
stops is the suspect.

## Attempts
| run | checks | result |
|---|---|---|
| earlier ff run at pump code 5 | every 5 cycles, 1.5 periods after the edge | settled at 25 cycles, 59.7 ps |
| `signoff sim signoff/coot.toml loop --corner ff --out build/signoff/h-loop-ff` | every cycle, 0.3 of a period after the edge | stopped at 773.8 ns (cycle 20) |

## Fix
The settling run is judged every five cycles again, with the stops of the run that passed at ff
(1.5 periods after the source edge of the last cycle, then every five periods), and the deck is the
same text as that run's for the same fits. The cheaper fits and the model's step comparison stay. A
check every cycle would save two to three cycles at tt and ss; to try it again, the checks could
fall in the middle of the reference period, far from every edge, with ff run first.
