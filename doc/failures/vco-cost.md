# VCO bench: cost of the band sweep

## Seen

The bench ran its 64 points one after another in one session, each from its own operating point
and kicked start, for 5.5 floor periods, and measured the last three periods. From a clean clone,
on the loaded machine, that cost 20.1 CPU s a point at tt, -40 °C (1286 s, three points rerun under
Gear) and 13.5 s at tt, 125 °C (864 s), about a fifth of a whole sign-off over the six runs.

We split a point's work on the old decks at tt, -40 °C (the waveform files give the time points,
and `rusage all` after each point gives the iterations):

| part of a point | share |
|---|---|
| operating point (gmin stepping) | about 750 of 11,000 Newton iterations, 0.9 s |
| kick to the first rising edge | 13 % of the time points (125 °C: 13 %) |
| settling | 35 % (39 %) |
| three measured periods | 42 % (41 %) |
| after the window, to the stop | 10 % (7 %) |

A point took 2300 to 2800 accepted time points of 3 to 5 ps. A quarter of all steps were rejected,
a step took about three Newton iterations, and device evaluation was 90 % of the time. No step
came above 61 % of the step limit (a fiftieth of the floor period), so the limit does not set the
cost. At
-40 °C the three Gear reruns cost 98 s more, and the trap runs that stopped wasted part of a point
each.

## Cause

The cost is simulated time. The floor sits 18 to 43 % under the bands at tt, so 5.5 floor periods
are 6.5 to 8 real periods, and the ring starts frozen from a DC operating point. Its starved rails
then take a few periods to settle: at band 31, 0.45 V, -40 °C the periods after the kick were 0.66,
0.18, 0.05 and 0.02 % short of the last one. The old window therefore still reads the top bands
about 0.03 % high (band 24 at 0.20 V, 125 °C: 732.85 MHz against 732.62 MHz after 36 periods).

## Fix

One transient now walks every point: down the bands at 0.20 V from a kicked start in band 31, then
up at 0.45 V. PWL sources step the band bits and vctrl, so a point starts from its neighbour's
oscillation and needs no operating point. A point lasts its settling time plus 1.5 floor periods,
and its frequency is the last period between rising edges, checked against the last period between
falling edges (within 2 %). The upper half of the bands settles more slowly and gets half a floor
period more.

| switch into the point | floor periods, bands 0 to 15 | bands 16 to 31 |
|---|---|---|
| kicked start | 5.5 | 5.5 |
| highest band bit 0 or 1 | 2.5 | 3 |
| highest band bit 2 | 3.5 | 4 |
| highest band bit 3 or 4, or vctrl | 4.5 | 5 |

That is 200.5 floor periods for the 64 points against 352 and 64 operating points before. A sweep
that stops on the time step keeps every point it finished. The point it stopped in runs alone
under Gear (and then the shunt), as before, and a new sweep takes the rest. It starts from the
highest band left, going down at that band's control voltage, because the kicked starts of the
low bands stop most. After two stops the remaining sweeps run under Gear, because each stop costs
about 50 s and at ff, -40 °C trap stopped in eight of the first 41 points.

At tt (`signoff sim signoff/coot.toml vco --corner tt`, both temperatures side by side on the
loaded machine):

| | -40 °C | 125 °C |
|---|---|---|
| CPU s a point, old / new | 20.1 / 11.9 | 13.5 / 8.58 |
| accepted time points, old / new | 166,952 / 103,397 | 125,398 / 73,001 |
| points run again alone under Gear | 3 / 2 (bands 1 and 0 at 0.20 V) | 0 / 0 |
| largest frequency move | -0.023 % (band 29, 0.20 V) | -0.049 % (band 30, 0.45 V) |
| fmin, fmax, least overlap, old | 366.65 MHz, 1014.60 MHz, 86.354 % | 414.81 MHz, 962.61 MHz, 82.354 % |
| fmin, fmax, least overlap, new | 366.66 MHz, 1014.54 MHz, 86.353 % | 414.82 MHz, 962.33 MHz, 82.358 % |

The moves are largest in the top bands, where the old window still read high (see above). Both
runs shared the loaded machine with other benches, so their CPU times compare only roughly. Run side
by side on the same machine, the old and the new 125 °C decks took 1052 and 554 CPU s, 47 % less.

At ff, 125 °C the sweep took 8.29 s a point against 13.3 (76,125 time points against 130,644) and
moved no frequency by more than -0.058 % (band 30 at 0.45 V). fmin read 414.28 MHz against 414.28,
fmax 986.78 against 987.15 and the least overlap 84.70 % against 84.71 %.

The continuous sweep still stops on the time step at -40 °C, in one to three of the low bands at
0.20 V a run at tt, and each stop costs about 50 s (the point alone under Gear and a new kicked
start). At ff, -40 °C the low bands at 0.45 V stop as well: with the new sweeps then starting from
the top band at 0.45 V, the sweeps stopped in band 23 at 0.20 V and bands 11, 9 and 3 at 0.45 V, and
the kicked starts of bands 8, 2, 1 and 0 at 0.45 V stopped too. We ended that run after about 710
CPU s with 24 points still to run. That is why a new sweep now starts from the highest band left
and why, after two stops, the rest sweeps under Gear.
With both rules (`signoff sim signoff/coot.toml vco --corner ff --at temp=-40`) trap stopped in
band 23 at 0.20 V and band 11 at 0.45 V, and the last 34 points swept under Gear without a stop:
12.8 s a point against 26.4 with 13 reruns before, fmin 348.6 MHz, fmax 1003 MHz and least overlap
87.98 % (87.97 % before). The 35 points that an unfinished old run left at ff, -40 °C agree with
the new ones within -0.016 to +0.007 %.

## Attempts

Hand decks built from the bench's deck on the corner's header, at tt:

| attempt | result |
|---|---|
| `trtol=7` | stopped on the time step within 0.3 ns in all three points tried (-40 °C) |
| trap with `abstol=1e-10`, bands 0 to 7 at 0.20 V alone | four of eight stopped (-40 °C) |
| trap with `pivtol=1e-20`, the same points | two of eight stopped |
| KLU | 43.8 s against 44.0 s, four-point sweep at 125 °C |
| `trtol=4` | 11 % fewer time points, frequencies within 0.007 % (four points, 125 °C); not taken |
| `chgtol=3e-17` | 12 % fewer time points at 125 °C, but at -40 °C the sweep stopped in band 6 at 0.20 V and every kicked restart in bands 0 to 5 at 0.20 V and 1 and 2 at 0.45 V stopped too; dropped |
| continuous sweep, bands 0 to 8 at 0.20 V from a kick | no stop, 366.64 to 485.17 MHz, within 0.005 % of the old points |

Two earlier full sweeps at tt (`signoff sim signoff/coot.toml vco --corner tt`) set the settling
rules above:

| sweep | -40 °C | 125 °C |
|---|---|---|
| 0.20 V up, 0.45 V down, last rising period checked against the one before, 3, 4 or 5 floor periods a point (bits 0 and 1, bits 2 and 3, bit 4 or vctrl), 212.5 in all | 12.2 s a point, band 0 at 0.20 V stopped in its kicked start, largest move -0.033 % | 8.41 s a point, largest move -0.089 % (band 24 at 0.20 V after bits 0 to 3 switched, 0.06 % under the 732.62 MHz that the point settles to on its own) |
| as the fix but without the half period for the upper bands, 185 floor periods | 12.3 s a point, three points rerun, largest move -0.043 % | 8.82 s a point, largest move -0.084 % (band 29 at 0.20 V) |
