.. ===========================================================================
.. design_notes.rst -- design failures met, with cause and fix
.. ===========================================================================

=====================
Ribit design notes
=====================

Each note below records a design failure that was met while building the
first cut, its cause and the fix. Figures name the run that produced them.

1. Sensing current
==================

1.1 Diode PMOS near its zero-temperature-coefficient point
-----------------------------------------------------------

A 2u/2u M1 at 5 uA sits close to the PMOS zero-temperature-coefficient
point, so its VSG hardly moves with temperature. With a plain rppd resistor
the branch current then fell slightly with temperature, and its deviation
from a straight line reached 47 C (tt hand run, 130 kohm rppd). M1 was
widened to four 5u/2u fingers (20u/2u), which moves it into moderate
inversion (gm/ID of 15.4 /V) and gives a usable slope.

1.2 Wide single-finger PMOS
---------------------------

A 40 um single-finger PMOS gave a VSG that was not monotonic in width in
an exploratory sweep. Every PMOS in the tables and in the design is split
into fingers of 5 um or less.

1.3 Reversed starving sources and swapped gate control in the tables
--------------------------------------------------------------------

The first starved-stage delay table drove its bias nodes to -0.78 V and
+1.99 V, because the two ideal bias current sources were reversed. The
first PMOS gm/ID table showed pA currents, because the gate VCVS had its
control nodes swapped. Both test fixtures in ``ribit/tables.py`` were
corrected, and the tables now read gm/ID = 15.4 /V at 0.25 uA/um for the
PMOS.

1.4 A vector named after a built-in function
--------------------------------------------

``let i = -i(vdd)`` in a .control block made ``wrdata`` fail with
"singlescale not possible". Vectors in the benches are named ``is0`` to
``is7``.

1.5 Linearity of I(T) above the specification's limit
-----------------------------------------------------

The specification's linearity row (1.0 C) is not met. The best branch
found deviates by 1.52 C at tt, 1.60 C at slow and 1.44 C at fast (isrc
bench in the sign-off run of ``.ci/run``, all eight trim codes, schematic). Section 2 records the attempts.

1.6 Supply sensitivity at the fast corner
-----------------------------------------

The supply bench gives 0.255 C/mV at tt, 0.473 C/mV at slow and 0.531 C/mV
at fast against the specification's 0.5 C/mV (schematic, supply bench at
each corner). With 0.6u/0.3u ring switches d(ln f)/dVDD was 0.76 /V, about
0.69 C/mV at tt. Doubling the switches gives +0.2 /V at tt but +0.83 /V at
ss and -0.37 /V at ff, and 1.8u/0.9u switches move ss to 0.52 /V and ff to
-0.95 /V. Longer switches (L = 0.4 um) gave 0.49 /V at tt, and a larger MIM
or shorter starving devices gave 0.63 to 0.71 /V. The switch strength alone
cannot serve ss and ff together. Two ways remain open: a switch strength
that tracks the process, or more rhigh in the resistor, which raises the
temperature coefficient of the count against its supply coefficient. The
row stays on the pending list.

2. Linearity attempts
=====================

The plan expected the curvature of VDD - VSG(T) to cancel against a
concave 1/R(T). A forced-current sweep of the kit's sg13_lv_pmos at 5 uA and
L = 2 um (hand run) shows instead that VSG falls only 0.5 to 0.7 mV/K in
moderate and weak inversion, where the plan assumed 1.5 mV/K, and that VSG
carries a concave term of about -1.24e-6 V/K2 whatever the width (2, 20 and
100 um). VDD - VSG is therefore convex by about +1.5e-6 /K2 of its value.
Of the kit's poly resistors, rppd's 1/R is concave by only 3.7e-7 /K2, and
rhigh's 1/R is convex, so no mix of the two cancels the diode's curvature.

The attempts made so far are listed in the following table. Figures are the
branch's deviation from its least-squares line over 0 to 100 C, in C, at
tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Branch
     - Deviation (C)
     - Run
   * - 1
     - rppd alone, M1 20u/2u
     - 3.63, 3.39, 3.95
     - ``make tables`` (doc/resistor_choice.csv)
   * - 2
     - rhigh alone, M1 20u/2u
     - 2.91, 3.02, 2.80
     - ``make tables`` (doc/resistor_choice.csv)
   * - 3
     - rppd with rhigh shares of 10% to 50%, M1 from 4 to 400 um wide and
       0.5 to 8 um long; best at 400 um and 20% rhigh
     - 1.30, 1.41, 1.20
     - hand sweep of the branch, outside CI
   * - chosen
     - rppd with 30% rhigh, M1 20u/2u, full core as load, eight trim codes
     - 1.52, 1.60, 1.44
     - isrc bench at each corner

Three attempts are recorded and the row stays on the pending list with its
best figure. Meeting it needs a change of the architecture (for example a
curvature correction, which the specification lists as later work), and
such a change gets its own design review.

3. Oscillator and buffer
========================

3.1 Starving devices sized from a stand-in diode
------------------------------------------------

The first ring copied a 2u/2u stand-in for M1. The real M1 is four 5u/2u
fingers, so the ring ran at a tenth of I_S (about 10 MHz). The starving
PMOS are now sized from M1's unit finger.

3.2 Small-swing mode of the ring
--------------------------------

With 1:1 starving devices of four 5u/2u fingers, their drain capacitance
was about equal to the 17 fF stage load. The ring ran in a small-swing mode
at 282 MHz (0.42 to 1.06 V) instead of about 80 MHz, because each switch
dumps the charge stored on the starving drains into the output at every
edge. The starving devices and M3 were shortened to L = 1 um at the same
W/L, which halves the drain area. The mode boundary stays close at ff and
1.14 V, where the swing shrinks to 0.13 to 0.98 V (hand run, 100 C).

3.3 Temperature not applied in a .control block
-----------------------------------------------

``option temp=`` followed by ``reset`` silently kept the deck's temperature,
so the 20 C and 80 C points of the supply bench came out equal. The
two-point line refused equal points, which exposed it. The bench now calls
``reset`` first and then sets ``option temp``, which was checked against
``.temp 80`` on a resistor and diode deck.

3.4 Time step and frequency accuracy
------------------------------------

With a 0.3 ns step the frequency read 0.8% low and the halves of a point
differed by 0.007%, and with reltol=1e-3 the numerical jitter stayed above
0.05%, so the start-up check failed. The start-up and supply benches run
with gear integration, reltol=1e-4 and a 0.1 ns step.

3.5 Simulator cost of the whole circuit
---------------------------------------

The plan assumed 0.4 ms of CPU for each time point and 60 points for each
period. A 4 us run of the core and buffer at tt measured 1.2 ms for each
point and about 150 points for each period at 98 MHz. Kit inverters used as
the logic's clock-pin load took a third of the whole-circuit run's CPU time.
The top bench now loads cco_clk with MIM capacitors of the pins'
capacitance, uses the default reltol with a 0.25 ns step, and counts edges
in the same run, so its frequency error does not enter count_error_lsb.

4. Conversion logic
===================

4.1 Counter cleared before it was read
--------------------------------------

The first version cleared the idle counter from one flop gated by the
phase. In coarse mode that flop stayed high, so the counter that had just
finished was cleared before its read (code 0 at 260 us in the Icarus
bench). Each counter now has its own clear flop, set only when that counter
is read and cut by the phase change.

4.2 Reset never reached the RTL under d_cosim
---------------------------------------------

d_cosim sets every input to 0 at time 0 without an event, so an rst_n held
low from time 0 never reached the asynchronous reset and every flop stayed
X. The whole-circuit bench gives rst_n a falling edge at 0.5 us.

4.3 Image path lowercased
-------------------------

ngspice lowercases the netlist, the d_cosim ``sim_args`` path included, so
an image under a path with capitals was not found and the RTL never ran.
The deck names the image under the project's root and the sign-off run
links it into the run folder under a lowercase name.

4.4 Double clocking through the bridge
--------------------------------------

adc_bridge thresholds at 30% and 70% of the supply gave Icarus an x between
them, and 0 to x to 1 clocked twice (first valid at 40 us with code 0). The
bridges now switch at half the supply, with in_low equal to in_high, and
with 10 ps delays where XSPICE defaults to 1 ns.

4.5 Second root module
----------------------

A second root module in the Icarus image left ngspice waiting with no CPU,
because the shim takes the first root's ports. The image is compiled with
``-s ribit_ctrl``.

4.6 Reserved word and an Icarus quirk
-------------------------------------

read_slang rejected an instance named ``cell``, a reserved SystemVerilog
word that Icarus never saw inside its ``ifdef``, so it was renamed.
``$isunknown({code, valid})`` returned 1 in Icarus with both known, so the
bench tests each output on its own.

4.7 Transistor-level logic speed
--------------------------------

The tran step caps ngspice's largest time step. With ``tran 10p`` the cell
netlist would have taken about 75 minutes for each simulated us, and with
``tran 0.1n`` 665 s. ``tran 1n`` with KLU gives about 250 s for each us, and
the power bench uses it.

4.8 Cell netlist writer
-----------------------

A regular expression took the kit's "module name :" comment for a module,
so comments are stripped first. Yosys net names such as ``_044_`` became a
bare number, which ngspice could read as a node number (ground where it
reduced to 0), so an ``n`` is put in front.

4.9 Power bench stops inside the transistor-level logic
-------------------------------------------------------

The power bench runs the logic as 195 kit cells on transistors. With gear
integration and KLU, and 1 kohm straps on the gate-only range input, ngspice
stopped at 2.10 us with a time step too small at clk_ref. With the default
integration and KLU it stopped at 2.26 us, and with gear alone at 1.80 us,
both at the range node (runs to 2.4 us outside CI). After range was strapped
directly and reltol set to 1e-4 with gear and KLU, the run stopped at 2.44 us
inside a ripple counter stage (``signoff sim signoff/ribit.toml power
--corner tt``, 2420 s). The same deck with the default integration and KLU
stopped at 1.75 us at clk_ref, at a 1 ns clk_ref edge through its 1 kohm
source (run outside CI, 370 s). An earlier run of the cell netlist alone,
with clk_ref driven directly with 50 ps edges and the default integration
and KLU, reached its end, so the resistive clk_ref drive into seventeen
inverter gates is the next suspect. The power row has no figure yet and
stays on the pending list.

4.10 Mechanism of the time-step failure and its remedy
------------------------------------------------------

The deck was changed to drive clk_ref, rst_n and range from kit buffers
(sg13g2_buf_2 and sg13g2_buf_1) on their own supply, as a chip would drive
them. Four variants were then run one at a time from the same deck, each
with ``signoff sim`` at tt on the first cut's core (outside CI). Their
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Options
     - Result
   * - A
     - gear, reltol=1e-4, KLU
     - stopped at 2.662 us, trouble at clk_ref
   * - B
     - A with rshunt=1e12
     - reached its end, 49.55 uW (core 16.66, buffer 7.90, logic 25.00 uW)
   * - C
     - trapezoidal, reltol=1e-4, rshunt=1e12, no KLU
     - stopped at 1.885 us, trouble at an inner logic node (xlogic.n045)
   * - D
     - B with gmin=1e-10
     - stopped at 1.941 us, trouble at clk_ref

Variants C and D wrote the time points reached before they stopped. In both,
the time step had grown to 0.3 to 1 ns (the tran step caps it at 1 ns) over a
quiet stretch between ring edges, and the failing node was not switching
(clk_ref was static for 40 ns in D). The next point failed to converge, and
ngspice cut the step down to 1.25e-21 s without converging. A Newton solve
that fails even at a vanishing step means that the last accepted point was
not a good solution, which points to a badly conditioned matrix, not to a
fast edge. The cells' series stacks hold nodes that, with both transistors
off, touch only gates and junctions, and the kit's PSP devices run as OSDI
models. Their only conductance to the rest of the circuit is then the
junction leakage. The 1 Tohm shunt that rshunt puts on every node gives
each of them a defined conductance, and variant B reached its end. The
shunts draw about 1 pA a node, a few nW in all. The remedy is not robust
against every option set, because D, which added a larger gmin to B, still
stopped. The bench keeps B's options, and a fifth variant with the time
step held to 0.25 ns was run to test whether a shorter step makes B robust
(Section 4.11).

4.11 Time step held in the power bench
--------------------------------------

A fifth variant, E, kept B's options and held the time step to 0.25 ns
(``tran 1n 2.9u 0 0.25n``), so that no step spans a large part of a ring
edge after a quiet stretch. It reached its end in about 38 minutes of wall
time on a loaded machine, against about 49 minutes for B, and gave 34.6 uW
(core 9.10, buffer 6.61, logic 18.93 uW) on the ring of the first attempt
of Section 3 (``signoff sim`` at tt, outside CI). The bench keeps both
remedies. Two of two runs with them reached their end, which shows that
they work on these circuits and not that they always will.
