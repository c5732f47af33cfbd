.. ===========================================================================
.. datasheet.rst -- Ribit temperature sensor datasheet
.. ===========================================================================

=====================================
Ribit temperature sensor, IHP SG13G2
=====================================

Ribit is a time-domain temperature sensor for IHP SG13G2. A poly resistor
string in series with one diode-connected sg13_lv PMOS draws a current
I(T) ≈ (VDD − VSG(T))/R(T). A current-starved ring oscillator runs from a
copy of that current, and the conversion logic counts the ring's rising
edges over a window of one or eight periods of a 50 kHz reference clock. A
two-point trim at 20 and 80 C maps the count to temperature.

1. Features
===========

- Coarse conversion at 50 kS/s (one 20 us window), fine conversion at
  6.25 kS/s (eight windows), back to back with no dead time.
- Coarse resolution 0.23 to 0.47 C/LSB and fine resolution 0.029 to
  0.058 C/LSB, worst over 0 to 100 C at each corner (model).
- Sensing current straight within 0.51 C over 0 to 100 C at every corner
  and trim code, from a resistor string of rhigh and rsil (extracted).
- One supply of 1.14 to 1.26 V, 30.9 uW at 1.2 V and 27 C (extracted).
- 3-bit static resistor trim of the sensing current.
- Core of 165 × 97 um drawn with the kit's PCells, clean in the kit's DRC
  and matched in LVS.

2. Block diagram
================

The signal path is shown below.

::

                +--------------------------- core -----------------------------+
   trim[2:0] -->| ribit_isrc --VBIASP--> ribit_bias (decoupling)               |
                | R(T) + M1   --VBIASP--> ribit_cco (4 M1 units, shared rail)   |--ring--> ribit_buf --cco_clk--> ribit_ctrl --> code[14:0], valid
                +--------------------------------------------------------------+                                 ^
                                                                          clk_ref, rst_n, range ------------------+

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - ribit_isrc
     - Sensing branch: 25 steps of one rhigh and one rsil unit in series
       with the diode PMOS M1 (eight 5u/0.5u units), three NMOS switches
       that short 4, 2 and 1 steps of the string
   * - ribit_bias
     - 0.22 pF MIM decoupling of VBIASP
   * - ribit_cco
     - Four of M1's units feed a shared rail at I_S/2, and three inverters
       on that rail form the ring
   * - ribit_buf
     - Ratioed first stage that trips below the ring's top of 0.36 to
       0.62 V, then two inverters that drive cco_clk
   * - ribit_ctrl
     - Two 15-bit ripple counters in ping-pong, clock gates steered from a
       synchronised phase bit, window sequencing and the result register

3. Pins
=======

The pins are listed in the following table. The trim is a static pin.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 66

   * - Pin
     - Direction
     - Width
     - Function
   * - vdd, vss
     - supply
     - 1
     - One supply for the analog blocks and the logic
   * - clk_ref
     - input
     - 1
     - 50 kHz reference clock
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low, released through a two-flop
       synchroniser in the reference domain. In the top view, whose logic
       runs through d_cosim, rst_n must fall after time 0, because an
       input held low from time 0 gives the RTL's reset no edge and every
       flop stays unknown
   * - range
     - input
     - 1
     - 0 selects a window of one reference period and 1 selects eight.
       Synchronous to clk_ref, sampled at each window boundary
   * - trim
     - input
     - 3
     - Resistor trim code, nominal 3'b100. The sensing current rises with
       the code
   * - code
     - output
     - 15
     - Last count. Coarse full scale is 4095 (bits 11:0), fine full scale
       32767
   * - valid
     - output
     - 1
     - High for one reference period from each update of code

The first window opens at the third rising clk_ref edge after rst_n rises.
Every window opens on a clk_ref rising edge and is complete, so every
result is valid. A result is presented on the falling clk_ref edge 10 us
after its window closes. A counter stops at full scale.

4. Operating conditions
=======================

The sensor is specified over the conditions in the following table. The
corners that every figure below is simulated at are tt (typical MOS and
passives, 1.2 V, 27 C), slow (ss MOS, worst-case passives, 1.14 V, 0 C) and
fast (ff MOS, best-case passives, 1.26 V, 100 C). Temperature sweeps run
from 0 to 100 C at each corner.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.20
     - 1.26
     - V
   * - Junction temperature
     - 0
     -
     - 100
     - C
   * - Reference clock clk_ref
     -
     - 50
     -
     - kHz
   * - Trim temperatures of the two-point trim
     -
     - 20, 80
     -
     - C

5. Electrical characteristics
=============================

The following table gives each figure as its minimum, its value at tt and
its maximum over the three corners, and its worst over the temperature
sweep where the figure is taken over one. Errors are taken after a
two-point trim at 20 and 80 C made at the supply of the run, with trim codes
from fine counts. Figures whose source is the model come from the
behavioural model (``python -m ribit.model``), whose parameters come from
block simulations with the core extracted at the same corner. The others
are transistor figures with the core extracted and the buffer as its
schematic. The runs are named in Section 7.

.. Begin of the part generated by python3 -m ribit.datasheet plot

.. list-table::
   :header-rows: 1
   :widths: 46 9 9 9 8 19

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Sensing current I_S at the corner temperature, nominal trim
     - 3.54
     - 4.99
     - 7.39
     - uA
     - extracted
   * - Linearity of I(T), worst of eight trim codes
     - 0.172
     - 0.172
     - 0.504
     - C
     - extracted
   * - Oscillator frequency at 0 C
     - 46.7
     - 65.3
     - 95.1
     - MHz
     - extracted
   * - Oscillator frequency at 100 C
     - 60.0
     - 84.1
     - 121.6
     - MHz
     - extracted
   * - Coarse resolution, worst over 0 to 100 C
     - 0.233
     - 0.328
     - 0.465
     - C/LSB
     - model
   * - Fine resolution, worst over 0 to 100 C
     - 0.0291
     - 0.0410
     - 0.0581
     - C/LSB
     - model
   * - Coarse error after trim at 20 and 80 C, with quantization and noise
     - 4.92
     - 4.99
     - 5.08
     - C
     - model
   * - Coarse error, worst of six mismatch samples at each corner
     - 5.10
     - 5.19
     - 5.34
     - C
     - model
   * - Fine error after trim at 20 and 80 C
     - 4.67
     - 4.87
     - 4.98
     - C
     - model
   * - Supply sensitivity over 1.14 to 1.26 V at 27 C
     - 0.342
     - 0.359
     - 0.391
     - C/mV
     - extracted
   * - Coarse code at 0 C, share of full scale
     - 21.3
     - 31.9
     - 48.9
     - %
     - extracted
   * - Coarse code at 100 C, share of full scale
     - 27.7
     - 41.0
     - 61.8
     - %
     - extracted
   * - Start-up from a 1 us supply ramp to 0.05%
     - 0.081
     - 0.130
     - 0.194
     - us
     - extracted
   * - Supply power in coarse mode at 1.2 V and 27 C
     -
     - 30.9
     -
     - uW
     - extracted
   * - Model coarse code against the whole circuit
     - 0.034
     - 0.172
     - 0.538
     - %
     - model and extracted

.. End of the part generated by python3 -m ribit.datasheet plot

The conversion logic, placed and routed by the kit's OpenROAD flow, has
4.32 ns of setup slack and 0.12 ns of hold slack, worst of the slow and
fast Liberty corners with a 5% derate, with cco_clk constrained at
182.4 MHz, and routes with no violation (flow bench).

The coarse and fine errors miss the specification's limits of 2.0 C and
1.0 C (the fine one a stretch goal). The ring's frequency goes as its
current over its rail voltage, and the rail falls almost linearly with
temperature, so the reading bends by 3.3 to 3.9 C against the line
through the trim points before quantization (supply bench). The count
noise, estimated from .noise and added at three standard deviations, adds
1.16 to 1.40 C, of which the reading's own noise is 0.74 to 0.89 C and the
trim codes' 0.90 to 1.08 C at 100 C. The flicker noise of M1 and of the
ring's source units gives almost all of it.

cco_clk runs rail to rail with fast MOS at 100 C and wcs or typical
passives (1.14, 1.2 and 1.26 V) and at slow and 0 C, at trim 3'b100 and
3'b000, in every one of 30 mismatch samples at each crossing, with the
ring's top at least 40.2 mV above the buffer's trip point (swing bench,
core extracted).

6. Typical characteristics
==========================

The band of the reading's error after the trim against temperature is
shown below for each corner (model). Its edges are the lowest and highest
errors over both counts of the reading and of the trim codes, each widened
by the noise estimate at three standard deviations.

.. image:: datasheet_error.png

The coarse code against temperature is shown below. The lines are the
model's mean count, and the points are codes of the whole circuit on
transistors: the top bench at 0 and 100 C and the agreement bench at the
corner's temperature.

.. image:: datasheet_code.png

The ring's frequency against the supply at 27 C is shown below (supply
bench, core extracted, nominal trim).

.. image:: datasheet_supply.png

The drawn core is shown below (``make layout``, picture by
layout/ribit_core_png.py).

.. image:: ribit_core_layout.png

7. Runs
=======

The figures and curves above come from the runs in the following table.
The tables and curves are written by ``python3 -m ribit.datasheet plot``
from doc/datasheet_values.json, which ``python3 -m ribit.datasheet
collect`` gathers from the runs' folders.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Benches
     - Run
   * - isrc, supply, startup, top, power, ratio, model, agreement, flow,
       swing
     - The ``signoff run`` of ``.ci/run`` on a clean clone of commit
       b761791 with an empty HOME, core extracted.
