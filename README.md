<!-- ======================================================================= -->
<!-- README.md -- Ribit temperature sensor datasheet                          -->
<!-- ======================================================================= -->

# Ribit

Ribit is a time-domain temperature sensor IP for IHP SG13G2. A poly resistor
string in series with one diode-connected sg13_lv PMOS draws a current
I(T) ≈ (VDD − VSG(T))/R(T). Four units of the same PMOS copy half of it into
the shared rail of a three-stage ring oscillator, a buffer squares the ring
output, and the conversion logic counts its rising edges over a window of
one 50 kHz reference period (coarse, 50 kS/s) or eight (fine). A two-point
trim at 20 and 80 C maps the count to temperature. The supply is 1.14 to
1.26 V.

The resistor string is 62% rhigh and 38% rsil by resistance. Rsil's positive
temperature coefficient cancels most of rhigh's negative one, and the
concave 1/R of the mix cancels the convex VDD − VSG(T) of the diode, so I(T)
is straight within 0.51 C at every corner and trim code (0.504 C at slow in
run C, Section 3).
The core (current source, decoupling and ring) is drawn by a KLayout script,
and every bench that instantiates the core simulates its extracted netlist.

The reading still bends after the trim by 3.3 to 3.9 C (run C), because the
ring's frequency goes as its current over its rail voltage and that rail
falls almost linearly with temperature. With quantization and the count
noise estimate, the behavioural model's coarse error is 4.9 to 5.1 C, and
up to 5.3 C over the mismatch seeds, against the specification's 2.0 C
(run C). Section 4 lists this and every other
open row. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The signal path is shown below.

```
                 +---------------------------- core -----------------------------+
 trim[2:0] ----> | ribit_isrc --VBIASP--> ribit_bias (decoupling)                 |
 vdd_sense ----> | R(T) + M1   --VBIASP--> ribit_cco (4 M1 units on a shared rail) | --ring--> ribit_buf --cco_clk--> ribit_ctrl --> code[14:0], valid
                 +---------------------------------------------------------------+                                  ^
                                                                                      clk_ref, rst_n, range --------+
```

The blocks and their source files are listed in the following table.

| Block      | Source                   | Contents |
|------------|--------------------------|----------|
| ribit_isrc | circuits/ribit_isrc.sp   | string of 25 steps, 62% rhigh and 38% rsil, as one bent rhigh and one bent rsil in each of its 18-step main segment and 4-, 2- and 1-step trim segments, diode PMOS M1 of eight 5u/0.5u units, three NMOS trim switches across the trim segments |
| ribit_bias | circuits/ribit_bias.sp   | 0.22 pF MIM decoupling on VBIASP |
| ribit_cco  | circuits/ribit_cco.sp    | four M1 units as a shared current source at I_S/2, three inverters (PMOS 4.8u, NMOS 2.4u, L = 0.13u) on that rail |
| ribit_buf  | circuits/ribit_buf.sp    | ratioed first stage (NMOS 1.5u/0.13u, PMOS 0.15u/1u) that trips below the ring's top of 0.36 to 0.62 V, then two inverters |
| ribit_ctrl | rtl/ribit_ctrl.sv        | two 15-bit ripple counters in ping-pong, clock gates, window sequencing, result register |
| ribit_core | circuits/ribit_core.sp, layout/ribit_core.py | isrc, bias and cco, drawn as one cell |
| ribit_top  | circuits/ribit_top.sp    | core, buffer and logic (through d_cosim in ngspice) |

The core has its own supply pin for the sensing branch, vdd_sense, which the
level above joins to vdd. It is there so that the branch current can be
measured on the extracted core, and the isrc and supply benches feed it from
a source of its own.

The drawn core is 165 × 97 um (15,932 um², as `make layout` prints it at
commit 773fa9d), and is shown in the following picture
(doc/ribit_core_layout.png, made by layout/ribit_core_png.py from the GDS
that `make layout` writes). The rsil meanders are most of its area.

![Core layout](doc/ribit_core_layout.png)

## 2. Ports

The IP's ports are listed in the following table. The trim is a static pin.

| Port      | Direction | Width | Function |
|-----------|-----------|-------|----------|
| vdd, vss  | supply    | 1     | 1.14 to 1.26 V, one supply for analog and logic |
| clk_ref   | input     | 1     | 50 kHz reference clock |
| rst_n     | input     | 1     | asynchronous reset, active low |
| range     | input     | 1     | 0 selects a window of one reference period and 1 selects eight, sampled at window boundaries |
| trim      | input     | 3     | resistor trim code, nominal 3'b100, current rises with the code |
| code      | output    | 15    | last count, coarse full scale 4096 (bits 11:0), fine full scale 32768 |
| valid     | output    | 1     | high for one reference period from each update of code |

The reference-domain reset is released through a two-flop synchroniser, so
the first window opens at the third rising clk_ref edge after rst_n rises.
In the top view, whose logic runs through d_cosim, rst_n must fall after
time 0, because an input held low from time 0 gives the RTL's reset no edge
and every flop stays unknown.
Every window is complete and every result is valid. A result is presented
on the falling clk_ref edge 10 us after its window closes. A counter stops
at 4095 in coarse mode and at 32767 in fine mode.

## 3. Results

The figures below come from run C, the `signoff run` of `.ci/run` on a
clean clone of commit b761791 with an empty HOME, on 2026-12-26, unless a
paragraph names another run. Every bench that holds the core simulated its
extracted netlist (DRC clean, LVS match), with the buffer as its schematic.
The corners are those of the locked limits: tt (1.2 V, 27 C), slow (ss MOS,
wcs passives, 1.14 V, 0 C) and fast (ff MOS, bcs passives, 1.26 V, 100 C).
The isrc and startup benches run at the corner's supply and temperature,
and the supply bench sets its own supply and temperature for each point
(1.2 V for the temperature points).

| Figure | Bench | tt | slow | fast | Limit |
|--------|-------|----|------|------|-------|
| I_S at the corner's temperature, nominal trim (uA) | isrc | 4.99 | 3.54 | 7.39 | |
| I slope, 0 to 100 C (ppm/K) | isrc | 1027 | 1264 | 752 | |
| Linearity of I(T), worst of eight trim codes (C) | isrc | 0.172 | 0.504 | 0.457 | at most 1.0 |
| f at 0 and 100 C, 1.2 V (MHz) | supply | 65.3, 84.1 | 46.7, 60.0 | 95.1, 121.6 | |
| f slope, 20 to 80 C (ppm/K) | supply | 2519 | 2503 | 2449 | |
| f slope over I slope | supply | 2.45 | 2.10 | 3.04 | |
| Coarse LSB (C) | supply | 0.268 | 0.378 | 0.190 | at most 0.6 |
| Supply sensitivity (C/mV) | supply | 0.359 | 0.391 | 0.342 | at most 0.5 (stretch 0.3) |
| Reading error after the trim at 20 and 80 C (C) | supply | 3.56 | 3.27 | 3.85 | at most 0.9, open |
| Start-up to 0.05% (us) | startup | 0.130 | 0.194 | 0.081 | at most 5 |
| Power at 1.2 V and 27 C (uW) | power | 30.9 | | | at most 50 |

The power at tt is the whole sensor with the logic as kit cells on
transistors, clocked by the real ring and buffer, in one run: core 9.10,
buffer 5.25 and logic 16.55 uW. The counter's activity figure was 102.9%:
the counter's first stage rises on every second ring edge, and the first
stages of the two counters rose 36 times in all against 70 ring edges in
the measured span.

The whole circuit (core extracted, logic in Icarus through d_cosim)
converted in both ranges with no count error at every corner, 0 and 100 C,
and at tt and 27 C (top bench, at the corner's supply). Its coarse codes
were the following, with the share of coarse full scale and the ring's
frequency over the window.

| Corner | 0 C | 100 C |
|--------|-----|-------|
| tt     | 1305 (31.9%, 65.25 MHz) | 1678 (41.0%, 83.90 MHz) |
| slow   | 873 (21.3%, 43.65 MHz)  | 1133 (27.7%, 56.65 MHz) |
| fast   | 2002 (48.9%, 100.10 MHz) | 2532 (61.8%, 126.60 MHz) |

At tt and 27 C the codes were 1392 coarse and 11132 fine (69.6 MHz). The
limit on the coarse code is 10 to 90% of full scale.

Under mismatch (six fixed seeds at each corner, each matched device its own
instance), the linearity of I(T) stayed between 0.173 and 0.509 C and the
trim step error between 9.1 and 15.6% (limit 25%). The ring's current over
I_S/2 drifted by at most 0.79% over 0 to 100 C (limit 1%) and lay within
10.6% of its nominal ratio (limit 15%). Without mismatch the ratio was
1.042, 1.026 and 1.059 at tt, slow and fast.

The core and buffer, wired as in ribit_top, were run from a supply ramp at
crossings of fast MOS and 100 C with wcs passives at 1.14 and 1.26 V and
typical passives at 1.2 V, and at slow and 0 C, with 30 mismatch samples at
each crossing and at trim 3'b100 and 3'b000 (configuration
`signoff/ribit_crossings.toml`, design notes, Section 3.25). cco_clk ran
rail to rail in all 240 samples, and the ring's top lay at least 40.2 mV
above the buffer's DC trip point (limit 30 mV).

The behavioural model (`python -m ribit.model`) computes each window's
count from I_S(T), a DC sweep of the extracted core, and the ring's charge
per period at 0, 50 and 100 C, from three transients. Every error below is
the worst over both possible counts of the reading and of each trim point's
fine count, with the count noise estimate from .noise added at three
standard deviations (design notes, Sections 7 and 9). Its figures are given
in the following table.

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| Coarse error after the trim at 20 and 80 C (C) | 4.99 | 4.92 | 5.08 | at most 2.0, open |
| of it, the count noise estimate at three sigma (C) | 1.28 | 1.40 | 1.16 | |
| Coarse error, six mismatch seeds (C) | 4.84 to 5.19 | 4.83 to 5.10 | 5.06 to 5.34 | at most 2.0, open |
| Coarse resolution, worst over 0 to 100 C (C/LSB) | 0.328 | 0.465 | 0.233 | at most 0.6 |
| Fine resolution (C/LSB) | 0.0410 | 0.0581 | 0.0291 | at most 0.1 |
| Fine error (C) | 4.87 | 4.67 | 4.98 | stretch 1.0 |
| Count noise, one sigma, coarse / fine (LSB, estimate) | 1.01 / 7.16 | 0.77 / 5.43 | 1.31 / 9.24 | |

The model's coarse code agrees with the whole circuit on transistors (core
extracted, logic in Icarus) within 0.03 to 0.54% at the corner's
temperature, as the following table shows.

| Corner | Transistors | Model | Difference |
|--------|-------------|-------|------------|
| tt, 27 C    | 1392 | 1394.4 | 0.17% |
| slow, 0 C   | 873  | 873.3  | 0.03% |
| fast, 100 C | 2532 | 2545.7 | 0.54% |

The drawn core's N+ areas lie at most 2.06 um from a substrate tie (LU.b,
limit 20 um), and no wide line breaks the wide-metal spacing rules, by the
project's own script (rules bench of `signoff/ribit_core.toml`; design
notes, Section 8).

The conversion logic, placed and routed by the kit's OpenROAD flow, meets
setup by 4.319 ns and hold by 0.116 ns, worst of the slow and fast corners
with a 5% derate, and routes with no violation (flow bench). Every ripple
stage is timed as a generated clock, and cco_clk is constrained at 1.25
times the fastest ring measured at trim 3'b111, 182.4 MHz (design notes,
Section 10).

## 4. Open rows

Every row of the specification that is not met, and every part that is not
built yet, stands in `signoff/pending` with its figure and reason, and CI
prints that file. The open items are the following.

- The reading errs by 3.3 to 3.9 C at 0, 50 and 100 C (run C) after the
  two-point trim (own row trim_error, limit 0.9 C, the error budget's
  allowance for curvature). The ring's rail falls almost linearly with
  temperature and f goes as one over it, so f(T) is convex. Rings whose f
  follows the current more closely missed the supply row or bent more
  (design notes, Sections 3.11 and 3.15 to 3.23).
- The model's coarse error is 4.92 to 5.08 C, and 4.83 to 5.34 C over the
  mismatch seeds (run C), against 2.0 C (rows coarse_error and
  coarse_error_mismatch). The count noise estimate adds 1.16 to 1.40 C of
  it at three sigma, nearly all flicker noise of M1 and the ring's source
  units (design notes, Section 7.3), against the revised plan's 0.5 C for
  the reading and trim codes together.
- The specification's PMOS mirror making VBIASP and VBIASN and its
  current-starved ring are not built (parts ribit_bias and ribit_cco). A
  re-biased mirror and a starved ring were designed outside the core
  (design notes, Section 11). They stay out because the mirror's supply
  coefficient puts the supply row at its limit, 0.50 C/mV at tt and
  0.49 C/mV at slow by estimate against 0.5 C/mV (the core measures 0.359
  and 0.391 C/mV in run C), and its units' mismatch breaks the own ratio
  drift row (1.8 to 3.0% against 1%). No core with them has been run.
- The stretch rows on supply sensitivity (0.3 C/mV, run C: 0.342 to
  0.391 C/mV) and on the fine error (1.0 C, run C: 4.67 to 4.98 C) are
  missed at every corner. They gate nothing.
- CI misses its time aim of 30 minutes on 8 cores. `.ci/run` took 65
  minutes in run C, and 51 to 75 minutes in earlier CI runs. The top
  bench's seven transients (102 CPU minutes in run C) and the power bench
  (45 minutes beside other runs) are most of it, and the crossings' 240
  runs take about 40 CPU minutes (design notes, Section 3.25).

## 5. Use

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys
with read_slang, KLayout with the kit's PCells, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the IHP
SG13G2 kit under `PDK_ROOT`, Python 3 (numpy, matplotlib, pytest) and the
sign-off tool `signoff`. `signoff run` judges every row against the locked limits in
`signoff/ribit.limits.toml` and `signoff/ribit_core.limits.toml`, and the
rows of the project's own in `signoff/ribit_crossings.toml`, which runs the
core and buffer at crossings of fast MOS and 100 C and at slow and 0 C
with 30 mismatch samples each (design notes, Section 3.25). Only a
last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list, and is not a sign-off.

Two commands do all the set-up on a fresh machine. Their times are given in
the following table.

| Command                  | Action | Time |
|--------------------------|--------|------|
| `make sim CORNER=tt`     | builds the logic and the core's layout, then runs the whole sensor at tt (or `slow`, `fast`) at the corner's temperature, 0 and 100 C through `signoff sim` | 13 to 14 minutes of CPU for each tt run, 12 to 13 for each slow run and 17 to 19 for each fast run (top transients of run C, eight runs at once on 8 cores) |
| `make test`              | builds from source, makes the device tables, runs pytest, then `signoff run` on each configuration in signoff/ and prints `signoff/pending` | 65 minutes on 8 cores in run C (row ci_time of signoff/pending) |

`python -m ribit.model --range fine --trim 20,80` prints the code, the
error with its noise share, and the resolution at every degree from 0 to
100 C, and the worst of each, for the range and trim points given. It takes
its parameters from the last sign-off run's model bench at the corner
(`--corner`, default tt), else from its own last run in build/model, else it
first simulates the schematic blocks at that corner (25 s of CPU at tt), and
its first line names the run. `--params FILE` names a parameter file. A
trim pair outside 0 to 100 C or not rising, an unknown range or corner, and
a missing or garbled parameter file are refused with exit code 2.

Other targets are `make layout` (the core's GDS in build/layout), `make
tables` (gm/ID, inverter-delay and resistor tables in build/tables, and the
resistor choice in doc/), `make sizing` (prints the sizes used in the
netlists), `make rtl` (the Icarus image for d_cosim), `make netlist` (the
logic as kit cells for the power bench) and `make flow` (the logic placed
and routed by the kit's OpenROAD flow in build/flow, with its slack at the
slow and fast corners, in about 70 s). `.ci/run` installs what these use
and calls `make test`.

## 6. Documents

- doc/design_review.rst: review findings, their fixes and the runs that
  cover them, with the CPU time of each bench.
- doc/design_notes.rst: design failures met, with cause and fix, the
  linearity attempts, both ring attempts and the core layout.
- doc/resistor_choice.csv and doc/resistor_choice.png: the resistor sweep,
  generated by `python3 -m ribit.tables`.
- doc/ribit_core_layout.png: the drawn core, generated by
  layout/ribit_core_png.py.
- doc/datasheet.rst: the datasheet. Its table of electrical
  characteristics and its curves (doc/datasheet_*.png) are written by
  `python3 -m ribit.datasheet plot` from doc/datasheet_values.json, which
  `python3 -m ribit.datasheet collect` gathers from the runs' folders.
