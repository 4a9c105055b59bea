# coot-pointer

coot-pointer is a fractional-N clock synthesiser IP for the ADC and DAC clocks of a multi-standard
GSM/UMTS handset transceiver. It takes the handset's 26 MHz crystal and sets a four-stage ring VCO to
491.52, 614.4 or 737.28 MHz, and a post-divider by 1 to 16 gives the converter clock (61.44 MHz is
491.52/8). Its fractional error is cancelled in the reference path by a delay-line phase pointer used
as a DTC, whose gain is calibrated by sign-LMS. The design targets ASAP7 low-threshold FinFETs at
0.7 V ±5 % from -40 to 125 °C and is pre-layout.

```
 ref 26 MHz ─►[ DTC: 16 starved cells ► pointer 16:1 ► fine 5-bit load ]──refd──┐
                 ▲ gain[7:0]            ▲ code[8:5]       ▲ code[4:0]             ▼
                 │                      └─[ retime flops, clk = tap16 falling ]  [ PFD, reset delay, lead arbiter, wide ]
                 │                                  ▲ code[8:0]                  │ up, dn          ▲ div
                 │                                  │                [ CP + dummy, Icp 5 b, trim 5 b ] │
                 │                                  │                            │ vctrl           │
                 │                                  │                   [ LF: R1 + C1 ∥ C2 ]         │
                 │                                  │                            ▼                 │
                 │                                  │       [ VCO: 4-stage ring, band 5 b ] ──► [ MMD 16–31 ] ◄─ p[4:0]
                 │                                  │                            └──► [ post-div 1–16 ] ► [ buffer ] ► clk_out
 [ logic: registers, sequencer, band search, lock detect, accumulator 20 b, sign-LMS, offset loop ]
 [ bias: self-biased reference with start-up ] ──► every block
```

## Results

Figures from the runs that made them, pre-layout. "Transistors" is the block's own netlist on the
ASAP7 models with 0.15 fF on every local net. The settling run in CI is transistors for the bias,
DTC, PFD, charge pump and loop filter, with a behavioural oscillator and dividers that the same run
fits to their transistor decks at the corner, as the specification allows: the whole loop on
transistors costs about 790 CPU seconds a reference cycle against 94 for this run at tt.
"Whole sign-off from a clean clone" is `.ci/run` on a clean clone of commit 0b2feaf (2253 s, 37.6 minutes,
SIGNOFF OPEN). The pump rows are unchanged since the sign-off of commit 1457f24.

| row | limit | figure | corner | run | source |
|---|---|---|---|---|---|
| lock_tt: largest time error over the last ten cycles | ≤ 100 ps | 49.6 ps (initial error 288.1 ps, 21 cycles, pump code 5) | tt | `loop` settling run, whole sign-off from a clean clone | transistors, behavioural oscillator and dividers |
| lock at every corner | ≤ 100 ps | 49.6, 45.7, 64.5 ps (21, 21 and 23 cycles, the first check foretold by the ideal-DTC loop model) | tt, ss, ff | `loop` settling run, whole sign-off from a clean clone | as above |
| lock_drift | ≤ 20 ps | 15.6, 11.7, 12.3 ps | tt, ss, ff | `loop` settling run, whole sign-off from a clean clone | as above |
| loop_dtc_range: DTC range error, the run less the ideal-DTC model fitted against each cycle's code (own row) | ±0.5 % | +0.120, +0.042, -0.042 % at gains 142, 139 and 142, trimmed where 511/32 mean cells meet 511/512 of a period; +1.816 % with the gain three codes off its trim at tt (`make loop-gain-off` on commit 0b2feaf), which fails the row as it must while the lock rows pass (57.6 ps, drift 10.1 ps) | tt, ss, ff | `loop` settling run, whole sign-off from a clean clone; `make loop-gain-off` at tt | transistors and model |
| loop_offset: static offset at the middle pump trim, where each cycle's pump charge against its time error crosses zero in a run started in lock (own row) | ±2 ps | +0.13, +0.57, -0.02 ps; +4.96 ps with the pump trim 11 codes up at tt (`make loop-trim-off` on commit 0b2feaf), which fails the row as it must | tt, ss, ff | `hold` bench, whole sign-off from a clean clone; `make loop-trim-off` at tt | transistors, behavioural oscillator and dividers |
| cp_balance: the divider's lead at zero net pump charge, middle trim, vctrl 0.20 / 0.32 / 0.45 V (own row) | ±2 ps | -0.14 / -0.37 / -0.36, +0.66 / +0.04 / +0.10, +0.80 / +0.19 / +0.11 ps (before the pump's replica took a copy of the middle trim and its dummy buffer an output device for each input pair: +1.39 / -0.27 / -2.48, +4.63 / +0.93 / -1.95, +1.77 / +0.42 / -1.36 ps) | tt, ss, ff | `pfdcp`, whole sign-off from a clean clone (pump code 5) | transistors |
| vco_fmin | ≤ 450 MHz | 365.4 / 410.5, 376.8 / 401.6, 347.3 / 408.5 MHz | tt, ss, ff at -40 / 125 °C | `vco`, whole sign-off from a clean clone | transistors |
| vco_fmax | ≥ 800 MHz | 996.0 / 971.2, 998.2 / 935.3, 968.8 / 974.5 MHz | tt, ss, ff at -40 / 125 °C | as above | transistors |
| vco_overlap | ≥ 25 % | 86.6 / 87.2, 85.9 / 87.0, 87.0 / 87.3 % | tt, ss, ff at -40 / 125 °C | as above | transistors |
| VCO power at 737.28 MHz | 12 mW budget | 11.94 / 12.92, 8.50 / 9.41, 17.49 / 18.46 mW | tt, ss, ff at -40 / 125 °C | as above | transistors |
| dtc_range after trim, least of three seeds | ≥ 2.4 ns | 2.411, 2.412, 2.406 ns | tt, ss, ff | `dtc` in the whole sign-off from a clean clone, seeds 1 to 3 | transistors |
| dtc_step, largest | ≤ 6 ps | 6.21, 5.21, 6.93 ps (missed at tt and ff) | tt, ss, ff | `dtc` in the whole sign-off from a clean clone, seeds 1 to 3 | transistors |
| dtc_monotonic, smallest step | ≥ 0 | 2.82, 1.61, 3.18 ps | tt, ss, ff | `dtc` in the whole sign-off from a clean clone, seeds 1 to 3 | transistors |
| dtc_range_min, range at the fastest gain code (own row) | ≤ 1.2 ns | 0.821, 0.895, 0.790 ns | tt, ss, ff | `dtc` in the whole sign-off from a clean clone, seeds 1 to 3 | transistors |
| DTC gain code at the 2.4 ns trim | 0 to 255 | 219 to 221, 219 to 222, 218 to 221 | tt, ss, ff | `dtc` in the whole sign-off from a clean clone, seeds 1 to 3 | transistors |
| dtc_span_slow: range at the slowest gain code, 125 °C, R and C -20 %, 0.665 and 0.735 V (own row) | ≥ 2.4 ns | 3.185 / 3.223, 2.786 / 2.804, 3.802 / 3.872 ns | tt, ss, ff | `dtcslow` in the whole sign-off from a clean clone, seeds 1 to 3 | transistors |
| dtc_span_fast: range at the fastest gain code, -40 °C, R and C +20 %, 0.665 and 0.735 V (own row) | ≤ 1.354 ns | 0.919 / 0.925, 0.829 / 0.820, 1.084 / 1.105 ns | tt, ss, ff | `dtcfast` in the whole sign-off from a clean clone, seeds 1 to 3 | transistors |
| cycles_count, cycles_sign | 0, 0 | 0 and 0 over ten cycles as two runs of five from lock (tt, without KLU); 0 and 0 in the cost runs with KLU over two cycles at tt and one at ss | tt, ss | `make cycles`, outside CI (about 137 CPU minutes at tt and 109 at ss for ten cycles); ff has no operating point in its whole-loop deck | transistors |
| PFD reset pulse | 60 to 120 ps | 84.3, 111.6, 66.4 ps | tt, ss, ff | `pfdcp`, whole sign-off from a clean clone (pump code 5) | transistors |
| arbiter offset, two mismatch draws | ±2 ps | -0.5, -1.5, -0.5 ps | tt, ss, ff | `pfdcp`, whole sign-off from a clean clone (pump code 5) | transistors |
| charge-pump up/down mismatch, 0.20 to 0.45 V | ±3 % | 0.70, 1.90, 0.90 % at pump code 5 | tt, ss, ff | `pfdcp`, whole sign-off from a clean clone | transistors |
| balance-point move per trim step | ≤ 2 ps | 0.33, 0.44, 0.26 ps at pump code 5 | tt, ss, ff | `pfdcp`, whole sign-off from a clean clone | transistors |
| bias start-up after a cold ramp | ≤ 2 µs | 0.95, 0.97, 0.95 µs | tt, ss, ff | `pfdcp`, whole sign-off from a clean clone | transistors |
| divider count errors, 16 to 31 switching | 0 | 0, 0, 0 | tt, ss, ff | `mmd` bench by `signoff sim` (`make mmd`, outside CI); tt run on the plain decks of 2aff55a, ss and ff from runs of the earlier Python decks, which write the same netlists | transistors |
| post-divider duty, ÷1 to ÷16 | 45 to 55 % | 50.5, 50.7, 50.5 % | tt, ss, ff | `mmd` bench by `signoff sim` (`make mmd`, outside CI); tt run on the plain decks of 2aff55a, ss and ff from runs of the earlier Python decks, which write the same netlists | transistors |
| buffer edge into 250 fF, share of the period | ≤ 15 % | 6.7, 10.2, 4.5 % | tt, ss, ff | `mmd` bench by `signoff sim` (`make mmd`, outside CI); tt run on the plain decks of 2aff55a, ss and ff from runs of the earlier Python decks, which write the same netlists | transistors |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown | 0 failures in 18 cases, 0 outputs unknown after reset | tt | `logic` bench, whole sign-off from a clean clone (RTL closed around the SV model with its typed tt figures; reset test in Icarus) | model and RTL |
| model_logic: the same 18 cases on the model fitted at the corner (own row) | 0 failed checks | 0, 0, 0 | tt, ss, ff | `model`, whole sign-off from a clean clone | model and RTL |
| jitter, 10 kHz to 13 MHz at 737.28 MHz | ≤ 5 ps | 3.52, 3.58, 3.29 ps (the ring's legs split into fixed parts on filtered lines and a tuning part; the budget takes every source outside the stages coherently through step-measured gains; the drift of the filtered lines after release is an open fault, see signoff/pending) | tt, ss, ff | `model`, whole sign-off from a clean clone | model, an estimate from simulated device noise and the ring's impulse sensitivity |
| spur, worst over the fraction sweep | ≤ -35 dBc | -42.69, -43.50, -43.49 dBc | tt, ss, ff | `model`, whole sign-off from a clean clone | model fitted to transistor block figures of the same run |
| bandwidth, every band that band search can select, at its own lock voltage ±10 mV | 0.6 to 1.6 MHz | 1.170 to 1.289, 1.155 to 1.305, 1.101 to 1.177 MHz | tt, ss, ff | `model`, whole sign-off from a clean clone | model |
| phase margin, every band that band search can select | ≥ 45° | 56.6, 53.9, 55.2° | tt, ss, ff | as above | model |
| lock time from enable, bias from a cold supply ramp | ≤ 60 µs | 49.29, 49.60, 49.06 µs (near-integer words) | tt, ss, ff | `model`, whole sign-off from a clean clone | model and RTL |
| model agreement on the phase step | ≤ 20 % | 1.55, 1.53, 0.99 % | tt, ss, ff | `loop` settling run against the SV model filled from the same run's fits, whole sign-off from a clean clone | model against transistors |
| power at 737.28 MHz, buffer into 250 fF | ≤ 32 mW | 13.61 mW (VCO 12.18, DTC 1.14, pump 0.13 mW; logic not simulated) at pump code 5 | tt | `power`, whole sign-off from a clean clone | transistors, every block |

The specification's rows that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints. The costs behind the split between CI and the make targets are in
`doc/costs.rst`.

The design is only signed off where `signoff run` ends in SIGNOFF PASS.

## Tools

The project needs the `signoff` command, the project's sign-off: it runs the benches at the typical,
slow and fast corners and holds each figure to the specification's limits. Only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice 45 with its XSPICE code models and `ivlng.so`
(d_cosim with Icarus), Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT`, Python 3 with pytest and
NumPy, and GNU make.

## Use

```
make setup      # installs pytest and NumPy into build/venv, checks the EDA tools
make loop       # the main job: the settling run at the typical corner
make test       # the tests: logic, model, measurement code, bench runner
```

`make blocks` runs each block bench at the typical corner (`CORNER=ss` for another), `make logic`
the logic bench, `make model` the loop model bench (block figures, the SV model and the noise budget),
`make power` the power bench, `make signoff` the whole sign-off, and `make pending` prints the open
items. The ten reference cycles on transistors alone are too long for CI and have their own
configuration, `bench/cycles.toml` (`make cycles`; `COOT_CYCLES=2` runs a shorter cost run).
`make loop-gain-off` runs the settling deck at tt with the DTC gain three codes off its trim, on a
patched copy of the tree, which the `loop_dtc_range` row must fail. The Makefile and `.ci/run` put
`build/venv/bin` first on the PATH, because a distribution's own Python refuses pip.
`make budget` prints the noise budget of the last `make model` run, and `make dtc-seeds` reads twenty
DTC mismatch seeds at one corner. `make wire2x` reruns the benches with doubled wire loads and
`make crossings` runs the block benches at the crossings of the ranges.

## Layout

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits, and `coot_top.sp` above them |
| `bench/` | bench scripts and decks, the d_cosim wrappers, behavioural stand-ins in `bench/behav/` |
| `rtl/` | synthesisable SystemVerilog: the logic under `coot_logic` |
| `model/` | the real-number SystemVerilog loop model, its runner, the block measurements that fit it, the linear loop, the noise budget and the spur analysis |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, cost record, failure notes and plots |
