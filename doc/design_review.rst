Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given
only the requirements and the plan. They worked concrete cases by hand and ran no simulation. The plan
was fixed for every fault below and no limit was eased. "Run" says whether the test that covers a fault
has been run on the design as it stands, and where.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 1
     - The divider takes its modulus one cycle late, so at 737.28 MHz the PFD sees 0.48 ns and 0.87 ns
       of error on alternate edges, ``wide`` fires every cycle and lock never asserts.
     - high
     - The addition at divider edge j sets the cycle that ends at edge j+1 and the DTC delay of
       reference edge j+1 (see the pipeline in the datasheet).
     - Accumulator test: divider time error against -r·Tvco index by index; ``cycles`` count check;
       settling run.
     - accumulator test runs in CI (F = 0, 1, 4096, 2^16, 2^19, 2^20 - 1); the ``cycles`` count
       gave 0 errors over ten cycles at tt (two runs of five, ``make cycles``)
   * - 2
     - Sign-LMS pairs ``lead`` of edge k with code k+1. The sign correlation is -0.43 at 737.28 MHz,
       so the gain runs to a DAC end.
     - high
     - The applied code travels through the same synchroniser stages as ``lead``.
     - Logic bench at F = 374261 and 661409 with the gain 5 % off, and the logic fault patch.
     - logic bench in CI (RTL around the SV model at tt): at 614.4 and 737.28 MHz with the gain
       preset 5 % off, the gain ends within 0.7 of a DAC step of its trim; with the fault patch the
       bench misses 11 checks (no lock at 614.4 and 737.28 MHz at pump code 5)
   * - 3
     - The DTC code wraps when the residue is zero, so at F = 4096 the reference is 1.356 ns early
       every 256 cycles (a -32 dBc spur).
     - high
     - code = 511 - r[19:11], so r = 0 gives the longest delay.
     - Accumulator test with F = 0, 1, 4096, 2^16, 2^19 and 2^20 - 1; spur sweep of the model.
     - accumulator test runs in CI; the model's fraction sweep (the ``model`` bench in the whole sign-off from a clean clone) gives -43.38, -42.74
       and -44.06 dBc at tt, ss and ff
   * - 4
     - The loop was sized on crossover, but the row limits the closed-loop bandwidth, which reached
       1.75 to 2.03 MHz in the band with the highest Kv/f.
     - high
     - Crossover 0.65 MHz, zero 0.16 MHz, pole 2.6 MHz, Icp in 10 µA steps. The model reports the
       -3 dB point with the PFD's sampling delay.
     - Model rows bw_min, bw_max and phase_margin at every corner and band.
     - the ``model`` bench in the whole sign-off from a clean clone: 1.060 to 1.146 MHz and 57.2° at tt, 0.649 to 0.721 MHz and 58.9° at ss,
       1.264 to 1.343 MHz and 55.6° at ff, pump code 5
   * - 5
     - With R1 = 10 kΩ and a 6 mW VCO the jitter came to 5.0 to 5.5 ps at 125 °C.
     - high
     - R1 2.5 kΩ, C1 390 pF, C2 26 pF, Icp about 110 µA, VCO 12 mW.
     - Model jitter row at every corner.
     - the ``model`` bench with the coherent budget: 18.15, 19.08 and 15.97 ps at tt, ss and ff,
       missed; the common noise of the ring's bias chain and band switches gives almost all of it
       (jitter failure notes)
   * - 6
     - A fine full scale 3 % off one cell makes every tap boundary 9.1 ps or 0.3 ps, and 0.6 % cell
       mismatch gives negative steps.
     - high
     - Fine stage on a copy of the cell node, full scale one cell plus 1.7 ps, tracking within ±1 ps,
       cell mismatch under 0.5 % by fin count.
     - ``dtc`` rows over mismatch seeds at every corner.
     - ``dtc`` bench at tt, ss and ff: monotonic, but boundary steps up to 6.68 ps at tt and
       7.05 ps at ff, because the fine full scale tracks the cell only within -1.3 to +1.8 ps
   * - 7
     - The PFD's decision offset gives sign-LMS a dead zone of 3.6 ps or more, which leaves a -34 dBc
       sawtooth.
     - medium
     - ``lead`` from a symmetric arbiter, and an offset loop that trims the charge pump until ``lead``
       is high half the time.
     - Model spur row with the arbiter offset fitted from the ``pfdcp`` bench; logic bench case with a
       planted offset.
     - logic bench case with +3 ps planted: trim 9 against a balance of 8.7, ``lead`` high in
       253 of 512 cycles; the model spur row, with the offset fitted at each corner, holds in the
       whole sign-off
   * - 8
     - At near-integer words the error transfer cancels the residue's in-band harmonics, so LMS loses
       its gradient and the gain random-walks out of the -35 dBc window in 0.2 ms.
     - high
     - Freeze LMS when min(F, 1 - F) < 1/16, after calibrating at F ± 1/16.
     - Spur sweep at near-integer words; logic bench case at F = 4096.
     - logic bench case at N = 28, F = 4096: gain frozen at 152 against 151.7, lock only after F
       is restored; the spur sweep at near-integer words runs in the whole sign-off (see case 24)
   * - 9
     - The benches as first planned came to about 980 core-minutes, over the 120-minute CI limit, and a
       transistor loop at 1 ps steps would take 8 hours.
     - high
     - One ngspice session a bench, measured costs, the settling run with a behavioural oscillator and
       dividers, ten transistor cycles from lock, the model fitted on the bands in use.
     - CI log times each bench; the measured costs are in the cost record.
     - costs measured and recorded; CI prints the time of each step

Second review of the plan
-------------------------

A second reading of the plan against the specification found three more cases. None was simulated
by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 10
     - A charge-pump bleed flows for the whole reference cycle, so one step of a 5-bit bleed of ±5 %
       of Icp moves the balance point by 124 ps against a need of 2 ps. The offset loop would hunt
       between two codes, LMS would see a constant ``lead`` and ``cal_fail`` would stay low.
     - high
     - No bleed. A 5-bit trim of about ±6 % of Icp on the UP source flows only while UP flows, so a
       step moves the balance point by a fraction of a picosecond.
     - ``pfdcp`` bench (trim step); model with the offset loop.
     - ``pfdcp`` bench at tt, ss and ff: 0.27 to 0.42 ps a step (transistors)
   * - 11
     - At 491.52 MHz with R and C both +20 % and a typical gain preset, the DTC spans 2.93 ns and the
       uncorrected sawtooth trips ``wide`` every 10 cycles, so the 64 clean cycles never come and
       calibration, which waits for lock, never starts.
     - high
     - The offset loop and LMS start at release with a large first step, and the lock count begins
       after the gain has converged. The start-up budget grows to about 45 µs.
     - Model lock-time run at 450 MHz with R and C crossed; logic bench.
     - logic bench at tt: lock 40.25 µs after enable at the three channels; the case with R and
       C crossed is not run
   * - 12
     - For N = 28 and F = 4096, LMS calibrates at F + 1/16 and lock is asserted while the output is
       1.625 MHz high.
     - high
     - Lock stays low through calibration at the shifted fraction; F is restored, the loop settles,
       and only then the 64-cycle lock count runs. Lock time is measured to that assertion.
     - Logic bench case at F = 4096; model lock-time row.
     - logic bench case at N = 28, F = 4096: lock low through calibration, 55.17 µs after enable

Review of the changed plan
--------------------------

The charge-pump trim and the new start-up sequence were reviewed again, as the plan had been, by a
reviewer given only the requirements and the changed plan. The reviewer worked a linear loop model, a
sign-LMS Monte Carlo and a sign-loop simulation of the offset loop, and ran no circuit simulation.
The lock-time row still holds in every case worked (42 µs with R and C crossed, 46 to 48 µs with both
+20 %). The step and range of the in-pulse trim, its charge per cycle (a reference spur well below the
budget), the drive that LMS keeps at F near 1/16, and the restore transient (no cycle slip) were found
sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 13
     - Lock does not depend on the calibration's outcome. ``wide`` needs 0.28 ns of error, so lock
       asserts with the DAC pinned at its 1.2 ns end against a 1.356 ns period (N = 28, F = 4096):
       ±78 ps of in-band sawtooth, a -19 dBc spur, with ``cal_fail`` high. Waiting for convergence
       instead would leave the output 1.625 MHz high for ever.
     - high
     - Calibration gets a fixed window and F is restored whatever the outcome. Lock needs
       calibration done, ``cal_fail`` low and the trim off both rails, and a status bit reports a
       trim at a rail.
     - Logic bench cases with the gain DAC forced to a rail at F = 4096 and with the trim pinned:
       F restored, lock low, flag set.
     - logic bench cases with the DAC forced to either rail and with the trim pinned: ``cal_fail``
       or ``trim_rail`` set, F restored, lock low
   * - 14
     - Starting the offset loop and LMS at release lets the pull-in transient drive them. At
       491.52 MHz, R and C +20 % and 2.25 % initial frequency error, the error stays above the whole
       trim range for 8.4 to 8.8 µs and the trim runs to a rail. With the 300 ps preset error
       ``lead`` holds one sign for 10 to 14 cycles and then the other for 40 to 89.
     - medium
     - Both loops wait after release (9 µs at first, 6 µs since the cold-start schedule, with the
       offset search starting 9.8 µs after release). The offset search then runs with LMS held, then
       LMS, then slow offset tracking (a lead count of 32 either way a code). The offset loop waits 4 µs
       after F is restored (7 µs at first).
     - Model start-up at R and C +20 %, 491.52 MHz, 2.25 % initial error, F = 349525, comparing the
       trim and gain at lock with their static optimum; logic bench checks of the holds.
     - logic bench: the holds are checked in every case and pass; LMS now runs coarse before the
       offset search (case 26 below); the model start-up with R and C +20 % is not run
   * - 15
     - The trim range is too small. At the slow supply the pump has about 0.2 V of headroom, so with
       three mirror pairs σ = 0.49/√nfin. At 128 fins 3σ is 13 % of Icp, against ±6 % of trim, which
       leaves 4.2 to 8.4 ps uncovered and a dead zone for LMS worth -38 dBc at near-integer words.
     - medium
     - Widen the trim to about ±25 % of Icp in 7 bits (0.47 ps a step at a 120 ps reset pulse), or
       add a DN trim and size the pump for 3σ under 10 %.
     - Charge-pump mismatch run at the slow and fast corners reporting the trim code needed; model
       spur sweep with those offsets.
     - open: the pump still has ±6 % in 5 bits
   * - 16
     - Calibrating at the shifted fraction leaves a gain error of 1/(16(N+F)), 0.35 % at N = 18.
       With one DAC step more when LMS freezes this is 0.58 %, over the 0.5 % budget, a -44.7 dBc
       spur at N = 18, F = 4096.
     - low
     - Calibrate at F + 1/16 and F - 1/16 and freeze at the rounded mean of the two integrators
       (about 6 µs more).
     - Model near-integer sweep (F = 1, 4096, 2^20 - 1) reporting the final gain error.
     - logic bench case at N = 28, F = 4096: gain 152 against an ideal 151.7; the model sweep at
       N = 18 is not run
   * - 17
     - The start-up case named the wrong corner. With R and C crossed, R1·C1 stays near nominal
       because Icp·R1 tracks. The slow case is both +20 % (R1·C1 × 1.44), where release needs 8.8 µs
       and the restore 7.7 µs, over their 8 and 6 µs lines (the 60 µs row still holds).
     - low
     - The start-up case is N = 18 at a near-integer word with R and C both +20 % and the lowest
       Kv/f. The budget lines become 9 and 8 µs.
     - Model start-up case.
     - not run

Review of the first loop
------------------------

The first transistor loop was read from its netlists, decks, cost record and open items, and one DTC
deck was rerun at tt to time it. Six faults stood between the parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 18
     - The DTC trim is too narrow. At tt the line spans 2.04 to 2.21 ns at the fastest gain code and
       reaches 2.4 ns near code 205, because the cell is mostly fixed gate delay. No code gives the
       1.354 ns full scale of 737.28 MHz, so the loop can't start in lock there.
     - high
     - The current-set ramp is at least 80 % of the cell at the 2.4 ns trim, and the trim spans
       1.2 ns or less to 2.4 ns or more at every corner.
     - ``dtc`` bench, with the project's own row ``dtc_range_min`` (``dtc.range_min_ns`` ≤ 1.2)
       beside the three locked rows.
     - ``dtc`` bench at tt, ss and ff with seeds 1 to 5: 0.65 to 0.99 ns at gain 0, trimmed to
       2.41 to 2.43 ns at gains 186 to 253 (transistors); seed 4 leaves two codes at ss (pending
       list, dtc-trim-margin)
   * - 19
     - The settling run used a behavioural DTC, where the specification allows only the oscillator and
       dividers to be behavioural.
     - high
     - Transistor DTC in the settling run, with the time step growing between its edges.
     - ``loop`` bench at every corner; the lock figure in the README names that run.
     - ``loop`` bench in CI with the transistor DTC: at tt 41.3 ps over the last ten of 20 cycles
       from 288.0 ps, drift 14.6 ps; at ss 39.8 ps, drift 4.0 ps; at ff the run stops on the time step after 16 cycles
       (open, in the pending list)
   * - 20
     - Benches end at their time limits: ``dtc`` and ``cycles`` finished no corner, ``vco`` stopped at
       -40 °C on the time step and ``loop`` stopped at ff in its fit. A time-out is a failed check.
     - high
     - Bench costs cut from the measured unit costs (trim from few probes, taps from few edges, KLU,
       larger steps where accuracy holds), and Gear integration for the VCO sweep.
     - CI prints each bench's time; a comparison of the cheap and the slow DTC measurement on one
       seed.
     - ``vco`` runs through at every corner and both temperatures, with Gear reruns and, at ff,
       -40 °C, a node shunt; ``dtc`` finishes a corner with five seeds in 85 to 150 CPU minutes;
       the settling run with the transistor DTC costs about 63 CPU minutes at tt and runs in CI;
       ``cycles`` costs about 2.5 CPU hours a corner and is a make target; the cheap and slow DTC
       readings of seed 1 at tt both gave a 2.4270 ns range, with boundary steps 0.55 to 0.83 ps
       apart
   * - 21
     - The loop was sized on a guessed oscillator gain. The 737.28 MHz band tunes at 790 MHz/V against
       350 to 530 MHz/V, and Icp·R1 moves 0.80 to 1.31 with the PTAT bias, so crossover and margin
       drift with corner and band.
     - high
     - Icp sized from the measured gain of each band at each corner, or Icp·R1 made to track 1/Kv.
     - Model rows ``bw_min``, ``bw_max`` and ``phase_margin`` at every corner and band.
     - pump code 5 (60 µA) at the three channels from the fitted 790 MHz/V; the model rows hold at
       tt, ss and ff in the whole sign-off
   * - 22
     - Testbenches were written as Python strings, so a designer can't read or rerun one without the
       script, and five scripts carried their own copy of the edge helpers.
     - medium
     - Plain decks ``bench/tb_*.sp`` and one measurement module with tests.
     - Reading; the duplicate report.
     - one waveform module (``bench/waveform.py``) with its tests; the DTC, pump, divider,
       ten-cycle, power and model testbenches are plain decks, each checked against the netlists the
       earlier scripts wrote (the pump bench rerun at tt with every figure equal); the VCO sweep and
       the settling run still build their decks in Python
   * - 23
     - The divider bench stays outside CI at 14 to 23 minutes a corner, so its count rows are checked
       outside CI only.
     - medium
     - A cheaper divider bench, or its count check inside the ``cycles`` run.
     - CI log.
     - the ``cycles`` run counts the VCO periods between divider edges against the modulus
       (``cycles.count_errors``), but it runs outside CI too; the divider bench took 2272 CPU s at tt
       and stays outside CI

Review of the logic, the model and the pump code
------------------------------------------------

The pump code per channel, the calibration order and windows of the logic, the register limits, the
loop model and the seed count were reviewed by a reviewer given only the requirements and the changed
plan. The reviewer worked a linear loop model with a half-period sampling delay and ran no circuit
simulation. It found sound the bandwidth and margin at 790 MHz/V (0.82 to 1.41 MHz and 55.0 to 58.4°
over Icp·R1 0.80 to 1.31 and C ±20 %), the coarse-first calibration order, the coarse and restore
windows, the lock time (41.2 µs, 56.1 µs at near-integer words, with the bias at its 2 µs budget) and
three seeds in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 24
     - A near-integer word just inside the threshold gives a calibration word that is near-integer too.
       At N = 28, F = 985088 the first windows run at 29 + 2^-9, so the codes sweep one side of 256
       and ``lead`` carries no gain information. With the preset 20 steps off, the frozen gain is
       about 5.6 % off, a -35 to -29 dBc spur, while ``wide`` stays low and lock asserts. At
       F = 63488 the second window is blind and drifts 6 to 8 steps (-41 to -47 dBc at ss).
     - high
     - Calibrate at N + F ± 1/8, so both calibration words are at least 1/16 from an integer, and
       start the second window's LMS at half a step for 32 cycles.
     - Model spur sweep and logic bench cases at F = 63488, 65535, 983041 and 985088 at ss and ff,
       checking the gain within 0.5 % after restore.
     - fixed: calibration at N + F ± 1/8; logic bench cases at N = 28, F = 63488 and 985088 with the
       gain preset 20 steps low missed their gain (143 and 82 against 151.3 and 145.3) at ± 1/16 and
       pass at ± 1/8 (152 and 145), lock 55.17 µs after enable; ss and ff and the spur sweep not run
   * - 25
     - One pump code serves every band and corner only while Icp·R1·Kv stays within 0.583 to 1.476 of
       nominal, so Kv must stay under 890 MHz/V at ss and over 576 MHz/V at ff in every band that
       band search can select. At ss with 952 MHz/V the bandwidth is 1.64 to 1.72 MHz.
     - medium
     - Centre the window (about 0.906 of the present gain) and take the pump code from a band-indexed
       table made from the VCO bench.
     - Model rows ``bw_min``, ``bw_max`` and ``phase_margin`` for every band in use with Kv ±20 %.
     - ``model`` bench by ``signoff sim`` at tt, ss and ff: the rows hold at every corner (0.649 to
       1.343 MHz, 55.6 to 58.9°); the ss stop at 491.52 MHz came from the model's straight-line DTC
       cell, not from the loop, and the model now reads the cell of every gain code
   * - 26
     - The jitter budget was not redone for the lower pump current: the R1 term grows to 2.05 ps at tt
       and 2.27 ps at ff and the pump term to 1.08 ps, so the total is about 4.4 ps at 125 °C, with
       0.6 ps of margin and the stretch row lost.
     - medium
     - Pump code 10 with R1 1.24 kΩ, C1 790 pF and C2 53 pF gives the same bandwidth and about
       3.95 ps in all, at the cost of capacitor area.
     - Model jitter row at every corner.
     - ``model`` bench with the coherent budget: 18.15, 19.08 and 15.97 ps at tt, ss and ff, over
       the row, almost all of it the common noise of the ring's bias chain and band switches, so the
       pump current is not what sets it (jitter failure notes)
   * - 27
     - A trim that legitimately ends at code 31 at the slow supply leaves ``cal_fail`` low and lock low
       for ever, because the 1024-cycle watchdog starts only after a lock has been lost; the
       ``cal_fail`` path has no end state either.
     - medium
     - Set ``cal_fail`` with a cause bit when the trim ends on a rail, start the watchdog on entry to
       the run state, allow one retry, then stop in a fail state.
     - Logic bench cases with pump mismatch beyond the trim range and with the DAC at a rail,
       checking a bounded fail state.
     - fixed in part: a trim that the offset loop leaves on a rail now sets ``cal_fail`` (logic bench
       case with -15 ps planted: trim 31, ``cal_fail`` low before the change, high after, lock low,
       sequencer in its run state). The end state is that run state with ``lock`` low until software
       clears ``enable`` or writes a word; no retry is made
   * - 28
     - The model's VCO is the chord of each band between 0.20 and 0.45 V, while the bandwidth window
       leaves +13 %/-27 % of Kv headroom, so a chord-to-tangent difference can change the verdict; the
       step comparison with the settling run shares the same fit and can't catch it.
     - medium
     - Measure the bands in use at the lock vctrl ±10 mV and use the tangent, or a table, in the model
       and the behavioural oscillator.
     - Tangent fit against a transistor vctrl-step run.
     - not run
   * - 29
     - With N = 30 and F above 15/16 the calibration at N + F + 1/16 needs modulus 32, and with N = 16
       and F under 1/16 it needs 15. Only pump codes 4 and 5 meet the bandwidth rows at 737.28 MHz.
     - low
     - Clamp N + F to 17.31 to 30.77, and flag pump codes outside the table.
     - Register writes in the logic bench.
     - not run
   * - 30
     - The spur row takes the DTC transfer of one seed, while the row asks for the worst of the
       mismatch run (three seeds a corner).
     - low
     - Sweep the three seeds and report the worst.
     - Model spur row.
     - not run

Review of the corners
---------------------

The logic, the model and the corner runs were read from the netlists, the decks, the model and the
failure notes, with short runs on copies: per-device ``.noise`` of the VCO's bias network at tt,
operating points of the DTC's bias and gain DAC over eight mismatch seeds, the linear loop and the
SV model closed around the RTL, and the two theses' figures against the model's own functions.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 31
     - Every source of the VCO's bias chain reaches all four stages at once, but the budget adds it
       into the ring's nodes as independent noise. Referred to vctrl through the gain measured by a
       voltage step (816 MHz/V at tt, band 21) it gives -91.2 dBc/Hz at 1 MHz and 17.8 ps through
       the loop, against the model's 8.04 ps.
     - high
     - Take every source outside a stage coherently through its measured sensitivity, and split
       each leg into a fixed part on a filtered, buffered line and a tuning part with its own diodes.
     - Model jitter row at every corner from the coherent sum; a budget test where one source feeds
       every stage.
     - the model bench sums every source outside the stages coherently on the four gate-line groups
       (``test_source_common_to_every_stage_adds_coherently``, ``test_vctrl_path_gives_back_the_step_kv``).
       With the legs split and the fixed lines filtered, the whole sign-off from a clean clone of
       commit e17428b gives 3.52, 3.58 and 3.29 ps at tt, ss and ff, against 5 ps (see the jitter
       failure note, attempt 5)
   * - 32
     - The bias block's 4-fin mirrors move ``ibn_dtc`` from -49 % to +57 % over eight seeds, and
       seed 4 trims at gain 253 of 255 at ss. Icp and the VCO bias come from the same mirrors.
     - high
     - Output mirrors of at least 64 fins, for about 8 % σ.
     - Pump bench Icp over its draws; DTC trim codes over seeds.
     - open. A second attempt (128-fin mirrors on 10 kΩ, a larger PTAT pair) spreads 2 to 6 % at every
       corner by an operating point of 32 blocks, and the settling runs at ff and the model bench at tt
       pass on it, but at ss the settling run's trim search takes a code 0.39 % off target and the
       range row misses at -0.676 %, and the ss currents move 1 to 4 %; it is not merged (bias mirror
       spread failure note)
   * - 33
     - At ss the DTC trims at 245 to 253 of 255 with 15 % of its current left, and one code moves
       the current by 1.66 % against a 0.5 % gain budget.
     - high
     - A gain DAC that adds current, with headroom at both ends and a step of 0.5 % or less.
     - Own row on the trim's distance from the rails, from the ``dtc`` bench.
     - open for the step. The DAC now adds current on the DTC's own reference (case 61), and the
       trims sit at codes 219 to 222 for 2.4 ns and 139 to 142 at 737.28 MHz at every corner, but a
       code still moves the current about 0.7 % at the 737.28 MHz trim
   * - 34
     - Boundary steps reach 6.20 and 7.01 ps at tt and ff because the fine full scale does not
       track the cell.
     - high
     - A fine-gain trim set on each die by a second sign-LMS on the fine code's sign.
     - ``dtc_step`` over seeds at every corner.
     - open: 6.21, 5.21 and 6.93 ps at tt, ss and ff in the whole sign-off from a clean clone of
       commit e17428b
   * - 35
     - The lock rows read the loop's slow tail. A linear loop with an ideal DTC stops where the
       settling runs stopped, and with a 4 % DTC range error it still passes.
     - high
     - The settling run subtracts the loop model's response with an ideal DTC and fits what is left
       against each cycle's code. The range error and the static offset are rows of the design
       (``loop_dtc_range`` within ±0.5 %, ``loop_offset`` within ±2 ps), and the first check comes
       at the cycle where the model foretells that the lock rows hold.
     - ``loop`` bench at every corner; ``make loop-gain-off`` (the settling deck at tt with the gain
       three codes off its trim, a test patch on a copy of the tree) must fail the range row.
     - ``loop`` in the whole sign-off from a clean clone: -0.085, -0.173 and -0.391 % and +6.56,
       +13.63 and +2.42 ps at tt, ss and ff, after 22, 26 and 21 cycles. ``make loop-gain-off`` at
       tt: +1.785 %, the row fails while the lock rows pass (52.5 ps, drift 9.2 ps). The offset row
       missed at every corner. Its cause was traced to skew within the pump's steering pairs, and
       with the PFD's outputs aligned the whole sign-off gives -0.094, -0.185 and -0.397 % and
       +1.41, +3.68 and +0.91 ps; the ``pfdcp`` bench's own balance row (``cp_balance``, 0.20 to
       0.45 V) still misses at tt and ss (see the static-offset failure note). The fit's offset
       takes in the pump's large-signal difference between its DN and UP sides, so the offset row
       is now read by the ``hold`` bench, a run started in lock, by each cycle's charge against its
       time error; with the flat pump the whole sign-off gives +0.19, +0.82 and -0.01 ps at tt, ss and ff,
       and ``make loop-trim-off`` (the pump trim 11 codes up, a test patch on a copy) reads +4.82 ps
       at tt and fails the row
   * - 36
     - The bandwidth rows took one slope per band from vpre to 0.45 V and missed the bands that
       the count threshold of band search can select below or above the target.
     - high
     - The gain at the lock voltage ±10 mV for every band that the count threshold can select, at
       every corner.
     - Model ``bw_min``, ``bw_max`` and ``phase_margin``.
     - ``model`` bench in the whole sign-off: 1.113 to 1.176 MHz and 57.1° at tt over bands 4, 5,
       12, 13, 20 and 21; 0.761 to 0.829 MHz and 58.4° at ss over bands 4, 12, 13 and 22; 1.247 to
       1.306 MHz and 55.6° at ff
   * - 37
     - At near-integer words the gain is frozen after calibration, while the starved cells follow
       the PTAT bias at about 0.38 %/K, so about 4 K of warming after lock fails the spur row.
     - high
     - The gain keeps tracking after F is restored.
     - Model case with a 0.4 %/K drift over 10 K after lock.
     - open
   * - 38
     - The spur figure is optimistic: tap errors enter the model summed twice, lines below 10 kHz
       are dropped, near-integer words run at N = 28 alone, and one seed with a linear fine stage
       stands for the mismatch run.
     - high
     - One tap-error convention with a known-answer test, every word's fundamental resolved, more
       words, and the worst of three seeds with the measured fine codes and DAC steps.
     - ``spur`` row; model test with a known tap-error vector.
     - open
   * - 39
     - The 53.9 µs lock time assumed a bias settled in 0.03 µs. A cold ramp adds about 1 µs, and
       two restarts of the lock count would pass the 60 µs row.
     - medium
     - Bias settle from the cold ramp, a case with ``wide`` during the lock count, and a shorter
       schedule with at least 10 µs of margin.
     - ``lock_time`` row and a logic case.
     - ``model`` bench in the whole sign-off: 47.44, 47.75 and 47.21 µs at tt, ss and ff with the
       cold-ramp bias (1.28 µs at tt, 1.60 µs at ss); logic case ``wide_restart`` on the model
       fitted at tt: 52.14 µs. After the near-integer calibration was reworked: 49.29, 49.60 and
       49.06 µs in the next whole sign-off, and ``wide_restart`` 54.29, 54.79 and 53.06 µs
   * - 40
     - The logic's cases run on a hand-typed model whose DTC cell is a straight line, where
       491.52 MHz trims to gain 247 against 200 on the model fitted at tt.
     - medium
     - The same cases also run on the model fitted at each corner.
     - ``model_logic`` row of the ``model`` bench.
     - whole sign-off, 17 cases: 0 failed checks at tt, 2 at ss and 3 at ff; after the calibration
       windows and the testbench's readings were mended (logic failure notes), 0 at every corner in
       the next whole sign-off
   * - 41
     - N = 30, F = 2^20 - 4096 asks for 805.9 MHz and the register block takes it.
     - medium
     - A status bit, and no lock attempt outside 450 to 800 MHz.
     - Logic case.
     - logic bench case ``out_of_range`` at both edges of the range passes
   * - 42
     - The ten-cycle rows run outside CI at about 790 CPU s a reference cycle.
     - high
     - KLU and cheaper settling runs; if the whole CI still passes 100 minutes, the rows stay a
       make target with their measured cost.
     - CI log with each bench's CPU and wall time.
     - with KLU the ten cycles would cost about 137 CPU minutes at tt and 109 at ss (one- and
       two-cycle runs, 0 count and sign errors); they stay ``make cycles``, and ff's whole-loop deck
       still finds no operating point


Review of the settled lock
--------------------------

The settled-lock work, the DTC's measured taps and the plans for the ring's bias and the DTC's gain
were read against the requirements, with the project's own functions run on a clean clone's sign-off
(no transistor deck). Nine cases were found, numbered on from the round before. Cases 43, 44 and 47
to 51 concern the DTC's gain, the spur sweep, the model's defaults, the status bits and the ten-cycle
rows, and are still open. The two on the ring's bias are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 45
     - With the legs split, the ring loses its gain at ss on a band that band search can select
       (144 MHz/V on band 22 in a split copy), and one pump code gives 0.27 MHz of bandwidth there.
     - high
     - Size the tuning path for ss, keeping Kv on every selectable band and corner inside one pump
       code's window.
     - Model ``bw_min``, ``bw_max`` and ``phase_margin`` over every selectable band at every corner.
     - ``model`` by ``signoff sim`` with the split ring: 1.17 to 1.29 MHz and 56.6° at tt, 1.16 to
       1.30 MHz and 53.9° at ss, 1.10 to 1.18 MHz and 55.2° at ff, at pump code 5; Kv at the lock band
       694 and 969 MHz/V at ss and ff from a 5 mV step
   * - 46
     - Opening the filter's bypass moves the band at 125 °C, because gate leakage through 100 kΩ
       drops the lines 1.9 to 5.0 mV (about 1.8 % slow).
     - high
     - A follower after the RC, or the band counted again after release.
     - ``vco`` bench figures of the lines' drop and of the frequency move when the bypass opens.
     - no follower in the netlist, so the band moves; 50 kΩ in place of 100 kΩ halves the move.
       ``vco`` by ``signoff sim``: drop -2.26, -2.21 and -2.19 mV and move -0.64, -0.58 and -0.66 %
       at 125 °C (tt, ss, ff), under 0.2 mV and 0.07 % at -40 °C. At ss, 125 °C the 737.28 MHz band
       locks at 0.331 V and the move takes about 8 mV more. Its timing is case 53

Review of the rebuilt ring bias
-------------------------------

The ring's bias without followers (50 kΩ and 400 pF filters carrying the legs' gate
leakage) was reviewed against the specification alone, with the changed plan's VCO row, by
arithmetic on the stated figures (no simulation). Nine cases were found. Case 53 was then run in the
loop model and confirmed. Followers fix it and were run through a whole sign-off, which missed one
logic check on the model at ss, so they are not in the netlist yet (jitter failure note).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 52
     - The release move is quoted at tt, 125 °C alone, while the drop and the lines' gains give
       about 1 % there and up to 1.2 % with R +20 %.
     - medium
     - State the move at every corner and temperature end.
     - ``vco`` bench ``release_shift_pct`` and ``line_drop_uv`` at every corner, -40 and 125 °C.
     - ``vco`` by ``signoff sim`` at tt, ss and ff: see case 46
   * - 53
     - The drop builds over about 20 µs after release, during the calibration. The loop lags the
       slowing ring by up to about 60 ps (a linear loop at pump code 5, Kv 850 MHz/V, 0.64 %), so
       the offset search and sign-LMS see a one-sided error, the pump trim may rail, and lock may
       come after the 60 µs row.
     - high
     - Cancel the leakage at the filtered node, or release the bypass only after lock with the
       offset tracking held while the drop settles, or a quiet follower (a few mS of gm).
     - Model cold start at 125 °C with the drift after release; a logic case on the release.
     - open. In the loop model with the drift applied from the bypass's fall (runs outside the
       sign-off): at tt (-0.105 %) the trim ended the calibration at 24 against 12 with 10 failed
       logic checks, and at ss (-0.644 %) the offset search took the trim to its rail, ``cal_fail``
       latched and no run locked. With followers the move is under 0.01 % and a whole sign-off met
       every row but one logic check at ss (near-integer gain one step and 0.01 off)
   * - 54
     - Kv goes as 1/R through the degenerated V-to-I, so with R and C crossed against the PTAT
       pump current the bandwidth leaves 0.6 to 1.6 MHz (0.56 MHz at ss, cold, R +20 %; 2.0 MHz at
       ff, hot, R -20 %).
     - high
     - Set the pump code from a two-point count, or a pump current that follows the resistors.
     - Model bandwidth rows at the crossings (``make crossings``).
     - open. The ``vco`` bench by ``signoff sim`` misses the range row at both crossings: band 31
       reaches 714.4 MHz at 0.45 V at ff, -40 °C with R and C +20 %, and band 0 stays at 478 MHz at
       0.20 V at ss, 125 °C with R and C -20 %. The model has not been run there
   * - 55
     - The V-to-I's threshold moves with temperature, so a band locked hot needs more vctrl when
       it cools.
     - medium
     - A V-to-I referenced to vpre, or frequency against temperature stated for each band.
     - ``vco`` bench, vctrl to hold each lock frequency at the other temperature end.
     - open
   * - 56
     - The control range must hold a band picked one count low plus the release move.
     - low
     - Keep the least tuning range above about 14 %.
     - ``vco`` bench ``tune_min_pct``.
     - ``vco`` by ``signoff sim``: least tuning range 25.2 / 20.2 %, 23.1 / 18.9 % and 27.3 / 21.0 %
       at tt, ss and ff, -40 / 125 °C
   * - 57
     - The filter resistors and the V-to-I carry noise near the loop's bandwidth.
     - medium
     - Count both in the budget.
     - Model jitter row.
     - both are rows of the model bench's budget (fixed-line filters, V-to-I)
   * - 58
     - The bypass must settle the lines within the band search's first window, and the open switch
       must not leak across the resistor at ff, 125 °C.
     - low
     - Size the switches and state the diodes' currents.
     - ``vco`` bench at ff, 125 °C.
     - open; the lines are driven by the 20- and 40-fin diodes at about 240 µA (a settling time
       constant near 0.2 µs, not simulated)
   * - 59
     - If the bypass closes while the loop is closed, the ring steps and ``wide`` reports a false
       loss of lock.
     - low
     - Preset vctrl in the same cycle as the bypass closes.
     - Logic case on a channel change and an ``ok`` drop.
     - logic bench case ``bypass``: the bypass rises in the same cycle as ``preset`` on a channel
       change and when ``ok`` drops
   * - 60
     - The two 400 pF capacitors are about 0.4 mm² of metal at 2 fF/µm².
     - low
     - State the area in the datasheet.
     - Datasheet.
     - the datasheet states it

Review of the DTC's own reference
---------------------------------

The DTC's gain DAC and its new reference were reviewed against the specification alone, with the
changed plan's DTC section and the DAC's netlist, by a reviewer who ran operating points over the
corners and crossings, an AC sweep of the amplifier's loop gain (worst phase margin 53.6°), start-up
and gain-step transients and 60 mismatch seeds of the DAC alone. The cells, the fine stage and the
range decks were not part of that review, and the source resistors of case 63 were added after it.
Case 61 is the fault that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 61
     - One code's span moved 3:1 with R and temperature: at ff 2.32 ns at the slowest code hot,
       1.46 ns at the fastest cold.
     - high
     - The DTC's own vdd/2-over-R reference, not the PTAT bias.
     - ``dtc_span_slow``, ``dtc_span_fast``
     - 2.786 ns least, 1.105 ns largest
   * - 62
     - The gain bits reach the switches without retiming, so a change can land while an edge is in
       the line. A source that was open dumps the charge of its floating drain onto vbn: 20.7 fC for
       127 to 128 at tt.
     - medium
     - None yet. The cells' 40 ns gate filters take most of it. Retiming the gain bits on the
       falling edge of tap16, like the code, would remove it.
     - Two-edge DTC deck that switches the gain at the second reference edge.
     - tt, 25 °C, two-edge deck: 127 to 128 at the edge moves that edge 1.9 ps from the old code's
       delay; 145 to 146 leaves it at the old code's delay, since the filters pass the new current
       only over about 40 ns. Open
   * - 63
     - Bit 7 matched the lower bits to 1.5 LSB (1 sigma) at 27 °C and 1.9 LSB at -40 °C, so the
       step at a major carry could span 2 % of range.
     - medium
     - 50 mV source resistors on every source, which cut the share of a threshold offset that reaches
       the current about threefold.
     - Operating points of the DAC over mismatch seeds at codes 63, 64, 127 and 128.
     - tt, 0.7 V: 0.46 LSB at 27 °C and 0.42 LSB at -40 °C (13 and 8 seeds that converged)
   * - 64
     - A code moves the gain 0.93 % near the 491.52 MHz trim and 1.45 % there with R -20 %, above
       the 0.5 % gain budget.
     - medium
     - None in this change; the step was the same with the subtractive DAC (case 33). LMS dithers
       between two codes, and the spur row sees it through the model's table of 256 codes.
     - Model spur sweep, which includes 491.52 MHz.
     - whole sign-off of commit e17428b: -50.6, -48.5 and -50.3 dBc at 491.52 MHz at tt, ss and ff;
       open as case 33
   * - 65
     - The settling run's start codes disagree with a 1.4:1 process spread of the cells' ramp charge.
     - low
     - None needed at the sign-off corners, which pair ss with R +20 % and ff with R -20 %; the
       crossings are held by the span rows.
     - Settling run's trim search.
     - ``loop`` in the whole sign-off of commit e17428b: trims 142, 139 and 142 at tt, ss and ff, two
       probes each
   * - 66
     - With the bias block off, leakage keeps the amplifier regulating and the sources still draw
       current.
     - low
     - None: the DTC has no enable, and its ramp loads leak about 0.4 mA at 125 °C when idle anyway.
     - Operating point with ``en`` low.
     - tt, 27 °C, 0.7 V, operating points: the DTC draws 29 µA at code 0 and 17 µA at code 255
       with the bias block off, against 354 and 104 µA on. Open
   * - 67
     - At 125 °C and low supply the sources keep little drain voltage, so the code-0 unit falls up
       to 15 % below the code-255 unit at ss with R -20 %.
     - low
     - None: the fast codes are needed cold with R +20 %, where the sources keep about 0.25 V, and
       the slow codes, which the hot crossings need, stay saturated.
     - Span rows at the crossings.
     - as case 61
