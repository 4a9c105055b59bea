# Sign-off schedule: the settling run started last on an overloaded machine

## Seen
The first whole sign-off with the transistor-DTC settling run and five DTC seeds (`signoff run -j 8`)
ran the six VCO sweeps and the DTC bench at tt and ss first, with three seeds each in parallel: 12 to
14 ngspice runs on the 8 cores, each at about half a core. After 18 minutes no settling run had
started. Measured beside it, a DTC edge cost about 21 CPU seconds alone, 27 to 40 s with about one
run a core, and 48 s with 14 runs, so the overload also cost CPU time, not only wall time.

The settling run is the longest chain (fits, then 38 to 60 CPU minutes of one deck), and at ff it
would have started only when a VCO sweep ended, about 15 minutes in, which foretold a sign-off of
about two hours against CI's 120-minute limit.

## Cause
signoff runs a configuration's benches in the order of the rows that need them, and the locked
limits list the VCO and DTC rows before the lock rows. With `-j` at the core count the first eight
slots went to the VCO and DTC benches, and nothing held the number of simulations to the cores.

## Fix
Every ngspice run takes one of as many core tokens as there are cores (lock files in the temporary
folder, `bench/spicerun.py`), and `.ci/run` starts every bench and corner at once with `-j` at twice
the core count. Each bench's limit is 110 minutes, since it now covers waits for a token.

The first version kept three tokens for the settling runs for the whole sign-off. In the clean-clone
run the settling runs ended at 55 to 66 minutes, and the DTC benches then ran on five cores while
three tokens stood idle, with the ff DTC bench only in its first round of seeds. Now each settling
run holds a priority slot for the life of its bench, and one token is kept for each slot held.

In a second clean-clone run the VCO and DTC benches still took tokens in the first second, before the
settling runs had claimed their slots, and one settling run then waited for a VCO sweep to end. A
block bench's first runs now wait ten seconds after its start.
