# Cycles: a run's CPU time counted the run beside it

## Seen

In the cost run at tt with two runs of one cycle side by side (`COOT_CYCLES=2 signoff sim
bench/cycles.toml cycles --corner tt`), the second run reported 1932 CPU seconds and the first 931,
while the whole bench, fits included, took 2653 CPU seconds by `getrusage`. The fits took 720, which
leaves about 1002 for the second run.

## Cause

The run helper reads a run's CPU time as the change in the children's time of the Python process
from the run's start to its end. That change holds every child that ends in the meantime, so the
second run was charged with the first one, which ended inside it. Every bench that runs ngspice
from two threads at once overstates its runs in the same way.

## Fix

The loop deck reads the CPU time of its own ngspice process from `/proc` at the placement of the
reference and at the end of the transient, and the bench takes the loop figures from those readings.
The fits' figure is the process's `getrusage` (self and children) across the fits, once every fit has
ended.
