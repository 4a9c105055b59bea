# Model: the held line-step run stopped at ff

## Seen
In a whole sign-off of commit 2154986 the model bench failed at ff, so every model row at ff gave no
value and the sign-off failed. The held run of the VCO step deck (`tb_model_vcostep.sp`, band 22 at
0.339 V, 5 mV steps on both groups of gate lines behind 10 nF holds) stopped on the time step at
35.76 ns, 8 ns before its end, with the trouble at `xbias.enb`. The free run at the same point ran.
Rerun by hand (`signoff sim signoff/coot.toml model --corner ff`), it stopped at the same time.

## Cause
`xbias.enb` is a static node of the bias block. At ff the kit's off currents are too small to fix
such nodes, as in the VCO bench at -40 C and the PFD deck at ff, and the step deck ran under the
first integration settings alone.

## Fix
The step runs take the VCO points' settings in turn while they stop on the time step (trap, then
Gear with a looser current tolerance, then a 100 Gohm shunt on every node), as the VCO points and
the PFD deck already did. Rerun by hand from the same folder, the held run ran under Gear (119 CPU s)
and under the shunt (71 CPU s). The two gave line step gains of 1.9239 and 1.9233 GHz/V on the NMOS
lines and -3.4667 and -3.4685 GHz/V on the PMOS lines, within 0.06 % of each other.

## Result
The model bench at ff with the fix (`signoff sim ... model --corner ff`, 1670 CPU s, 1272 s of wall
time) ran to its end: both step runs stopped once under trap and ran under Gear. Its rows at ff were
met except the jitter row (15.97 ps from the coherent budget, Kv 1095 MHz/V from the vctrl step).
