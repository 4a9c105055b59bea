# DTC bench: no operating point at ff

## Seen
At ff (0.735 V, -40 C) every DTC deck stopped before the first time point. Dynamic and true gmin
stepping and source stepping failed, and the transient op stopped with "trouble with node
xbias.enb". This held for the earlier cell sizes as well, with and without mismatch, and with the PFD
load removed. The same deck at the ff models and 25 C solved after source stepping.

## Cause
Several nodes of the block sit between two off devices, for example the pointer's unselected tap
nodes (h0 to h15). At -40 C the off currents are too small to fix their voltages, so the matrix is
nearly singular. Which node decides was not traced: a nodeset on the pointer nodes and `gmin=1e-10`
did not help, while a shunt on every node did.

## Fix
The bench sets `rshunt=1e8`. Each node then draws less than 10 nA, against 10 uA for the smallest
bias current, and the ff decks solve after source stepping (about 40 CPU seconds more than at tt).
A first value of 1e9 ran every ff deck of seeds 1 and 2 and the trim and sweep of seed 3, but left
seed 3 at gain 0 without an operating point. With 1e8 that deck solved, and seed 1 at gain 0 moved by
under 0.8 ps (range 0.9318 ns against 0.9322 ns).
