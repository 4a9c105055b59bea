# Settling run with the transistor DTC stopped at the deck time limit

## Seen
The first whole loop bench with the transistor DTC at tt and 737.28 MHz (`signoff sim
signoff/coot.toml loop --corner tt`, without the DTC stand-in) fitted the oscillator (band 22, 695.8
to 810.3 MHz over 0.25 to 0.40 V), the mmd (124.1 ps) and the DTC trim, and then stopped with
"settle: ngspice ran past 60 minutes". No time error was measured.

| trim probe | code 0 | code 511 | range | CPU s |
|---|---|---|---|---|
| gain 48 | 193.9 ps | 1097.8 ps | 903.8 ps | 148 |
| gain 112 | 225.0 ps | 1378.5 ps | 1153.5 ps | 152 |
| gain 163 | 273.2 ps | 1809.1 ps | 1535.8 ps | 190 |
| gain 139 | 246.5 ps | 1571.4 ps | 1324.9 ps | 170 |

The search stopped at its fourth probe and took gain 139, 2.1 % short of the 1353.7 ps target. A later
probe at gain 142 gave 1347.6 ps.

## Cause
`run_stepped` gave every deck the same 60-minute wall limit. The settling deck runs its first
RUN_FIRST + 1.5 = 21.5 reference cycles before its first settled check, and at about 170 s a cycle
on a machine shared with other benches that alone takes about an hour.

## Fix
The settling deck has a limit of its own (SETTLE_MINUTES, 150 minutes), and RUN_LIMIT is 35 cycles,
so the deck ends on its cycle count first. The trim search now stops within 0.5 % of the target and
may run a fifth probe, which here would have been gain 142.

The same settling deck, cut to 10.6 reference cycles and run on its own, took 1,044 CPU seconds (29,003
steps, 114,794 Newton iterations, about 99 s a cycle) and gave these time errors from the PFD release:
288.1, 260.5, 213.0, 127.4, 84.8, 51.7, -5.2, -19.6 and -18.4 ps.
