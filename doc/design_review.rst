.. ===========================================================================
.. design_review.rst -- review findings and the runs that cover them
.. ===========================================================================

=====================
Ribit design review
=====================

1. Findings
===========

The plan was read by reviewers who had no part in it, and each finding below
came with a failing case. A second read of the plan added S1 to S3, and a
review of the first cut added C1 to C9, a review of the model bench
added D1, and a review of the drawn core added E1 to E9, with F1 to F5
from a review of the revised ring plan. Every finding is listed with its
severity, the fix taken and the test or run that covers it. Where the
covering part is not built yet, the row says so and the part is on the
pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bench of 190 us held no valid fine code, and the first result after
       reset or a range change was marked invalid.
     - serious
     - Every window opens on a clk_ref edge and is complete, so every result
       is valid. The result is presented on the falling edge 10 us after its
       window.
     - Top bench prints both codes before it ends (Section 2). Icarus bench
       ``benches/logic/tb_ribit_ctrl.sv`` checks the latency from reset and
       from a range change.
   * - R2
     - A running 15-bit ripple counter was captured against a 200 MHz clock.
     - serious
     - Two ripple counters in ping-pong, steered by clock gates from a
       synchronised phase bit. The idle counter is read. The flow puts a
       generated clock on every ripple stage and constrains cco_clk at 1.25
       times the fastest oscillator measured.
     - RTL in ``rtl/``. Icarus bench crosses 0x7FF to 0x800 and saturates at
       4095 and 32767. Flow bench (``signoff sim signoff/ribit.toml flow``
       at commit ecdf935): 4.452 ns of setup and 0.122 ns of hold slack,
       worst of slow and fast with a 5% derate, and no route violation
       (rows ``flow_setup_slack``, ``flow_hold_slack`` and
       ``flow_violations``; design notes, Section 10); 4.319 and 0.116 ns
       with cco_clk at 182.4 MHz at commit 4b079a2.
   * - R3
     - Quantization was budgeted at +-0.5 LSB.
     - serious
     - Trim codes from fine counts divided by 8, counts taken as
       floor(f W + phase) with the phase swept.
     - ``ribit/model.py`` and its tests ``tests/test_model.py`` (a mean of
       1100.5 counts gives both 1100 and 1101, reversed or equal trim
       points are refused). Rows ``coarse_error`` and
       ``coarse_error_mismatch`` at every corner and seed (model bench runs
       M of the README).
   * - R4
     - Frequency points measured an oscillator still starting.
     - serious
     - Start-up settles to 0.05%. Every frequency point starts after the
       settle, lasts at least 1 us and fails if its halves differ by more
       than 0.01%.
     - Startup row at every corner. Supply bench's halves figure.
   * - R5
     - The CI budget left out the fault phase.
     - serious
     - Faults aim at short benches only.
     - The planted faults aim at the isrc bench (rows ``linearity`` and
       ``trim_step``), the model bench (row ``coarse_resolution``), the
       logic bench and the core's LVS. The fault phases
       took 27 s in run X, and 24 s and 3 s (the core's) in the CI run of
       commit db158fd (Section 2).
   * - R6
     - The logic power was budgeted 3 to 4 times low.
     - minor
     - Logic budgeted at 15 uA, bias at a quarter of I_S.
     - Power bench prints core, buffer and logic power apart: 9.02, 6.24
       and 18.18 uW at tt, 33.4 uW in all, on the extracted core (README,
       run X). Row ``power``.
   * - R7
     - The drawn core had no locked limits of its own name.
     - minor
     - The core's locked limits file, signoff/ribit_core.limits.toml, is
       copied from the lock and included by signoff/ribit_core.toml.
     - ``signoff run signoff/ribit_core.toml`` in ``.ci/run``: DRC, LVS,
       extraction and the linearity row on the extracted core.
   * - R8
     - .noise with the ring present starts from a metastable point.
     - minor
     - Noise from .noise of the bias chain without the ring, plus one stage,
       both on the mean rail voltage of a short transient of the running
       ring. The figures are labelled an estimate.
     - ``python3 -m ribit.noise`` at tt, slow and fast on the schematic
       blocks, outside CI (design notes, Section 7), and its unit tests
       ``tests/test_noise.py``. The model bench calls it in every run at
       every corner and seed (runs M of the README).
   * - R9
     - A range change in mid-window could cut a window.
     - minor
     - Range is sampled only at window boundaries.
     - Icarus bench changes range in mid-window.
   * - S1
     - A two-flop reset synchroniser in the clk_ref domain opens the first
       window at the third rising edge after reset, later than the plan's
       timeline. A power run of 3 us with one slow clk_ref edge never opens
       a window, so the active counter's power is missed.
     - serious
     - The first window opens at the third rising clk_ref edge after release
       and the top bench's timeline is 40 us longer. The power bench applies
       quick clk_ref edges first and requires the active counter to advance
       during the measurement.
     - Top bench timeline (two quick clk_ref pulses through the
       synchroniser, first window 4.6 to 24.6 us, count_error_lsb of 0 at
       every corner). Own row ``power_counter_active`` (100% at tt).
   * - S2
     - No row exercised a trim code other than the nominal one, so swapped
       or dead trim switches passed.
     - serious
     - The isrc bench sweeps all eight trim codes, reports the worst
       linearity, and checks each code's current step against the planned
       step.
     - ``isrc.linearity_c`` over all codes. Own row ``trim_step``, with
       the planted fault ``isrc_trim_swapped`` (trim2 and trim0 gates
       swapped), which it catches at every corner.
   * - S3
     - A model error taken from one window phase can pass where the other
       possible count misses.
     - serious
     - The model's error figures are the worst over both possible counts
       of the reading and of each fine trim code, at every temperature,
       with the noise estimate added at three sigmas.
     - ``model.evaluate`` in ``ribit/model.py``, with known-answer tests of
       a half count (0.1 C either way at 10.1 C) and of the noise carried
       by the trim line. Model bench runs M of the README.
   * - C1
     - No mix of rppd and rhigh made I(T) straight: 1.44 to 1.60 C against
       the specification's 1.0 C.
     - serious
     - The string is 62% rhigh and 38% rsil by resistance, chosen by
       ``make tables`` from the curvature of 1/R of all three poly
       resistors. M1 is eight 5u/0.5u units.
     - isrc bench at every trim code and corner (rows ``linearity``,
       ``trim_step``) and its mismatch rows ``linearity_mismatch`` and
       ``trim_step_mismatch`` with six seeds at each corner.
   * - C2
     - The ring passed 74% of I's slope at fast, so the coarse LSB there
       was 0.55 C, and 1.15 C with the straighter string.
     - serious
     - The ring takes half of I_S from four of M1's units onto a shared
       rail, so no starving drain dumps charge at an edge. Its rail falls
       with temperature and adds a slope of its own, so f's slope is 2.1 to
       3.1 times I's. The ring bench characterises it at a fixed current.
       The rail's curvature leaves a reading error of 3.3 to 3.9 C after
       the trim, which is open (own row ``trim_error``, pending).
     - Supply bench's coarse LSB (own row ``coarse_lsb``), slope ratio and
       trim error at every corner, on the extracted core.
   * - C3
     - Supply sensitivity 0.531 C/mV at fast, 1.44 C/mV with the
       straighter string.
     - serious
     - The ring's own temperature slope lowers the sensitivity, since the
       sensitivity is the count's supply coefficient over its temperature
       slope. A ring whose own supply coefficient offsets the source's was
       tried and bent more (design notes, Section 3.23).
     - ``supply_sensitivity`` at every corner, on the extracted core.
   * - C4
     - The power bench stopped with a time step too small, so the power
       row had no figure.
     - serious
     - Controls from kit input cells, and a 1 Tohm shunt on every node
       (design notes, Section 4.10).
     - ``power`` and ``power_counter_active`` at tt.
   * - C5
     - The ring's PMOS starving devices were 5u/1u against M1's 5u/2u, so
       the mirror drifted with temperature and process.
     - serious
     - The ring's source is four of M1's own 5u/0.5u units, each its own
       instance, drawn in M1's common-centroid group.
     - Ratio bench (rows ``ring_ratio_drift``, ``ring_ratio_drift_mismatch``
       and ``ring_ratio_error``, six seeds at each corner).
   * - C6
     - CI took 52 minutes, most of it in the top bench's 40 us of reset.
     - minor
     - Quick clk_ref pulses through the reset synchroniser, 196 us a run.
       Trapezoidal integration was tried and dropped, because it stopped
       the Icarus shim once (design notes, Section 4.12). The step cap,
       reltol and trtol were tried and left as they were (Section 4.13),
       so the CPU budget stays missed (row ci_time in signoff/pending).
     - CPU table in Section 2.
   * - C7
     - A 441-line parser reads Yosys's gate-level Verilog.
     - minor
     - ``ribit/cellnet.py`` writes the cell netlist from Yosys's JSON
       netlist, with each cell's pin order from the kit's ``.subckt`` line.
     - ``tests/test_cellnet.py`` (known answer, bus bit order, unknown cell,
       missing and garbled JSON). At commit 4ed6ac9 the new netlist held the
       same 195 cells and connectivity as the parser's (design notes,
       Section 4.14).
   * - C8
     - The rppd trim segments moved the resistor mix with the code.
     - minor
     - The segments hold the main string's rhigh and rsil pairs.
     - isrc bench's worst code (``linearity`` over all eight codes).
   * - C9
     - ``make sim`` ran about 40 minutes with no word of how long.
     - minor
     - The README states the time of ``make sim`` and ``make test``.
     - README, Section 5.
   * - D1
     - With every transient point run to 1.7 us, the model bench's 21 runs
       took 21.8 minutes of CPU (451, 330 and 529 s at tt, slow and fast,
       ``/usr/bin/time`` on each ``signoff sim`` on a clean clone of commit
       c7024f8), over the plan's target of 20 minutes.
     - minor
     - The points run to 1.5 us, and once more to 2 us only where a point
       settles too late for its 1 us measurement (design notes,
       Section 9.1).
     - ``tests/test_model_bench.py`` (a late point is run again to 2 us, a
       point that never settles fails after the second run). 18.6 minutes
       of CPU for the 21 runs at commit 251f1eb, same figures (design
       notes, Section 9.2); the ring-source fault at slow settles in the
       2 us run and fails ``coarse_resolution`` at 1.155 C/LSB (Section 9.4).
   * - E1
     - The model bench's coarse error is 4.99, 4.95 and 5.24 C at tt, slow
       and fast (4.78 to 5.34 C over six seeds) against 2.0 C; 3.55 to
       4.07 C of it is the bow that the trim leaves in f(T), and 1.17 to
       1.40 C is count noise at three sigma.
     - serious
     - Open. A ring whose period goes as three times C VDD over I was
       designed outside the core (design notes, Section 11); it bows by
       -0.029, -0.087 and +0.012% at a fixed current, but its starving
       units can't carry the gate area that the noise needs, and it is not
       in the core.
     - Rows ``coarse_error``, ``coarse_error_mismatch`` and ``trim_error``
       stay in ``signoff/pending``; the ring bench figures of candidate c08
       (design notes, Section 11.2).
   * - E2
     - ribit_bias makes no VBIASN, and ribit_cco is one PMOS source on a
       shared rail with three plain inverters.
     - serious
     - Open. A mirror of M2, M3, M4 and M5 and a three-stage starved ring
       with restoring pairs were designed and characterised outside the
       core (design notes, Sections 11.1 to 11.4); the copies' supply
       coefficient (0.10 to 0.15 /V), the units' mismatch and the noise
       keep them out.
     - Pending rows ``ribit_bias`` and ``ribit_cco``; ratio bench figures
       of the candidate (design notes, Section 11.4).
   * - E3
     - CI's benches took about 340 CPU minutes, 232 of them in the top
       bench, so a machine of 2 cores would run past CI's 120 minutes.
     - serious
     - The string is one bent rhigh and one bent rsil a segment (design
       notes, Section 6.12): the extracted core's string fell from 162
       devices and 1059 capacitors to 10 and 78, and an 18 us copy of the
       top deck at tt from 10.2 to 4.2 s of CPU a simulated us. The
       agreement bench's whole-circuit run ends at 35.5 us instead of 39.
     - Section 2 of this review; pending row ``ci_time``.
   * - E4
     - The window-weighted noise of f is 687, 776 and 581 ppm, 98% of it
       flicker noise of M1 and the ring's source units.
     - serious
     - Open. .noise of candidate bias and ring circuits (design notes,
       Section 11.5) shows two floors: the shot noise of an I_S/4 copy in
       weak inversion (about 80 ppm) and the flicker noise of the ring's
       small starving units (181 and 77 ppm for c08's).
     - Rows ``coarse_error`` and ``coarse_error_mismatch`` (noise share
       printed by the model bench as ``coarse_noise_reading_c`` and
       ``coarse_noise_trim_c``).
   * - E5
     - The model predicts only the nominal trim code.
     - minor
     - Open, not started.
     - None yet.
   * - E6
     - The layout script is a general placer and router of 655 lines.
     - serious for the plan
     - Open. The script was extended to draw the candidate core (design
       notes, Section 11.6), outside the project's tree; the short
       floorplan script is not written.
     - None yet.
   * - E7
     - ribit/model.py and ribit/model_bench.py import each other.
     - minor
     - Open, not started.
     - None yet.
   * - E8
     - ribit_buf's first stage is ratioed.
     - minor
     - Open. The ratioed stage is needed while the ring swings 0 to 0.5 V;
       the candidate ring of design notes, Section 11 drives a full-swing
       inverter chain.
     - Pending row ``ribit_cco``.
   * - E9
     - The logic drew 0.265 pJ a cco_clk cycle (18.2 uW at 68.6 MHz).
     - minor
     - The cco_clk domain has no reset synchroniser of its own: reset sets
       the phase bit on both sides, and the first window opens through the
       phase handover (design notes, Section 4.15). Two flip-flops fewer
       take cco_clk.
     - Icarus bench and flow bench at commit 19ba967. The power bench in
       the CI run of commit 72513d6: logic 16.50 uW for 69 cco_clk edges a
       us, 0.239 pJ a cycle against 0.265 before, and 31.2 uW in all; the
       plan's 0.2 pJ is not reached.
   * - F1
     - With a ring slope of its own below -129 ppm/K no frequency window
       exists.
     - serious
     - Open with E2. The candidate ring's own slope is +290 to +704 ppm/K.
     - Design notes, Section 11.2.
   * - F2
     - The error budget left out the trim points' noise.
     - serious
     - The model already carried the trim codes' noise with the trim line's
       weights; the model bench now prints the reading's and the trim
       codes' shares at the noisiest temperature.
     - ``tests/test_model.py`` (a known split of reading and trim noise);
       model bench figures ``coarse_noise_reading_c`` and
       ``coarse_noise_trim_c``.
   * - F3
     - An uncascoded M2 or M5 adds 0.11 to 0.16 /V to the supply
       coefficient.
     - serious
     - Open with E2. On the candidate bias an uncascoded M5 added 0.146 /V
       and a cascode 0.101 /V (design notes, Section 11.4).
     - None in the core yet.
   * - F4
     - The power budget did not close, and steering breaks it.
     - serious
     - Open with E2; no steered ring was tried. The candidate ring and its
       restoring pairs drew 8.82 uW at tt.
     - Row ``power`` on the landed core.
   * - F5
     - The top bench does not fit its CPU budget.
     - serious
     - As E3; the top bench also takes trtol 7 for the XSPICE devices.
     - Section 2 of this review.
   * - G1
     - cco_clk stopped in 30 of 240 mismatch samples with fast MOS at 100 C.
     - serious
     - First stage resized to NMOS 1.5u/0.13u against PMOS 0.15u/1u
       (design notes, Section 3.25).
     - Rows ``clock_swing`` and ``buffer_trip_margin`` of
       ``signoff/ribit_crossings.toml``.

2. Bench CPU time
=================

The time of each bench run is given in the following table, as the wall
time of single-threaded ngspice runs in the ``signoff run`` of ``.ci/run`` on
a clean clone of commit 58990bb (run X of the README), eight runs at once
on 8 cores, with the core extracted. The time of a run is taken from its
deck's file time to the newest file in its folder, so a run that waited for
a core counts its wait too.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated
     - Time for each run
   * - isrc
     - 3 and 18 mismatch samples
     - DC sweep 0 to 100 C, eight trim codes
     - 22 to 23 s, samples at most 9 s; 3.5 min in all
   * - top
     - 7
     - 196 us, coarse then fine window
     - 23.7 and 25.8 min (slow), 28.9 to 33.2 min (tt), 41.7 and
       48.9 min (fast); 232 min in all
   * - supply
     - 3
     - eight points of 4 us
     - 6.2 min (tt), 5.9 min (slow), 6.4 min (fast)
   * - startup
     - 3
     - 7.5 us
     - 1.9 min (tt), 1.5 min (slow), 2.2 min (fast)
   * - power
     - 1
     - 2.9 us, logic as kit cells on transistors
     - 26.4 min
   * - ratio
     - 3 and 18 mismatch samples
     - DC sweep 0 to 100 C
     - 1 to 2 s, samples at most 54 s with their wait; 3.4 min in all
   * - logic
     - 1
     - Icarus bench, 925 us of logic time
     - under 1 s
   * - flow
     - 1
     - OpenROAD flow of ribit_ctrl, then timing at slow and fast
     - not in run X; 80 s of wall and 95 s of CPU time in ``signoff sim``
       at commit ecdf935
   * - model
     - 3 and 18 mismatch samples
     - DC sweep, three points of 1.5 us (2 us where one settles late),
       noise estimate
     - not in run X; 18.6 min of CPU for all 21 runs (336, 312 and 467 s
       at tt, slow and fast, by ``/usr/bin/time`` on each ``signoff
       sim``) at commit 251f1eb; 21.8 min with every point at 1.7 us
       (commit c1e5ecf); design notes, Section 9.2
   * - agreement
     - 3
     - model's block runs, then 39 us of the whole circuit
     - not in run X; 559, 421 and 842 s of CPU at tt, slow and fast,
       30.4 min in all, in runs A of the README (``/usr/bin/time``)
   * - ring
     - not run in CI
     - five points of 4 us at a fixed current
     - no row uses it; run outside CI with ``signoff sim``

In run X the benches add up to about 290 CPU minutes against the plan's
225. The whole of ``.ci/run`` took 3030 s of wall time on 8 cores, against the
specification's aim of 30 minutes and the plan's estimate of 40, because the
fast top run at 100 C takes 49 minutes. The CI run of commit db158fd, with
the same circuits and benches, took 3606 s. On a machine of 2 cores the same
work would run past CI's limit of 120 minutes. The row ci_time in
signoff/pending holds this.

The top bench's cost comes from the kit's resistor models, 162 of them in
the extracted core, and from the logic's input bridge, which adds a third of
the time points; the step cap and the tolerances gave at most 10% back
(design notes, Section 4.13). In run X the fault phase took 27 s, and the
core's configuration 29 s by the times that its checks printed.

With the string as one bent device of each type a segment and the XSPICE
devices' trtol at 7, each bench was run once more with ``signoff sim``
outside CI, and its CPU time taken by ``/usr/bin/time`` (short benches at
commit 649221e, at tt with their default samples, one after another
beside one top run) or from the transient's own CPU figure (top runs at
commit 32f599a one at a time, and by default at commit 5e226d6 two at a
time). The figures are listed in the following table. They are not from a
CI run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs measured
     - CPU time
   * - top
     - tt at 27, 0 and 100 C, slow at 0 and 100 C, fast at 0 and 100 C
     - 652, 655, 857, 501, 622, 1025 and 1179 s, 90 minutes in all; by
       default (trtol 1, commit 5e226d6) 806, voided, 883, 613, 662, 1135
       and 1215 s
   * - power
     - tt
     - 1754 s
   * - agreement
     - tt
     - 205 s; 172 s with its whole-circuit run ending at 35.5 us
       (commit 8349334, the same command)
   * - supply
     - tt
     - 181 s
   * - model
     - tt and six seeds
     - 125 s
   * - ring
     - tt
     - 115 s
   * - startup
     - tt
     - 67 s
   * - isrc
     - tt and six seeds
     - 7 s
   * - ratio
     - tt and six seeds
     - 4 s

The short benches take 41 CPU minutes at tt, 29 of them in the power bench,
which runs at tt alone. With the other corners of the short benches taken
at their tt figure, the benches add up to about 155 CPU minutes, and the
flow bench, the planted faults and the core's configuration add a few
minutes, against the plan's budget of 180; this is an estimate, not a
measured total. The power bench alone is three times the plan's 10
minutes for isrc, power, flow and logic together.

The CI run of commit 72513d6 (``.ci/run`` on a clean clone with an empty
HOME, 8 cores, with up to two other simulations on the machine for part of
its time) took 3285 s, 3172 s of them in the sensor's spec stage. Its
seven top runs took 786 to 1449 s of transient CPU each, 124 minutes in
all, more than the same runs alone because they shared the machine. The
benches print no CPU figure of their own; the spans of their runs, from
each deck's file time to the newest file in its folder and so with any
wait for a core, add up to about 209 minutes: top 124, power 40, supply
15, agreement 13, model 10, startup 6, flow 1.5 and the rest under a
minute.
