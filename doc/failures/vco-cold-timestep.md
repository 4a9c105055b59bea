# VCO bench: points stop on the time step at -40 °C

## Seen

The whole sweep at tt, -40 °C, under `method=trap chgtol=1e-17 trtol=3` stopped with `Timestep too
small` at static bias nodes (`xbias.enb`, `xbias.gp`, `ibn_vco`) and at `xvco.tail`, in bands 1, 4 and
6 at 0.20 V, after singular-matrix warnings at the internal drains of the VCO's MOS capacitors. Gear
at the same tolerances ran those points but stopped in bands 3 and 5 at 0.20 V, and with `reltol` at
2e-3 it stopped in three points of the 64. Gear for the whole sweep also cost 1.3 times trap, and the
first Gear run (five measured periods) passed the 30-minute deck limit at 52 of 64 points on the
loaded machine.

| options (tt, -40 °C, bands 1, 3, 5, 6, 20) | stopped points | Newton iterations for 8 points |
|---|---|---|
| trap, chgtol 1e-17, trtol 3 | 3-0.20, 5-0.20 (abstol 1e-10), 1-0.20, 6-0.20 | 83,523 |
| Gear, same | none of 1, 6, 20; 3-0.20 and 5-0.20 in the whole sweep | |
| Gear, reltol 2e-3 | 3-0.20 | 106,013 |
| Gear, abstol 1e-10 | none | 118,867 |

The frequencies of the points that ran agreed within 0.01 % across all of these.

## Cause

Not traced to one device. The stops come at quiet nodes, well away from the ring's edges, and only
at the cold end, where the kit's leakage currents are smallest against the default current
tolerance.

## Fix

The sweep runs every point under trap, and each point whose transient ends short of its stop time
(the deck echoes how far each got) or gives no frequency runs again under Gear with `abstol` at
1e-10. Three measured periods after one settling period replace five, which cuts a point by about a
quarter. At tt, -40 °C the bench then ran all 64 points with two reruns (bands 4 and 6 at 0.20 V):
fmin 366.6 MHz, fmax 1015 MHz, least overlap 86.35 %, 23.1 CPU s a point on the loaded machine
(`signoff sim signoff/coot.toml vco --corner tt --at temp=-40`, transistors).

## Still open at ff, -40 °C, then fixed

At ff, -40 °C 16 of the 64 points stopped under trap, and the Gear rerun of those points stopped with an error at band 23 at
0.45 V, whose operating point fails under both option sets ("Transient op failed", `signoff sim
signoff/coot.toml vco --corner ff --at temp=-40`). The sweep read that error as a failed bench,
because it looked only for "Timestep too small" with a capital T.

A 100 Gohm shunt on every node (`rshunt=1e11`, 7 pA at the supply) gave band 23 at 0.45 V an
operating point under trap (43 CPU s), and moved band 22 at 0.45 V from 859.401 to 859.405 MHz.
With the shunt in the first option set the whole sweep passed at ff, -40 °C (fmin 348.6 MHz, fmax
1003 MHz, least overlap 87.97 %, 13 points rerun), but at tt, 125 °C band 31 at 0.45 V then stopped
on the time step under trap and under Gear, where it had run without the shunt. The shunt is
therefore a third option set, for the points that still stop under Gear, and a failed operating
point counts as a stop.
