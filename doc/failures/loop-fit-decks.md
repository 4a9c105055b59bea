# Settling run: fit decks that stopped once the DTC stand-in came out

## Seen
With the transistor DTC in the CI settling run, the loop bench's fit decks stopped at three places:

| deck | corner | what stopped |
|---|---|---|
| VCO fit, band 26 with the mmd and post-divider as loads | ff (0.735 V, -40 °C) | no operating point ("trouble with node xbias.enb"); singular-matrix warnings at the post-divider's clock node `xpd.ck` and at internal drains of the VCO's MOS capacitors |
| mmd fit at a 100 ps largest step | ff | "Timestep too small" at 17.8 ns, at the driver's input node |
| DTC trim deck, gain 48 | tt | no operating point under KLU: gmin stepping, source stepping and the transient op all failed |

Before these, the ff run stopped in its first VCO deck (band 0), as the pending list said.

## Cause
At -40 °C the kit's off currents are too small to fix the voltage of nodes that sit between off
devices (the post-divider's dynamic nodes, the DTC's unselected pointer nodes), so the DC matrix is
close to singular. The mmd deck's driver edge is faster at ff, and the 100 ps step let Newton run
past it. The DTC trim deck's operating point solved without KLU (source stepping completed), as the
DTC bench had found at tt, seed 2, gain 219.

| trial | result |
|---|---|
| VCO band 26 at ff, shunt 100 Gohm on every node | no operating point |
| the same, 10 Gohm, 1 Gohm or 100 Mohm | solved; first edge 2.23485, 2.23484 and 2.23480 ns |
| the same, Gear | no operating point |
| mmd deck at ff, 20 ps largest step | ran, 181 CPU s |
| DTC trim deck at tt, gain 48, without KLU | solved after source stepping |
| the same with KLU and a 10 Gohm or 100 Mohm shunt | 10 Gohm: no operating point; 100 Mohm: solved |

## Fix
Every deck of the loop bench carries `rshunt=1e10`: 70 pA at the supply, 35 pA from the loop
filter, which moves the PFD balance point by about 0.01 ps at Icp = 110 µA. The mmd fit runs at a
100 ps largest step and once more at 20 ps if that stops on the time step. A deck whose operating
point fails under KLU runs once more without it. The VCO bench uses a 100 Gohm shunt only for the
points that stop under trap and Gear (see the note on the VCO time step at -40 °C).
