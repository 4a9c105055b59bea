# Power bench: a corner costs six times its budget

## Seen
The power bench simulates the whole IP on transistors at 737.28 MHz and averages each block's supply
current over one reference cycle. In the whole sign-off from a clean clone it took about 1770 CPU
seconds against a budget of 5 minutes. Run by itself at tt (`signoff sim signoff/coot.toml power
--corner tt`) while other benches ran, it spent 32 s on the two VCO points of the
lock-voltage fit, 81 s on the start run (6.1 ns) and 1674 s on the long run (79.3 ns, 26,272 time
points), 1786 CPU s in all.

## Cause
The long run simulated two reference cycles and averaged the second. The first one was only a
lead-in. The reference must meet a divider edge, and the first divider edge comes right after the
release, so the counted reference edge was the one at the second divider edge, 28 VCO periods later,
and the window then ran one more reference period from 2 ns before it. Every nanosecond costs about
the same (about 330 time points at a largest step of 27 ps, set by the ring, the dividers and the
buffer into 250 fF), whatever the DTC, PFD and pump are doing.

We read where the charge goes in that run. The DTC draws 4.8 pC above its static current in the two
nanoseconds after a rising reference edge and about 50 pC within three nanoseconds of a falling
one. The PFD and the pump draw under 0.03 pC an edge, and the VCO current over three periods is the
same within 0.003 % from 8 ns to the end. So the cycle needs no lead-in, only one of each event.

## Fix
The window now closes 1 ns after the code and modulus changes that follow the counted edges (3 ns
after those edges, where the DTC's rising edge has settled) and opens one reference period earlier.
That is 3.6 ns after the first divider edge at tt, and it holds the first falling reference edge,
where the DTC latches its code, the PFD's release, the counted reference and divider edges, the
pump pulse and both changes. The long run ends at 47.9 ns in place of 79.3 ns.

The DTC's falling edge in the window now loads the code from retime flops that the reset cleared,
where the old window's loaded the next code over the first. It draws 49.7 pC against 50.8 pC, so the
DTC reads about 1.4 % lower. That is the spread between two reference cycles' codes, not an error of
the window, and it moves the total by 0.14 %.

`trtol` stays at 3. On a 9.6 ns slice of the same deck (tt, dividers released, three VCO periods
averaged) `trtol` 5 took 2312 accepted time points against 2958 and moved no block's power by more
than 0.002 % and the VCO edges by 0.3 ps, but in the whole long run it stopped on the time step at
15.0 ns (`xvco.tail`) after about 270 CPU s. On the slice `trtol` 7 stopped at 1.4 ns (`xvco.vbn`)
and `trtol` 5 with `chgtol` 5e-17 at 0.76 ns, on the input of a modulus-bit driver.

| run, tt, transistors | two cycles, second averaged | one cycle, changes 5 ns after the edges | one cycle, changes 3 ns after the edges | the same, as the bench stands |
|---|---|---|---|---|
| total, mW | 13.693 | 13.674 | 13.675 | 13.675 |
| VCO, mW | 11.933 | 11.934 | 11.934 | 11.934 |
| DTC, mW | 1.4788 | 1.4588 | 1.4588 | 1.4588 |
| pump, mW | 0.11976 | 0.11976 | 0.11976 | 0.11977 |
| output buffer, mW | 0.094847 | 0.094747 | 0.094832 | 0.094831 |
| bias, mW | 0.059411 | 0.059411 | 0.059411 | 0.059411 |
| VCO in the window, MHz | 736.11 | 736.14 | 736.14 | 736.15 |
| long run, ns | 79.3 | 49.9 | 47.9 | 47.9 |
| CPU s: fit, start, long run | 32, 81, 1674 | 50, 104, 1133 | 40, 92, 1233 | 47, 116, 1216 |

Each column is one `signoff sim signoff/coot.toml power --corner tt` on the schematic, run beside
the other benches of a loaded machine, so the CPU times compare only roughly (the fit and start decks
are the same in all of them). In the third the start ran at `trtol` 5 and the long run at 3, after
the stop above, which cost about 270 CPU s more (1640 CPU s for the bench). The last column is the
bench as it stands: 1380 CPU s and 1430 s of wall time (`bench_cpu_s`, `bench_wall_s`) against 1786
CPU s before, so it still costs about 23 CPU minutes against its budget of 5, and the total stays
within 0.14 % of the old figure.
