# Transistor DTC not yet in the settling run

## Seen
The first transistor DTC (the version of 10:24 at tt, no bench of its own yet) went into the loop
bench's trim deck: a reference edge through the bench driver into the DTC, loaded by the transistor
PFD, with static codes. At the 100 ps largest step of the settling run the deck stopped on the time
step at 5.0 ns ("trouble with node xdtc.ckb"), where tap16 turns the retime clock. At a 20 ps step it
ran, and gave these delays from the source edge:

| gain | code 0 | code 511 | range |
|---|---|---|---|
| 64 | 381 ps | 2831 ps | 2450 ps |
| 192 | 724 ps | past 6 ns | not measured |

Each 17 ns deck cost 150 to 205 CPU seconds, against 3 to 5 for the stand-in. At that rate one
reference cycle of the settling run would take several minutes, and the run needs about 35.

The whole bench with every block on transistors (VCO fit at band 25, mmd 124.1 ps) then found a range
of 2208.6 ps at gain 0, so no gain code reaches 511/512 of a VCO period (1353.7 ps). The trim deck
foretold 15,615 CPU seconds for the settling run, and the bench stopped there after 12 minutes.

## Cause
The starved cells charge slowly and then switch their output stage within one step, which the
truncation check does not foresee (the same pattern as the DTC stand-in's comparator). The cost of
each step was not traced further while the block is still changing.

## Fix
The redesigned DTC spans about 0.9 ns at gain 48 and 1.54 ns at gain 163 in the loop bench's trim
deck, so it trims to 511/512 of the 737.28 MHz period. The settling run now runs it on transistors,
with the reference, the divider and the code bits through kit drivers. The trim deck carries two
reference edges a reference period apart (codes 0 and 511), with the codes and the divider from
sources behind kit drivers and no XSPICE device, so its trtol holds. The search runs two gains at
once and then follows the secant through the two probes nearest the target. The step control and
its cost are in the note on the DTC cell snaps, and the bridge fix that the kit drivers needed is in
the note on swapped bridge levels.
