# Logic bench: cases only on the typed params

## Seen
The logic bench ran its cases on the typed tt params, whose DTC cell is a straight line. There the
491.52 MHz channel trims to gain 247, against 200 on the model fitted at tt, so the cases never saw
the gains that the fitted corners give. The bench's ideal gain also came from the line, which is
wrong far from the 737.28 MHz trim on a fitted cell table.

## Fix
`run_cases(params, folder, cases=None)` in the bench script runs the cases on any params file and
returns the number of cases run and a list of failures, each naming its case and check. A missing
params file, an unknown case, a run that fails or a log that can't be read raise an error. The
testbench reads the ideal gain from the cell table when the params file defines one.

On the params that the model bench fitted at tt (`signoff sim signoff/coot.toml model --corner tt
--out build/signoff/h3-model-tt`), the 17 cases ran with no failure, with the fitted bias settle and
with it set to 1 us.
