# DTC: gain DAC too weak, then compressed

## Seen
After the cells were doubled for matching, the tt deck at gain 115 and 140 gave the same delay for
every code (556 ps and 642 ps): the line took about 3 ns, so tap16 never rose before the reference
fell and the flops never loaded a code. With a stronger DAC, the first trim search at tt needed 13
probes: ten gain steps moved the range by 2.1 % (2.241 ns at code 180, 2.288 ns at 190) where the DAC
current moved by 7 %.

## Cause
The DAC first gave at most 160 uA into a 3-fin diode, and vbn sat near 0.44 V, where a cell takes
about 200 ps. With more current the PMOS mirror of the DAC ran at 4 uA a fin, and with vbn at 0.56 V
its output had 0.14 V left, so it left saturation. The starving devices themselves run with 0.25 V on
their drains, so near vbn 0.6 V their current also follows the gate less.

## Fix
The DAC sources 330 uA with 1 uA gain steps into a 5-fin diode, through a 320-fin PMOS mirror that stays
saturated up to vbn 0.6 V. The search now steps from a measured slope (a secant) instead of the DAC
current, and found the tt trim (code 209) in six probes. Code 0 still gives about 1.8 ns at tt, so the
range does not trim down to 1.2 ns.
