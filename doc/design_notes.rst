.. ===========================================================================
.. design_notes.rst -- design failures met, with cause and fix
.. ===========================================================================

=====================
Ribit design notes
=====================

Each note below records a design failure that was met, its cause and the
fix, for the first cut (Sections 1 to 4) and the second (Sections 3.6 on,
5 to 8), then the behavioural model (Section 9) and the logic's place and
route (Section 10). Figures name the run that produced them.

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
bench in the sign-off run of ``.ci/run``, all eight trim codes, schematic).
Section 2 records the attempts. The second cut meets the row with an rhigh
and rsil string (Section 5).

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
second cut's ring meets the row (Sections 3.9 and 3.10).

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

Three attempts were recorded and the row stood on the pending list with
its best figure. The second cut met it with rsil in the string, which
bends 1/R the other way (Section 5).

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

3.6 Ring coefficients at a fixed current
----------------------------------------

The ring bench (``benches/ring.sp``) feeds the ring's bias from a bench
current source into a diode of eight M1 units, so the ring sees the mirror
as in the core but a current that follows neither temperature nor supply.
The current is the corner's own I_S at 27 C and 1.2 V, read from a separate
sensing branch by an operating point before the transients. The bench
prints the ring's own d(ln f)/dT (``temp_coeff_ppm_k``) and d(ln f)/dVDD
(``supply_coeff_per_v``).

The sensor's supply sensitivity follows from these and the sensing
current's coefficients. With S_I and k_I the current's relative slope and
supply coefficient, and S_R and k_R the ring's,

    sensitivity = (k_I + k_R) / (S_I + S_R)

in C/V. The current follows VDD - VSG, so k_I is +1.13 /V at tt (sensing
branch current at 1.14 and 1.26 V in the supply bench at tt), and with the
straighter resistor string S_I is only 0.8 to 1.2e-3 /K. The current alone
therefore reads about 1.1 C/mV. A ring whose delay is C V / I over the full
supply would have k_R = -1/VDD = -0.83 /V and S_R near 0, and would leave
about 0.3 C/mV. The ring chosen below (Section 3.9) instead adds its own
slope S_R of +1500 to +1800 ppm/K with k_R near 0.

3.7 Starving devices at the output
----------------------------------

Moving the starving devices between switch and output, as planned against
the charge dump of Section 3.2, made the ring too slow. M1's unit
(5u/0.5u, eight units at 5 uA) runs in weak inversion at about
0.13 uA per um of width, while each um of PMOS drain on the output adds
about 1.2 fF. Hand runs of the ring with a fixed current (1.6 us,
reltol=1e-3, outside CI) gave the following.

.. list-table::
   :header-rows: 1

   * - Ring
     - f at tt, slow, fast (MHz, 20 C)
     - d(ln f)/dT at tt
     - d(ln f)/dVDD at tt
   * - starving at the output, 4 x 5u/2u PMOS each stage
     - 24.6, 19.3, 31.4
     - +26 ppm/K
     - +0.40 /V
   * - starving at the output, 8 x 5u/0.5u PMOS each stage (1:1)
     - 27.3, 19.9, 37.8
     - +443 ppm/K
     - +0.02 /V
   * - starving at the output, 4 x 5u/0.5u PMOS each stage (1:2)
     - 28.0, 20.6, 38.5
     - +141 ppm/K
     - -0.22 /V

The frequency hardly changes with the number of units, because the load
grows with the current. It stays near 28 MHz at tt and 20 MHz at slow,
under the specification's 30 MHz and far from the 80 MHz that a coarse LSB
of 0.5 C needs at this slope.

3.8 Starving devices at the rails with M1's unit
------------------------------------------------

The first cut's arrangement (starving devices at the rails, switch between
them and the output) with eight 5u/0.5u units on each side ran in the
small-swing mode of Section 3.2 at every corner: about 1.05 GHz, with the
ring node between 0.51 and 1.00 V, and the buffer did not toggle (hand run
at tt, fixed current). The first cut's ring itself, with the new M1, ran at
11.9 MHz at slow with f falling with temperature, and its frequency points
at fast failed the 0.01% halves check (supply bench at slow and fast,
schematic).

3.9 Shared current source
-------------------------

The ring now takes its current from one source of four M1 units on a
common rail, shared by the three inverters. The source's drains stay on the
rail, whose voltage holds through a period, so no charge is dumped at an
edge and the frequency follows the current. The rail settles where the
inverters draw the source's current, near their threshold (about 0.5 V at
tt), so the nodes swing from 0 to the rail, and the buffer's first stage is
ratioed to restore the full swing. With the switches in weak inversion the
rail falls with temperature, and the ring adds its own slope.

The switch width sets the rail and the ring's slope. Hand runs with a fixed
current (1.6 us, reltol=1e-3, MIM loads of 2.8 um, outside CI) gave:

.. list-table::
   :header-rows: 1

   * - Switches (p, n)
     - Rail at tt, 80 C
     - f at tt, 20 C
     - d(ln f)/dT at tt, slow, fast
     - d(ln f)/dVDD at tt
   * - 1.2u, 0.6u
     - 0.57 V
     - 69.4 MHz
     - +1092, +998, +1140 ppm/K
     - -0.05 /V
   * - 2.4u, 1.2u
     - 0.52 V
     - 61.2 MHz
     - +1304, +1177, +1388 ppm/K
     - -0.05 /V
   * - 4.8u, 2.4u
     - 0.48 V
     - 47.7 MHz
     - +1585, +1419, +1703 ppm/K
     - -0.04 /V

The chosen ring has 4.8u and 2.4u switches without MIM loads, which gave
72.2 MHz and +1688 ppm/K at tt in the same runs. The MIM loads were dropped
because the switches' gates are already most of the stage load.

The ring's own slope is larger than the current's, so f's slope is 2.2 to
3.1 times I's (``supply.slope_ratio``). The ring's slope comes from the
rail, which follows the switches' threshold, so its curvature adds to the
sensor's and is process dependent. Section 3.10 gives the curvature.

3.10 Supply sensitivity and coarse LSB, attempts
------------------------------------------------

Each attempt below is the supply bench at the three corners on schematics
(``signoff sim CONFIG supply --corner C``), with the sensing branch of the
straighter string.

The figures of each attempt are given in the following table, on
schematics (``signoff sim CONFIG supply --corner C``). The trim error is the
largest reading error at 0, 50 and 100 C after the trim at 20 and 80 C, at
1.2 V and without quantization.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ring
     - Sensitivity (C/mV) tt, slow, fast
     - Coarse LSB (C) tt, slow, fast
     - Trim error (C) tt, slow, fast
   * - first cut
     - starving at the rails, 2 x 5u/1u, with the new M1
     - 0.255, 0.180, no figure
     - f falls with temperature at slow (11.9 and 11.5 MHz at 20 and 80 C);
       the fast points fail the 0.01% halves check
     - not measured
   * - 1 (chosen)
     - shared source of four M1 units, 4.8u and 2.4u switches
     - 0.352, 0.381, 0.332
     - 0.252, 0.354, 0.179
     - 3.61, 3.31, 3.85

The shared-source ring meets the sensitivity target of 0.4 C/mV and the
coarse LSB of 0.5 C at every corner, but not the stretch row's 0.3 C/mV.
Its curvature is the open problem (Section 3.11).

3.11 Curvature of the ring
--------------------------

The shared-source ring's frequency is I/(3 C V_rail), and V_rail falls
almost linearly with temperature, so f is convex in T. The supply bench at
tt reads 67.11, 70.48, 76.08, 82.40 and 87.09 MHz at 0, 20, 50, 80 and
100 C, while the sensing current deviates from its straight line by only
0.1 C over the same points. After the trim at 20 and 80 C the reading errs
by +3.0 C at 0 C, -1.8 C at 50 C and +3.6 C at 100 C, which alone exceeds
the specification's coarse error of 2.0 C.

The curvature was measured on the ring alone with a fixed current (hand
runs at 0, 50 and 100 C, 1.6 us, reltol=1e-3, outside CI). The bow is the
frequency at 50 C against the mean of 0 and 100 C, in percent of f.

.. list-table::
   :header-rows: 1

   * - Ring
     - d(ln f)/dT at tt
     - Bow at tt, slow, fast
   * - shared source, 1.2u and 0.6u switches
     - +1224 ppm/K
     - -0.70%, -0.52%, -0.91%
   * - shared source, 2.4u and 1.2u switches
     - +1441 ppm/K
     - -0.82%, -0.72%, -0.90%
   * - per-stage full swing, cascoded 4 x 5u/0.5u source
     - +532 ppm/K
     - +0.91%, +1.13% (tt, slow)
   * - per-stage full swing from a second, dense PMOS mirror, 1u/0.13u switches
     - +169 ppm/K
     - +0.30%, +0.34%, +0.15%
   * - per-stage full swing from a second, dense PMOS mirror, 2u/0.13u switches
     - -40 ppm/K
     - +0.27%, +0.37%, +0.07%

With S_f near 1000 to 2600 ppm/K, a bow of 0.3% is already about 2 C over
0 to 100 C, so every ring tried bends more than the error budget's 0.3 C
allows. The shared-source ring bends the most but is the only one that
meets the supply sensitivity: the full-swing rings with a dense second
mirror gave d(ln f)/dVDD of only -0.02 to -0.25 /V at tt, which leaves
about 0.9 C/mV. Reducing the shared ring's own slope reduces its bow
roughly with the square of the slope but raises the sensitivity past
0.5 C/mV. The row on the trim error stays open.

3.12 Ring current against I_S
-----------------------------

The ratio bench (``benches/ratio.sp``) holds the ring output low through
1 kohm, so that the whole current of the ring's source leaves through the
holding source, and sweeps temperature from 0 to 100 C in DC. It prints the
mean ratio against its nominal (four units against eight, 0.5), its
largest deviation from its own mean (``ratio_drift_pct``) and its largest
deviation from nominal (``ratio_error_pct``). The following table gives the
figures on schematics, with six mismatch samples at each corner
(``signoff sim CONFIG ratio --corner C --samples 6``).

.. list-table::
   :header-rows: 1

   * - Case
     - Mean ratio over nominal
     - Drift (%)
     - Error (%)
   * - tt, slow, fast, no mismatch
     - 1.042, 1.026, 1.059
     - 0.16, 0.35, 0.17
     - 4.3, 3.0, 6.1
   * - 18 mismatch samples, range
     - 1.017 to 1.083
     - 0.05 to 0.54
     - 2.1 to 8.9
   * - source of 4 x 10u/1u (W/L as M1, L not M1's), tt
     - 1.294
     - 4.90
     - 35.8
   * - source of 4 x 5u/1u, tt
     - 0.670
     - 5.13
     - 35.7

The nominal ratio is 4% high because the ring's source sits at about
0.75 V of drain voltage against the diode's 0.4 V. A source that is not
M1's unit drifts by about 5% over temperature, ten times the worst
mismatch sample, so a drift limit of 1% separates the two.

3.13 Crossings
--------------

The supply and startup benches were run once at crossings of the
specification's ranges, on schematics, outside CI. The supply bench sets its
own temperatures and supplies, so its crossing is set by process and
passives alone, and ff at 1.14 V with bcs passives equals the fast corner
there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (us), f (MHz)
     - Sensitivity (C/mV)
     - Coarse LSB (C)
   * - ff, bcs, 1.14 V, 100 C
     - 0.084, 119.9
     - as fast, 0.332
     - as fast, 0.179
   * - ss, bcs, 1.14 V, 0 C
     - 0.127, 65.9
     - 0.462
     - 0.290
   * - ff, wcs, 1.26 V, 100 C
     - 0.117, 94.3
     - 0.274
     - 0.216
   * - sf, typical passives, 1.14 V, 0 C
     - 0.147, 65.4
     - 0.356
     - 0.249
   * - fs, typical passives, 1.26 V, 100 C
     - 0.108, 88.3
     - 0.348
     - 0.254

Every crossing starts and meets the specification's 0.5 C/mV. The ss
transistors with bcs passives miss the design target of 0.4 C/mV
(0.462 C/mV), because the lower resistance moves I_S up to 5.9 uA and its
slope down to 878 ppm/K. The crossings' supply runs were made before the
points at 0, 50 and 100 C were added, so they have no trim error.

3.14 Buffer input
-----------------

The ring's nodes swing from 0 to the rail (0.44 to 0.58 V over the
corners at 80 C), so the buffer's first stage was changed from a
long-channel inverter to a ratioed one, a 1u/0.13u NMOS against a 0.3u/1u
PMOS. Core, buffer and the five pin inverters draw 17.2 uW at tt, 1.2 V and
27 C (supply bench, ``power_v120_uw``), 12.3 uW at ss and 25.5 uW at ff, both
at 1.2 V and 27 C. Section 3.25 gives the first stage's present sizes.

3.15 Ring with NMOS-starved edges
---------------------------------

The ring replaces the shared-rail ring of Section 3.9, whose f goes as
1/V_rail and bends by 3.3 to 3.9 C after the trim. Each of its three stages
discharges a MIM load through an NMOS switch and eight starving units at the
ground rail, and recharges it through an unstarved PMOS switch. Two
balanced inverters restore each load's edge, so a load falls from VDD to
about VDD/2 before the next stage switches, and the ring holds nine
inversions. Only the starved edges are slow, so f is about
I / (3 C (VDD - V_trip)).

The starving devices are mirrored from M3, a diode of three NMOS units in
ribit_bias that M2 (two of M1's PMOS units) feeds from VBIASP. M3 and the
starving devices share one unit, 0.5u/4u sg13_lv_nmos, so a stage carries
8/3 of M2's I_S/4, that is 2/3 I_S. The unit runs at 0.83 uA/um with a
gm/ID of about 12 /V (``python3 -m ribit.sizing_osc``), in moderate rather
than strong inversion, with VGS of 0.39 V at tt.

The devices chosen and the reason for each size are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M2
     - 2 x 5u/0.5u PMOS
     - M1's unit, so I_S/4 follows I_S at every corner
   * - M3
     - 3 x 0.5u/4u NMOS
     - the starving unit, 0.42 uA each
   * - starving devices
     - 8 x 0.5u/4u NMOS a stage
     - 3.3 uA a stage at tt, small drains next to the load
   * - switches
     - 1u/0.13u PMOS and NMOS
     - short, fully on before a slow edge starts
   * - load
     - cap_cmim 4u x 4u and 1 fF of wire
     - about 25 fF, several times the drains it shares charge with
   * - restoring inverters
     - 0.6u and 0.3u, l = 0.13u
     - trip near VDD/2 and a short delay on a slow input
   * - buffer
     - 0.6u/0.3u, then 2.4u/1.2u
     - the ring swings rail to rail, so no ratioed first stage

3.16 Charge sharing at the starving drains
------------------------------------------

With the starving devices at the ground rail, their drains (node x) are
discharged while the switch is off. When the switch closes, the load shares
its charge with x, which rises to about VDD - V_tn of the switch. The load
steps down by 0.34 V before its slow edge (first hand run, four 0.5u/4u
units and a 2.8 um MIM, tt, 20 C). The step follows V_tn and so falls
linearly with temperature, and f, which goes as 1/(VDD - step - V_trip),
is convex in T in the same way as the shared-rail ring. Hand runs with a
fixed current (``build/work_ring2/explore.py``, 1.6 us, reltol=1e-3,
0.1 ns step, outside CI) gave the following.

.. list-table::
   :header-rows: 1

   * - Run
     - Ring
     - f at 20 C (MHz)
     - d(ln f)/dT
     - d(ln f)/dVDD
     - Bow
   * - A
     - 4 x 0.5u/4u, 1u switches, 2.8 um MIM
     - 109.3
     - +900 ppm/K
     - -0.53 /V
     - -0.99%
   * - L
     - 4 x 0.3u/2.4u, 0.5u NMOS switch, 2.8 um MIM
     - 91.3
     - +595 ppm/K
     - -0.31 /V
     - -0.28%
   * - K
     - 8 x 0.5u/4u, M3 of two, 4 um MIM
     - 135.7
     - +1091 ppm/K
     - -0.26 /V
     - -0.24%
   * - O (chosen)
     - 8 x 0.5u/4u, M3 of three, 4 um MIM
     - 91.8
     - +1001 ppm/K
     - -0.39 /V
     - -0.43%

The bow is f at 50 C against the mean of 0 and 100 C, at tt. A larger load
against the same drains halves the step and the bow, but not to the 0.1%
that the trim error budget needs (Section 3.19). These figures were made
with a 0.1 ns step, which Section 3.18 shows to be too coarse, so the bows
carry an error of about 0.3%.

3.17 Starving devices at the output
-----------------------------------

Putting the starving devices between the load and the switch, with the
switch at the ground rail, removes the step of Section 3.16, and the bow
fell to -0.07 to +0.25% in the same hand runs. The ring then loses its
supply coefficient. The load is kicked about 0.3 V above VDD when the
stage's input rises, and the starving devices' current grows with their
drain voltage, so d(ln f)/dVDD was only -0.02 to -0.19 /V, which leaves
about 1.1 C/mV. Its own slope was also negative (-5 to -524 ppm/K), which
raises the coarse LSB past 0.6 C at the fast corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Ring
     - f at 20 C (MHz)
     - d(ln f)/dT
     - d(ln f)/dVDD
     - Bow
   * - F
     - 4 x 0.5u/4u, 2 um MIM
     - 88.1
     - -404 ppm/K
     - -0.02 /V
     - +0.25%
   * - H
     - 4 x 0.3u/8u, 2 um MIM
     - 75.7
     - -5 ppm/K
     - -0.02 /V
     - -0.40%
   * - J
     - as F, 0.3u PMOS and 0.5u NMOS switches
     - 86.1
     - -322 ppm/K
     - -0.03 /V
     - +0.12%

3.18 Time step of the transient benches
---------------------------------------

The first supply runs of the chosen ring (``signoff sim CONFIG supply``,
0.1 ns step) failed their own settling check at every corner, because the
period jittered by 76 ps rms (0.7%) from one cycle to the next at tt. The
jitter is numerical. Single hand runs at tt and 20 C gave the following.

.. list-table::
   :header-rows: 1

   * - Step
     - Mean period
     - Period jitter (rms)
     - CPU time
   * - 0.1 ns
     - 10.891 ns
     - 71.0 ps
     - 14 s
   * - 0.05 ns
     - 10.828 ns
     - 9.0 ps
     - 25 s
   * - 0.02 ns
     - 10.787 ns
     - 1.7 ps
     - 47 s
   * - 0.01 ns
     - 10.825 ns
     - 1.6 ps
     - 90 s

A tighter charge tolerance (chgtol=1e-18) changed nothing. The supply,
startup and ring benches now step at 0.05 ns, which jitters by 9 ps and
reads the period within 0.03% of 0.01 ns. The spread of 0.4% between 0.02
and 0.01 ns is still larger than the figures of the trim error need, so a
step study at every corner remains open.

3.19 Frequency locked to the time grid
--------------------------------------

The supply runs at 0.05 ns (``signoff sim CONFIG supply --corner C``,
schematic) still fail their own settling check at every corner, and their
frequency points cannot be trusted. Several points read a period of an
exact multiple of 0.1 ns with no jitter at all (101.01, 95.24 and
105.26 MHz at tt, 63.29 MHz at two points of slow, 153.85 and 147.06 MHz at
fast), while the other points jitter by 4 to 38 ps rms. The charge sharing
of Section 3.16 settles within one step, so the start of each slow edge
falls on the step grid, and the ring locks to it. Moving trtol from 7 to 1
in a hand run moved the period by 0.4%, and a 0.4% error in one point is
about 2 C of reading at the slope of this ring, so the trim errors below
reflect the grid as much as the ring.

The figures evaluated from the bench's own raw files with ``ribit.edges``
(its settling check left out, because it fails) are given in the following
table. The post-processing of the bench itself gave no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 20, 80 C (MHz)
     - Sensitivity (C/mV)
     - Coarse LSB (C)
     - Trim error (C)
     - Slope ratio
     - Power (uW)
   * - tt
     - 89.68, 101.01
     - 0.366
     - 0.265
     - 2.53 (+1.65, -0.58, +2.53)
     - 1.93
     - 32.4
   * - slow
     - 59.00, 67.91
     - 0.416
     - 0.337
     - 2.10 (+2.10, -1.10, +1.96)
     - 1.97
     - 21.7
   * - fast
     - 140.75, 153.85
     - 0.350
     - 0.229
     - 6.72 (-0.32, -1.09, +6.72)
     - 1.84
     - 51.9

The errors are at 0, 50 and 100 C. The ring meets the supply sensitivity
target and the coarse LSB at every corner. Its own supply coefficient is
-0.41 /V at tt (total d(ln f)/dVDD of +0.72 /V less the current's
+1.13 /V), about half of the -0.83 /V of an ideal C VDD / I delay, and its
own slope of +950 ppm/K comes from the charge sharing. The power is 32 uW
at tt against the aim of about 20 uW, because the four-um loads need
3.3 uA a stage at 90 MHz.

The trim error misses 0.9 C at every corner, and the row stays open. The
ring's own bow (Section 3.16) and the grid locking are the two known
causes, and the grid locking must be removed first, so that the bow can be
measured.

3.20 Starving current against I_S
---------------------------------

The ratio bench holds the ring output high through 100 ohm, so stage 1's
switch is on, and holds that stage's load at 0.9 V, the middle of its slow
edge, through a bench source on the internal node. The source then carries
the current of the stage's eight starving units, nominally 2/3 I_S. The
bench sweeps temperature from 0 to 100 C in DC. The figures on schematics,
with six mismatch samples at each corner
(``signoff sim CONFIG ratio --corner C --samples 6``), are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Mean ratio over nominal
     - Drift (%)
     - Error (%)
   * - tt, slow, fast, no mismatch
     - 1.123, 1.089, 1.151
     - 0.17, 0.46, 0.71
     - 12.5, 9.4, 15.9
   * - 18 mismatch samples, range
     - 1.072 to 1.203
     - 0.06 to 1.40
     - 7.9 to 21.8

The ratio is 9 to 15% high because the mirror's devices see different
drain voltages. M2 sits at about 0.8 V against M1's 0.35 V, and the
starving units at about 0.8 V against M3's 0.39 V, and both units are short
for their current. The drift misses 1% in three fast samples (1.40% at
worst), and the error misses the project's 15% at every corner with
mismatch. A cascode or longer units are the next step, and neither was
tried.

3.21 Start-up
-------------

The startup bench (``signoff sim CONFIG startup --corner C``, schematic,
0.05 ns step) gave the following figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling after the ramp (us)
     - f (MHz)
     - Halves (%)
   * - tt
     - 0.157
     - 91.02
     - 0.0000023
   * - slow
     - 0.256
     - 52.34
     - 0.0085
   * - fast
     - 0.099
     - 164.46
     - 0.00037

The slow corner's halves of 0.0085% are close to the 0.01% limit, because
of the grid locking of Section 3.19. At the crossings the same bench gave
0.134 us and 93.83 MHz (ss, bcs passives, 1.14 V, 0 C) and 0.130 us and
91.29 MHz (ff, wcs passives, 1.26 V, 100 C) and 0.134 us and 157.61 MHz
(ff, bcs passives, 1.14 V, 100 C), with halves under 0.0004%.

3.22 Crossings
--------------

The supply bench was run once at two crossings on schematics, outside CI.
The supply bench sets its own temperatures and supplies, so ff at 1.14 V
and 100 C with bcs passives equals the fast corner there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f at 20, 80 C (MHz)
     - Sensitivity (C/mV)
     - Coarse LSB (C)
     - Trim error (C)
     - Power (uW)
   * - ss, bcs
     - 106.38, 121.21
     - 0.507
     - 0.202
     - 1.84
     - 33.9
   * - ff, wcs
     - 76.13, 85.40
     - 0.252
     - 0.324
     - 3.91
     - 35.1

The ss crossing with bcs passives misses the specification's 0.5 C/mV
(0.507 C/mV), because its lower resistance raises I_S and lowers its slope
to 878 ppm/K, as in Section 3.13. It is the only supply run of this ring
whose points all passed the bench's own settling check, and its figures are
the bench's. The ff crossing with wcs passives failed the settling check,
and its figures were evaluated as in Section 3.19. Process and passives
move f from 76 to 106 MHz between the two crossings, inside the code range
of 20.5 to 184 MHz.

3.23 Attempts at the trim error
-------------------------------

Each attempt at the trim error row (at most 0.9 C) is given in the
following table, with the run that made it. Attempts 1 and 2 are the first
attempt's (Section 3.10).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ring
     - Trim error (C) tt, slow, fast
     - Run
   * - 1
     - shared source of four M1 units
     - 3.61, 3.31, 3.85
     - supply bench, 0.1 ns step, schematic
   * - 2
     - NMOS-starved edges, 0.1 ns step
     - no figure, the settling check failed (tt read 4.41, 3.36, 3.10
       from the raw files)
     - supply bench, 0.1 ns step, schematic
   * - 3
     - NMOS-starved edges, 0.05 ns step
     - 2.53, 2.10, 6.72, the settling check failed
     - supply bench, 0.05 ns step, schematic

The ring of Section 3.9 stays in the design, because it meets the supply
sensitivity and this one does not improve the trim error. The row stays
open. The ring's own bow from the charge sharing
(Section 3.16) and the grid locking (Section 3.19) are both larger than
the row allows.

3.24 Options dropped by reset
-----------------------------

The supply bench on the extracted core ran out of its 30 minutes at every
corner after two of its eight points, at about 15 minutes a point, against
20 s for each simulated us of the top bench (``signoff sim`` at tt, slow
and fast, outside CI). Its log named the SPARSE solver, although the
.control block set KLU, gear and reltol=1e-4. Every point of the supply and
ring benches follows a ``reset``, which restores the options of the netlist,
so those three had never applied there, and the figures of Sections 3.9 to
3.14 were taken with the default integration and tolerances. KLU is now a
netlist option (``.options klu``), which a reset keeps, and the misleading
.control line was removed. The integration and tolerances stay at their
defaults, as in the runs that chose the ring.

3.25 Clock stopped with fast MOS at 100 C under mismatch
--------------------------------------------------------

The swing bench (``benches/swing.sp``, configuration
``signoff/ribit_crossings.toml``) runs the extracted core and ribit_buf,
wired as in ribit_top and loaded by the top's 21 fF pin capacitor, from a
0.1 us supply ramp with no initial condition, for 1.2 us. It counts the ring
cycles in the last 0.5 us that give no full cco_clk cycle, and then sweeps
the ring node through a probe to find the buffer's DC trip point, where
cco_clk crosses half the supply. The probe is open through 1 Tohm during
the transient. The run keeps its mismatch draw across the ``alterparam``
and ``reset`` between the two analyses: the trip of samples 1 and 2 at
ff, wcs, 1.26 V (0.3864 and 0.3924 V) was the same in a deck that ran the
sweep alone. Each crossing has 30 mismatch samples at trim 3'b100 and
3'b000.

With the ratioed first stage of Section 3.14 (NMOS 1u/0.13u against PMOS
0.3u/1u), cco_clk stopped high in 30 of the 240 samples (``signoff sim
signoff/ribit_crossings.toml swing`` at commit b5aad99), as the following
table shows. Every sample that stopped had 9.1 mV of DC margin or less,
and samples from 8.9 mV up ran.

.. list-table::
   :header-rows: 1

   * - Crossing, trim
     - Stopped
     - Margin, worst and mean (mV)
     - Trip, mean and sigma (mV)
   * - ff, wcs, 1.14 V, 100 C, 3'b100 and 3'b000
     - 3 and 7
     - 0.6 and -7.4, 24.1 and 15.8
     - 359.6, 8.5
   * - ff, wcs, 1.26 V, 100 C, 3'b100 and 3'b000
     - 5 and 10
     - -5.7 and -13.6, 18.8 and 10.0
     - 378.1, 8.7
   * - ff, typical, 1.2 V, 100 C, 3'b100 and 3'b000
     - 1 and 4
     - 6.4 and -2.3, 30.2 and 21.8
     - 369.0, 8.6
   * - ss, wcs, 1.14 V, 0 C, 3'b100 and 3'b000
     - 0 and 0
     - 92.4 and 84.7, 121.4 and 114.2
     - 490.1, 7.8

The ring's nodes swing from 0 to the shared rail, which settles where the
inverters draw I_S/2 in weak inversion. The rail falls with temperature,
with fast PMOS and with less current, to 0.38 to 0.40 V with fast MOS at
100 C, where the first stage needed 0.36 to 0.38 V to pull its output
through the next stage's threshold. The project's mismatch runs were at
the three corners alone, and fast pairs ff MOS with bcs passives, whose
larger current lifts the rail to 0.42 V. Section 3.14 checked the swing at
those corners only.

The first attempt set the ratio with a weaker PMOS, 0.15u/1.3u, against a
2u/0.13u NMOS (commit c01dc20). It ran in all 240 samples with at least
62.5 mV of margin, but the CI run of that commit (``.ci/run`` on a clean
clone with an empty HOME, 2026-12-26) raised the trim error at
the fast corner from 3.84 to 4.16 C, the model's coarse error there from
5.14 to 5.30 C, and its worst over the mismatch seeds from 5.33 to 5.80 C.
The supply bench was then run at the fast corner with each candidate first
stage (``signoff sim signoff/ribit.toml supply --corner fast``, core
extracted, the rest of the tree at commit c01dc20), with the results in the
following table.

.. list-table::
   :header-rows: 1

   * - First stage, PMOS against NMOS
     - Trim error (C)
     - f at 0 C (MHz)
     - Sensitivity (C/mV)
   * - 0.3u/1u against 1u/0.13u, before
     - 3.843
     - 94.58
     - 0.345
   * - 0.15u/1.3u against 2u/0.13u, first attempt (CI run)
     - 4.159
     - 92.56
     - 0.338
   * - 0.15u/2u against 1u/0.13u
     - 4.411
     - 94.41
     - 0.330
   * - 0.15u/1u against 1.5u/0.13u with a cascode NMOS of 1.5u/0.13u,
       gate on vdd
     - 4.120
     - 96.33
     - 0.341
   * - 0.15u/1u against 2u/0.13u
     - 3.805
     - 93.32
     - 0.342
   * - 0.15u/1u against 1.5u/0.13u, chosen
     - 3.846
     - 95.13
     - 0.342
   * - 0.15u/4u, gate on vss, against 2u/0.13u
     - 3.489
     - 96.99
     - 0.328
   * - 0.15u/8u, gate on vss, against 1u/0.13u
     - 3.924
     - 100.84
     - 0.340

A longer PMOS or a cascode raised the trim error by 0.3 to 0.6 C, and the
cause was not isolated. The same supply bench at tt and slow, on the same
tree, gave 3.62 and 3.58 C for the PMOS with its gate on vss, 3.54 and
3.25 C for the 2u NMOS and 3.56 and 3.27 C for the chosen stage, against
3.58 and 3.31 C before (CI run of commit 72513d6). The gate on vss was
better at the fast corner but worse at slow. The model bench at the fast
corner with six seeds (``signoff sim signoff/ribit.toml model --corner
fast``, same tree) gave 5.08 C, 5.06 to 5.34 C over the seeds, with the
chosen stage, and 5.14 C, 5.03 to 5.33 C, before. With the 2u NMOS, one seed's point at 0 C failed the bench's
check that the halves of a frequency measurement agree within 0.01%
(0.01003%). The frequency of that point over 0.1 us windows scattered by
about 100 ppm with no drift, as the 0.15 ns step gives at that corner, but
the 1.5u NMOS, whose runs all passed, was kept.

The chosen first stage is a 0.15u/1u PMOS against a 1.5u/0.13u NMOS. It adds
0.345 um² of gate to the ring node against 0.43 um² before. In the same 240
samples cco_clk ran in every one, with at least 40.2 mV of DC margin
(``signoff sim signoff/ribit_crossings.toml swing`` on the circuits of
commit f7325a7), as the following table shows. The worst sample of each of
the three designs gave the same result with the step halved to 0.05 ns
(40.3 mV against 40.2 mV for the chosen one).

.. list-table::
   :header-rows: 1

   * - Crossing, trim
     - Stopped
     - Margin, worst and mean (mV)
     - Trip, mean and sigma (mV)
   * - ff, wcs, 1.14 V, 100 C, 3'b100 and 3'b000
     - 0 and 0
     - 51.5 and 42.6, 85.2 and 74.3
     - 303.3, 7.4
   * - ff, wcs, 1.26 V, 100 C, 3'b100 and 3'b000
     - 0 and 0
     - 49.0 and 40.2, 83.4 and 72.0
     - 316.7, 7.6
   * - ff, typical, 1.2 V, 100 C, 3'b100 and 3'b000
     - 0 and 0
     - 60.8 and 50.8, 95.9 and 84.8
     - 310.3, 7.5
   * - ss, wcs, 1.14 V, 0 C, 3'b100 and 3'b000
     - 0 and 0
     - 143.2 and 136.1, 164.2 and 157.7
     - 452.4, 6.7

Both rows of the configuration are met at every crossing:
``clock_swing`` (no sample stops) and ``buffer_trip_margin`` (at least
30 mV, about three times the largest margin that stopped). At the worst
crossing the margin's mean is 5.8 standard deviations above zero. The 240
runs take about 40 minutes of CPU, eight at a time on 8 cores
(``/usr/bin/time`` on each ``signoff sim``). The CI run of commit b761791
gave the same figures for both rows.

The ring bench (fixed current, ``signoff sim signoff/ribit.toml ring`` at
tt, slow and fast, on the circuits of commits b5aad99 and f7325a7) gave
the following figures before and after the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f at 27 C and 1.2 V, before and after (MHz)
     - 74.97, 75.44
     - 53.79, 54.27
     - 108.23, 108.79
   * - d(ln f)/dT, before and after (ppm/K)
     - 1707, 1688
     - 1527, 1494
     - 1857, 1849
   * - d(ln f)/dVDD, before and after (/V)
     - -0.044, -0.066
     - -0.032, -0.056
     - -0.058, -0.074

The ring is 0.5 to 0.9% faster. Its more negative supply coefficient works
against the current's +1.13 /V, so by Section 3.6 it lowers the supply
sensitivity slightly.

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
bench compares every bit of code and valid with x and z on its own.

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
reduced to 0), so an ``n`` is put in front. The Verilog parser has since
been replaced by a writer from Yosys's JSON netlist (Section 4.14), which
keeps the ``n`` in front of every numbered net.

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
inverter gates was the next suspect. The power row then had no figure;
Sections 4.10 and 4.11 give the remedy.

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

4.12 Time reversal in the Icarus shim
-------------------------------------

With trapezoidal integration and KLU, the top bench at the slow corner and
100 C stopped its logic with "time reversal in Icarus Shim VPI" at 54.6 us
(``.ci/run`` on a clean clone), and ngspice's error voids the run. The
other six top runs of that sign-off run gave no such error. The d_cosim
shim cannot step back after it has passed a time to Icarus, and a time
point rejected after a logic event asks it to. The top bench returned to
gear integration, with which the first cut's seven top runs never met the
error, and keeps KLU for the extracted core.

4.13 CPU time of the top bench
------------------------------

The top bench cost 24 to 49 CPU minutes a run on the extracted core in the
sign-off run of ``.ci/run`` on a clean clone of commit 58990bb, and its
seven runs make most of the benches' total (Section 2 of the design review).
Three remedies and one pair of them were tried on the first 40 us of the tt
run at 27 C of the same commit (``signoff sim`` of a copy of the deck with
``tran ... 40u``, one thread a run, five to eight runs side by side on 8
cores, outside CI). The time is the wall time of each run, from its deck's
and its code file's times.

.. list-table::
   :header-rows: 1

   * - Variant
     - Time points
     - Time
     - Coarse code
   * - bench as it is (``tran 0.25n``, gear, reltol=1e-3)
     - 254,277
     - 392 s
     - 1372
   * - largest step 1 ns (``tran 1n``)
     - 181,928
     - 386 s
     - 1365
   * - largest step 2 ns (``tran 2n``)
     - not read
     - 393 s
     - 1363
   * - reltol=3e-3
     - 212,408
     - 352 s
     - 1372
   * - trtol=20
     - 254,277
     - 430 s
     - 1372
   * - reltol=3e-3 and trtol=20
     - 212,408
     - 353 s
     - 1372

A larger step cap takes fewer points but more iterations for each point,
and saves nothing. A looser reltol saves 10%, which does not bring the
benches near the plan's budget, and the bench keeps the default. To find
where the time goes, 10 us of the same run was repeated in ngspice with
``rusage all`` (outside CI), with one change at a time. The first three
rows ran together, and the last three together with more runs beside them,
so their times compare only within each group.

.. list-table::
   :header-rows: 1

   * - Variant
     - Time points
     - Rejected points
     - Analysis time
   * - bench as it is
     - 77,553
     - 15,202
     - 75.8 s
   * - kit resistors replaced by plain resistors of about the same value
     - 78,036
     - 15,541
     - 47.0 s
   * - the logic and both bridges removed
     - 50,883
     - 5,225
     - 46.1 s
   * - the logic and the output bridge removed, input bridge kept
     - 77,553
     - 15,202
     - 91.8 s (more runs at once)
   * - input bridge delays of 1 fs in place of 10 ps
     - 77,553
     - 15,202
     - 91.6 s (more runs at once)
   * - input bridge and logic delays of 1 fs
     - 77,553
     - 15,202
     - 90.8 s (more runs at once)

The kit's resistors are compiled Verilog-A models with a thermal node each,
and the extracted core holds 162 of them, because each rsil unit is drawn as
five serial segments (Section 6.7); they take 38% of the analysis time. The
input bridge on cco_clk adds a third of the time points and two thirds of
the rejected ones, whatever its delay. In ngspice's source the bridge
queues an event at the analog time of each crossing that an iteration
finds, and the transient loop may back a step up to a breakpoint that an
event sets, restarting at first order; the source was read there only, and
which of these paths the extra points take was not traced. Neither cause is a
setting of the bench. The first could shrink with fewer and longer rsil
segments in the layout, and the second is the price of counting every edge
of the ring in the real logic. Both stay as they are, and the CPU budget
stays missed.

Two power-bench variants were run as well (``signoff sim`` at tt, outside
CI). With the step cap raised from 0.25 ns to 1 ns the run stopped with a
time step too small at clk_ref at 2.38 us, and with the default reltol in
addition it stopped at xdrst.net1 at 1.74 us. The bench keeps its options
(Section 4.11).

4.14 Cell netlist from the JSON netlist
---------------------------------------

The power bench's cell netlist is now written by ``ribit/cellnet.py`` from
Yosys's ``write_json`` netlist, with each cell's pins in the order of its
``.subckt`` line in the kit's SPICE library and VDD and VSS included.
Constant bits go straight to vdd or vss, as before. Before the parser was
removed, both writers were run on the same synthesis of ``rtl/``, and the
two subcircuits had the same port order, the same 195 cells and the same
connectivity, compared net by net from the named nets (outside CI). Named
nets keep their names, so the power bench still probes
``xlogic.counter_a_stage_0__bit_q``. The new netlist was also loaded in a
short ngspice run with the kit's cells at tt, where code, valid and the
first counter stage stayed low in reset (outside CI).

4.15 No reset synchroniser on cco_clk
-------------------------------------

The cco_clk domain had a two-flop reset synchroniser of its own, which let
the gates open only once the first window had started. Its two
sg13g2_dfrbpq_1 took a clock edge every cco_clk cycle for as long as the
sensor ran, although they change state only once after reset, and a
holding flip-flop spends about 0.03 pJ a cycle by the kit's typical
Liberty. The synchroniser is gone. Reset now sets the phase bit to 1 in the
clk_ref domain and in both flops of the phase synchroniser, so counter b
takes the edges before the first window while it is still held cleared by
the reset of the clk_ref domain. The first boundary turns the phase to 0
through the same two-flop handover as every later boundary, and counter b,
which may hold a few edges from before that boundary, is cleared at the
read edge that follows it like a counter that has been read. The Icarus
bench passed, with its first results after reset and after a second reset
(``signoff sim signoff/ribit.toml logic`` at commit 19ba967), and the flow
bench gave 4.436 ns of setup slack, 0.116 ns of hold slack and no route
violation (the same command for the flow bench, same commit). The power
bench's cell netlist holds 208 cells.

4.16 Time reversal after the string change
------------------------------------------

With the string as one bent device a segment (Section 6.12), the top bench
at tt and 0 C printed "time reversal (3.4600517e-05->3.460051197e-05) in
Icarus Shim VPI", a step back of 5 ps at the clk_ref edge of 34.6 us
against the shim's tick of 1 ps, and the sign-off voided the run
(``signoff sim signoff/ribit.toml top`` at commit 5e226d6, gear
integration). ngspice went on to the end, and the counts read from that
run by ``ribit.top_measure`` outside the sign-off had no error. Each run is
deterministic: the duplicate runs at slow and fast were equal point for
point. ngspice lowers trtol to 1 whenever an XSPICE device is present, and
``set xtrtol=7`` gives the step back. With it the same deck at tt and 0 C
passed, and the seven top runs gave the figures in the following table
(default at commit 5e226d6, trtol 7 at commit 32f599a, each by ``signoff
sim``; the trtol-7 run at fast and 0 C was read by ``ribit.top_measure``
outside the sign-off, after its sign-off run was stopped before its post
step).

.. list-table::
   :header-rows: 1

   * - Run
     - Coarse and fine codes, default
     - Coarse and fine codes, trtol 7
     - Count error
     - CPU of the transient, default and trtol 7
   * - tt, 27 C
     - 1383, 11061
     - 1383, 11061
     - 0 and 0
     - 806 s, 652 s
   * - tt, 0 C
     - voided (1296, 10370 read outside the sign-off)
     - 1297, 10370
     - 0 and 0
     - 780 s, 655 s
   * - tt, 100 C
     - 1670, 13363
     - 1669, 13358
     - 0 and 0
     - 883 s, 857 s
   * - slow, 0 C
     - 864, 6908
     - 864, 6909
     - 0 and 0
     - 613 s, 501 s
   * - slow, 100 C
     - 1124, 8992
     - 1124, 8994
     - 0 and 0
     - 662 s, 622 s
   * - fast, 0 C
     - 1995, 15962
     - 1994, 15946
     - 0 and 0
     - 1135 s, 1025 s
   * - fast, 100 C
     - 2525, 20200
     - 2522, 20181
     - 0 and 0
     - 1215 s, 1179 s

The count errors are unchanged, and no trtol-7 run met a time reversal.
The codes moved at five of the seven runs, by up to 0.1% at fast, because
the step moves the simulated ring's frequency: +29 to +33 ppm at tt and
+99 ppm at slow from the ring's edges in both runs, and -0.094% at fast
from its fine code. The top
bench's rows judge the count error and the code's share of full scale,
which this does not move, while the default step leaves the run at tt and
0 C void, so the bench keeps trtol 7. The same deck at tt and 0 C with the
string of units (commit 53b6980) met no time reversal, so the reversal
follows the step sequence rather than the integration method alone.

4.17 Time reversal in the agreement bench
-----------------------------------------

With the buffer of Section 3.25, the agreement bench's whole-circuit run at
the fast corner printed "time reversal (3.4600527e-05->3.460051967e-05) in
Icarus Shim VPI" at the clk_ref edge of 34.6 us, and the sign-off voided
the run (CI run of commit df25c34). That deck still ran with ngspice's
default trtol of 1 for XSPICE devices. It now sets ``xtrtol=7`` as the top
bench does (Section 4.16). The codes were 1392, 873 and 2532 at tt, slow and
fast with it (``signoff sim signoff/ribit.toml agreement`` at commit
b761791), against 1391 and 873 by default at tt and slow in the CI run of
commit df25c34, and 2532 in the top bench at the fast corner and 100 C.

5. Sensing current, second cut
==============================

5.1 Design
----------

The sensing branch is a diode PMOS M1 of eight 5u/0.5u units in series with
a string of 25 steps. Each step is one rhigh unit (w = 4 um, l = 14.36 um,
5.02 kohm) and one rsil unit (w = 0.5 um, l = 227.3 um, 3.08 kohm), so the
string holds 62% rhigh and 38% rsil by resistance at every trim code. The
trim shorts 4, 2 and 1 steps (16%, 8% and 4% of R at 3'b000) at the ground
end through 2.5u/0.13u NMOS switches. R is 170.1 kohm at the nominal code
3'b100, for I_S = 5.0 uA at tt, 1.2 V and 27 C. The worst switch
on-resistance from the tables (1539 ohm um at l = 0.13 um, every corner,
0 to 100 C) is 616 ohm for 2.5 um, 0.36% of R.

The unit device shared with M2 and the ring's PMOS starving devices is one
5u/0.5u finger. 

5.2 Resistor choice
-------------------

``python3 -m ribit.tables`` sweeps 1/R(T) of rppd, rhigh and rsil at tt,
slow and fast, then simulates the sensing branch with M1 as drawn for each
series mix, sized for 5 uA at tt and 27 C and drawn in 25 units of each
type, at the nominal R and at the R of 3'b000 and 3'b111. The table below
holds the worst deviation over those three codes and the slope at the
nominal code, from the last run of that command. The choice is the
mix with the largest slope at its weakest corner among those whose worst
deviation stays within 0.6 C, the curvature share of the coarse error
budget. The results are in doc/resistor_choice.csv and .png, both
generated by that command.

============================  ========  ========  ========  ==========================
Mix (by resistance)           tt        slow      fast      Slope tt, slow, fast
============================  ========  ========  ========  ==========================
rppd alone                    1.91 C    1.92 C    1.91 C    689, 808, 591 ppm/K
rhigh alone                   3.09 C    3.18 C    3.01 C    3062, 3187, 2952 ppm/K
rsil alone                    6.05 C    6.31 C    5.86 C    -1929, -1795, -2039 ppm/K
rhigh 30%, rppd 70%           1.26 C    1.42 C    1.12 C    1377, 1559, 1194 ppm/K
rhigh 66%, rsil 34%           0.41 C    0.73 C    0.16 C    1235, 1466, 967 ppm/K
rhigh 64%, rsil 36%           0.29 C    0.62 C    0.29 C    1133, 1366, 862 ppm/K
rhigh 62%, rsil 38%           0.19 C    0.52 C    0.42 C    1030, 1266, 757 ppm/K
rhigh 60%, rsil 40%           0.09 C    0.43 C    0.52 C    929, 1166, 654 ppm/K
rhigh 58%, rsil 42%           0.17 C    0.35 C    0.61 C    828, 1066, 552 ppm/K
rhigh 54%, rsil 46%           0.28 C    0.25 C    0.65 C    627, 867, 351 ppm/K
rhigh 50, rsil 40, rppd 10%   0.16 C    0.42 C    0.31 C    713, 940, 459 ppm/K
============================  ========  ========  ========  ==========================

The chosen mix is 62% rhigh and 38% rsil. Every mix from 66% to 54% rhigh
meets the design target of 0.8 C. More rsil straightens tt and slow but
flattens the fast corner, where the slope matters most for the count. The
1/R of the chosen mix has tc1 = +323 ppm/K and tc2 = -1.39 ppm/K2 at tt
(concave), which cancels the convex VDD - VSG(T) of M1.

5.3 M1 sweep
------------

M1 was swept with a scratch script of one branch (single rhigh and rsil
pieces at nominal-sheet lengths, 5 uA at tt and 27 C, R scaled for codes
000 to 111, kit models, DC sweep 0 to 100 C at the default solver
tolerance, Section 2.3). The figures are the worst
deviation at the nominal code and the slope there, in the following table
(rsil share 40% unless named).

===================  ================  ================  ================
M1                   tt                slow              fast
===================  ================  ================  ================
4 x 5u/2u            0.43 C, 786       0.75 C, 1006      0.18 C, 527
4 x 5u/1u            0.35 C, 888       0.68 C, 1114      0.29 C, 623
4 x 5u/0.5u          0.31 C, 984       0.65 C, 1215      0.35 C, 714
8 x 2.5u/0.5u        0.29 C, 988       0.64 C, 1219      0.37 C, 717
8 x 5u/0.7u          0.30 C, 1011      0.64 C, 1245      0.35 C, 739
8 x 5u/0.5u          0.30 C, 1054      0.64 C, 1290      0.37 C, 780
12 x 5u/0.5u         0.30 C, 1092      0.64 C, 1331      0.38 C, 816
16 x 5u/0.5u         0.31 C, 1119      0.64 C, 1358      0.38 C, 840
8 x 5u/1u, rsil 41%  0.27 C, 918       0.60 C, 1150      0.39 C, 647
8 x 5u/0.5u, 41%     0.25 C, 1005      0.59 C, 1241      0.43 C, 729
===================  ================  ================  ================

Slopes are in ppm/K. The shorter and wider M1 moves deeper into weak
inversion (gm/ID = 26 /V at 8 x 5u/0.5u), and its slope at the fast corner
grows from 527 to 780 ppm/K. Beyond eight units the gain is small (816 and
840 ppm/K for 12 and 16), while the gate area on VBIASP and the number of
matched units grow. The curvature hardly depends on M1. I_S of 4, 5 and
6 uA gave the same deviation within 0.01 C and slopes of 799, 780 and
764 ppm/K at fast. I_S stays at 5 uA, because the power budget holds it and
the rsil serpentine (25 x 227 um at 0.5 um) grows as 1/I_S.

5.4 Results
-----------

The isrc bench instantiates ribit_core once per trim code, each on its own
vdd_sense source, and sweeps temperature from 0 to 100 C. The figures at the
three corners are given in the following table (schematic,
``signoff sim signoff/ribit.toml isrc --corner tt,slow,fast``).

=============================  ========  ========  ========
Figure                         tt        slow      fast
=============================  ========  ========  ========
linearity_c (worst code)       0.172 C   0.503 C   0.455 C
linearity_nominal_c            0.163 C   0.499 C   0.422 C
slope_ppm_k                    1027      1263      753
is_ua                          4.99      3.55      7.38
trim_step_error_pct            7.70%     7.31%     9.36%
=============================  ========  ========  ========

With six fixed-seed mismatch samples at each corner
(``signoff sim ... isrc --samples 6 -j 2``, schematic), linearity_c lies
between 0.179 and 0.185 C at tt, 0.511 and 0.515 C at slow and 0.445 and
0.450 C at fast. trim_step_error_pct reaches 14.6%, 14.9% and 15.1%.

The bench was also run once at eleven crossings of the specification's
ranges (corners added in a private copy of the configuration, schematic).
Every one meets both rows, as listed in the following table.

===============================  ===========  =========  =======  =========
Process, passives, VDD, T        linearity_c  slope      is_ua    trim step
===============================  ===========  =========  =======  =========
ss, wcs, 1.14 V, 100 C           0.503 C      1263       4.03     8.93%
ss, bcs, 1.14 V, 0 C             0.313 C      950        5.33     9.09%
ss, bcs, 1.26 V, 100 C           0.181 C      813        6.70     9.75%
ff, bcs, 1.14 V, 100 C           0.138 C      867        6.54     10.24%
ff, bcs, 1.26 V, 0 C             0.455 C      753        6.84     7.73%
ff, wcs, 1.26 V, 100 C           0.106 C      1064       5.05     7.64%
ff, wcs, 1.14 V, 0 C             0.304 C      1178       3.98     6.82%
tt, wcs, 1.14 V, 0 C             0.402 C      1220       3.76     7.01%
tt, bcs, 1.26 V, 100 C           0.319 C      784        7.03     9.46%
sf, typ, 1.14 V, 100 C           0.242 C      1072       5.17     9.27%
fs, typ, 1.26 V, 0 C             0.102 C      984        5.06     6.99%
===============================  ===========  =========  =======  =========

The temperature sweep is the same at every corner temperature, so the
corner's temperature moves only is_ua and the trim step.

5.5 Rppd trim segments move the mix with the code
-------------------------------------------------

With an rhigh and rsil main string and the first cut's rppd trim segments,
the branch met 0.65, 0.84 and 0.50 C at the nominal code but 0.90 to 1.00 C
at 3'b000, because the segments' share of R changes with the code. The
segments now hold the main string's steps, one rhigh and one rsil unit
each, and every code meets 0.8 C.

5.6 Table branch drawn as one piece per type
--------------------------------------------

The first table branch drew each type as one resistor at its nominal sheet
resistance. For 59% rhigh and 41% rsil it gave 0.46 C and 699 ppm/K at
fast, where the isrc bench gave 0.60 C and 602 ppm/K for the netlist's 25
units of each. The effective width and the ends of each unit shift the
real share. The table branch is now drawn in 25 units of each type, with
lengths from the unit-resistance fits, as in the netlist.

5.7 Solver tolerance in the table sweeps
----------------------------------------

The table sweeps at the default tolerance showed a kink at 0 C (0.23 C
against 0.13 C with tighter settings, 61% rhigh). The residue of the fit is
about 1e-4 of the current. The branch decks of the tables and the isrc
bench now set reltol = 1e-6 and abstol = 1e-15. The bench's figures moved
by less than 0.001 C, and the tables' choice moved from 39% to 38% rsil.

5.8 Trim step under mismatch
----------------------------

With rhigh units of 2u/6.86u (string of 61% rhigh) the trim step error
reached 18.4%, 19.1% and 18.0% at tt, slow and fast over six mismatch
samples. The kit's rhigh sheet mismatch (5%, against 1.2% for rsil) falls
with the unit's area. Units of 4u/14.12u halved the spread of I_S and
brought the worst to 15.0%, and the final string (4u/14.36u) gives 15.1%.
Note that the bench draws each code on its own core, so each code has its
own mismatch. The figure therefore holds the difference between two whole
strings and two M1, which a single core does not see, and it overstates
the step error of a drawn core.

5.9 First candidate of the segment fault
----------------------------------------

Drawing only the rsil units of the 16% segment as rhigh units (string of
61% rhigh) moved linearity to 0.60, 0.90 and 0.51 C at tt, slow and fast, inside the row's
1.0 C, while the trim step row failed (123% at slow). The planted fault now
draws the rsil unit of all three segments as the rhigh unit, which gives
0.97, 1.24 and 0.63 C, so the linearity row fails at slow while the clean
design gives 0.50 C there.

6. Core layout
==============

The core is drawn by ``layout/ribit_core.py`` (``make layout``) from the
kit's PCells into ``build/layout/ribit_core.gds``. The script reads every
device, its size and its nets from the instance lines of
``circuits/ribit_core.sp`` and its three blocks, so a new unit size or count
needs no edit of the script. Rows are stacked from the bottom: the resistor
string (one row), the trim switches, the ring's switches, the
NMOS group and the PMOS group. Every MOS column carries its own ntap1 or
ptap1. Source, drain and tie go up to Metal2 tracks above their row and the
gate goes down to tracks below it. A net that leaves its row runs on a
vertical Metal3 trunk just right of the rows it joins, and every port is
labelled on its trunk.

The matched groups are ordered by the drain of each unit, so that every
current copy is centred on its own, with one dummy at each end. In the
present design the PMOS group holds M1's eight units and the ring source's
four, and the ring has no NMOS mirror. The string's devices alternate rhigh
and rsil in chain order, with a dummy stripe at each end of the row. Each
segment of the string is one bent rhigh and one bent rsil (Section 6.12).
MIM capacitors are stacked over the rows beside the trunks of their nets.

The script was run on three sets of netlists while the ring was being
redesigned, with no edit for the change of sizes and counts: the first cut
(92 devices), the ring starved from a shared PMOS rail that the design
keeps (72 devices) and the NMOS-starved ring of Section 3.15 with an NMOS
group of M3 and 24 starving units (113 devices). Each gave zero DRC errors
and an LVS match. Sections 6.9 and 6.10 moved the ring's trunks into its
row.

6.1 Generated nBuLay under wide wells
-------------------------------------

The first DRC run gave 34 NBL.a, 10 NBL.c and 10 NBL.d errors (signoff
run of a private copy of the core's configuration, ``--only drc``). The
kit's deck grows nBuLay inside every NWell wider than 3 um (NWell shrunk by
1.5 um and grown by 0.5 um), and the ntap1 PCell draws its own nBuLay. The
two left a notch 0.55 um wide, and the grown layers of neighbouring wells
on different nets were closer than 3.2 um. The well now reaches 1.24 um past
the ntap1 on its left and lower sides, so that the tie's nBuLay lies inside
the grown one, which also keeps 2.0 um between wells clear of NBL.c and NBL.d.

6.2 A drawn nBuLay fill made a pnp
----------------------------------

Filling the notch with drawn nBuLay instead made DRC pass but broke LVS.
Magic read P+ Activ over drawn nBuLay as a pnpMPA and lost three PMOS
bodies. The fill was removed in favour of the wider well (Section 5.1).

6.3 Metal4 area in the MIM via stacks
-------------------------------------

A single-via stack from Metal3 to Metal5 leaves 0.058 um2 of Metal4 against
M4.d (0.144 um2). The MIM stacks use 2 x 2 vias.

6.4 Ideal wire loads refused by LVS
-----------------------------------

``signoff run signoff/ribit_core.toml`` fails LVS because ribit_cco and
ribit_bias still hold their estimated wire loads (cparasitic), which LVS
refuses as ideal elements. With those lines removed from private copies of
the two schematics, LVS matches 113 devices and 7 ports. The estimates
must leave the schematics once the core's extracted netlist is simulated
in their place.

6.5 Ring wiring capacitance
---------------------------

This section covers the placements made before Section 6.9. The first
placement of a ring starved from a shared PMOS rail ran the
ring's nets to trunks right of the widest row and gave 74 to 96 fF of wiring
on its three outputs (pex). Each trunk now sits just right of the rows it
joins, and the ring has its own row. For the present ring, the MIM loads
first stood at the left end of the rows with long TopMetal1 leads, which
gave 90 to 111 fF on a1 to a3. With each MIM stack placed beside its trunks
the extraction gives 33.6 to 40.5 fF on a1 to a3 and 75.3 to 79.6 fF on the
starving drains x1 to x3, against the schematic's estimate of 1 fF and a
25 fF MIM load. The starving drains span the whole NMOS group, because each
stage's eight units are spread over it for matching, so their wiring cannot
be cut without giving up the common centroid.

6.6 Linearity row judged as schematic
-------------------------------------

The isrc bench loaded each ring with ribit_buf, which stays a schematic
block with no layout. The core's configuration is of kind analog, so the
row linearity was reported as met on the schematic although the core in
the run was the extracted one (0.143 C at tt, 0.479 C at slow and 0.490 C
at fast). The bench now loads each ring node with a MIM of the buffer's
input capacitance, because its sweep is DC.

6.7 Serial rsil segments move the current
-----------------------------------------

Each rsil unit of 227.3 um is drawn as five serial segments, so the
extracted string holds five devices with their own end resistance where
the schematic has one. I_S at tt fell from 4.991 uA to 4.949 uA and the
relative slope from 1027 to 1000 ppm/K (isrc bench at tt, schematic against
extracted). Linearity moved from 0.172 to 0.143 C at tt, from 0.503 to
0.479 C at slow and from 0.455 to 0.490 C at fast. The bent devices of
Section 6.12 have no such segments.

6.8 Slow transients on the extracted core
-----------------------------------------

The supply bench on the extracted core (private copy of the sensor's
configuration with the core's layout key, ring starved from a shared rail)
spent 14 minutes on its first 4 us transient, where the schematic took
about 30 s. A 2 us transient of
the same deck at tt, 20 C, gives the following CPU times (ngspice rusage,
present ring and string).

.. list-table::
   :header-rows: 1

   * - Netlist of the core
     - Analysis time
   * - extracted, rsil in five segments
     - 697 s
   * - extracted, rsil in five segments, ``option klu``
     - 52 s
   * - extracted, rsil straight (a layout 538 um tall)
     - 59 s

The time points are the same in the three runs (27,300), so the cost is in
each point's matrix solution. The coupling capacitors between the rsil
segments' inner nodes fill the matrix for ngspice's default sparse solver.
KLU solves it in 52 s, so the transient benches that simulate the extracted
core need ``option klu`` (KLU breaks .noise, which these benches do not run).

6.9 Ring nodes on trunks right of the rows
------------------------------------------

The extracted core ran the ring at 49.7 MHz at tt and 31.0 MHz at slow,
against 75 and about 50 MHz on the schematic. Its wiring capacitance was
11.2 fF on n1, 11.3 fF on n2, 15.7 fF on ring and 36.2 fF on the rail
(sum of the extracted coupling capacitors on each net). Every net that
left one channel of its row was given a Metal3 trunk right of its rows, so
each ring node ran a Metal2 track from its pins to beyond the end of the
ring's row, and the ring's row carried its rail track out to a trunk right
of the PMOS group (about 88 um). The longest part of every ring node lay
beside the vss, vdd and rail tracks of the same channel.

A net that joins two or more channels and has no MIM in the rows it spans
now gets its trunk inside its rows, midway between the ends of its tracks,
and its tracks end at that trunk. This covers n1, n2, ring (whose port
label stands on that short trunk) and the rail, which now climbs to the
PMOS group within the ring's row. The ring's switches are placed stage by
stage in the order the ring runs, every second stage mirrored, and PMOS
beside a PMOS on the same bulk share one well at the NMOS spacing. That
shortens the ring's row from 32.2 to 26.7 um and the PMOS group from
85.1 to 76.8 um, where each pair of M1 units now shares a well. The group
keeps its common-centroid order, and its spacing stays mirror symmetric.
The channels of the ring's row use a track pitch of 1.2 um instead of
0.7 um, which cuts the coupling between neighbouring tracks at a cost of
3.5 um in the core's height.

The following table gives the wiring capacitance of the ring's nets
(``signoff extract signoff/ribit_core.toml ribit_core``, sum of the
coupling capacitors on each net) and the ring's frequency (``signoff sim
signoff/ribit.toml startup``, extracted core with the schematic ribit_buf).
The middle column is the same layout with the ring's tracks at 0.7 um. The
frequencies before the change are those of the earlier extracted core and
were not run again here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Inner trunks
     - Final
   * - n1 (fF)
     - 11.24
     - 6.08
     - 5.39
   * - n2 (fF)
     - 11.33
     - 7.70
     - 7.37
   * - ring (fF)
     - 15.72
     - 6.41
     - 5.81
   * - rail (fF)
     - 36.25
     - 20.89
     - 19.70
   * - f at tt (MHz)
     - 49.7
     - 66.9
     - 68.7
   * - f at slow (MHz)
     - 31.0
     - 41.8
     - 43.0
   * - core bounding box (um)
     - 198.19 x 142.39
     - 198.19 x 140.99
     - 198.19 x 144.49

The aim of less than 4 fF on each ring node is missed, with 5.39 fF on n1,
7.37 fF on n2 and 5.81 fF on ring as the best figures. Half or more of
what is left couples to vss (3.1 to 3.7 fF per node), which holds the
metal's capacitance to the substrate. How that splits between the
substrate and the vss tracks and stubs beside the nodes was not measured.

6.10 Ring in two rows is slower
-------------------------------

With the ring's NMOS and PMOS in rows of their own, one above the other,
each node's trunk climbs at its stage's column and the sum on each node
fell further, to 5.85 fF on n1, 6.58 fF on n2 and 5.75 fF on ring (19.07 fF
on the rail, tracks at 0.7 um). The ring still ran slower, 41.3 MHz at slow
against 41.8 MHz for one row with the same track pitch (startup bench at
slow, extracted core). The trunks of n1, n2 and ring run side by side over
both rows and couple the nodes to each other, with 1.43 fF between n1 and
n2 and 1.25 fF between n2 and ring, against 0.25 and 0.84 fF in one row.
Neighbouring nodes of the ring move in opposite directions at an edge, so
this coupling is the likely cause. The single row was kept.

6.11 Layout builds racing in the kit's temporary files
------------------------------------------------------

In the ``signoff run`` of ``.ci/run`` on a clean clone of commit f9115eb,
the build of the planted fault isrc_trim_swapped failed in ``make layout``:
the kit's PCell library could not find /tmp/NoFillerStack_code_pre.py,
loaded no PCell, and the layout script stopped with "the kit has no PCell
pmos". The library writes each preprocessed PCell module to TMPDIR under a
fixed name, loads it and deletes it, so two KLayout runs started at once
(the fault copies are built side by side) remove each other's files. The
sign-off counts a fault whose build fails as not caught, and the run failed.
The same faults were built side by side in the sign-off run of commit
58990bb without this error. ``make layout`` now gives KLayout a temporary
folder of its own under build/layout, and in the CI run of commit db158fd
all three faults were built and caught.

6.12 String as one bent device of each type a segment
-----------------------------------------------------

The string of 25 unit pairs, with every rsil unit in five segments, put 162
resistor devices, 157 inner nodes and 1059 capacitors on those nodes into
the extracted core (isrc bench at tt, commit 53b6980), and these were about
half of the top bench's CPU time (Section 4.13). Each segment (the 18-step
main string and the 4-, 2- and 1-step trim segments) is now one rhigh and
one rsil, each bent into stripes. The kit's model takes l as the length of
one stripe and adds each bend, leff = (b + 1) l + (2 weff / 1.85 + ps) b.
Each length was solved in ngspice so that the device equals the segment's
units in series at tt and 27 C (the units' end resistance is made up in the
body). The match is exact at res_typ from 0 to 100 C and within +0.15% and
-0.25% at the wcs and bcs corners, where the units' end resistance moves by
its own share.

The following table lists the devices.

.. list-table::
   :header-rows: 1

   * - Segment
     - rhigh, w = 4 um, ps = 0.7 um
     - rsil, w = 0.5 um, ps = 0.18 um
     - Resistance at tt, 27 C
   * - main, 18 steps
     - l = 39.255 um, b = 5
     - l = 44.485 um, b = 90
     - 90.40 + 55.40 kohm
   * - trim, 4 steps
     - l = 26.4 um, b = 1
     - l = 44.965 um, b = 19
     - 20.09 + 12.31 kohm
   * - trim, 2 steps
     - l = 28.835 um, b = 0
     - l = 44.935 um, b = 9
     - 10.04 + 6.16 kohm
   * - trim, 1 step
     - l = 14.36 um, b = 0
     - l = 44.875 um, b = 4
     - 5.02 + 3.08 kohm

The rhigh devices are the kit's PCell with the schematic's l, b and ps.
At ps = 0.4 um its contact implants left pSD and EXTBlock notches of
0.04 um (three pSD.b and three EXTB.b errors), and closer than 0.4 um it
pushes the contacts out of the stripes, so the string uses ps = 0.7 um, and
an odd b wherever an rhigh bends. The kit's rsil PCell has no bends, so the layout script draws the
rsil meander itself in the PCell's layers and heads (PolyRes, RES and
HeatRes over stripes and bends, EXTBlock 0.18 um around, a GatPoly head
with a contact bar at each end). Magic alone reports a bent resistor with
its whole path length and no b, which would simulate high, and the
sign-off's extraction gives back l, b and ps as the schematic writes them,
for the PCell's rhigh and for the drawn rsil alike. LVS matches, and the
core's configuration passes DRC, LVS and its rows (``signoff run
signoff/ribit_core.toml`` at commit 773fa9d).

The string now fits in one row, and the core shrank from 198.19 x 144.49 um
to 164.95 x 96.58 um (15,932 um²). The extracted core holds 10 string
devices (two of them dummies), 7 inner string nodes and 78 capacitors on
them, out of 142 in the core. The isrc bench on the extracted core
(``signoff sim`` at commit 53b6980 and 773fa9d) gives the following
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, units
     - tt, bent
     - slow, units
     - slow, bent
     - fast, units
     - fast, bent
   * - linearity (C)
     - 0.143
     - 0.172
     - 0.479
     - 0.504
     - 0.490
     - 0.457
   * - worst trim step error (%)
     - 7.66
     - 7.70
     - 7.28
     - 7.42
     - 9.29
     - 9.21
   * - worst trim step error, six seeds (%)
     - 11.1
     - 15.1
     - 12.1
     - 15.6
     - 11.6
     - 15.1
   * - I_S (uA)
     - 4.949
     - 4.991
     - 3.526
     - 3.545
     - 7.284
     - 7.390
   * - slope (ppm/K)
     - 1000
     - 1027
     - 1240
     - 1264
     - 722
     - 752

The extracted figures now equal the schematic's of Section 6.7, because the
rsil segments' extra end resistance is gone. Each segment is one mismatch
draw where it was the sum of its units' draws, which widens the spread of
the trim step over the seeds. The isrc bench's CPU time fell from about 70
to 6 s at each corner (the earlier figures were taken with seven runs
at once, the later ones two at a time).

7. Count noise estimate
=======================

The figures of this section are an estimate from .noise, because ngspice has
no periodic noise analysis and the ring's operating point is metastable. They
come from ``python3 -m ribit.noise CORNER`` (``ribit/noise.py``) at tt, slow
and fast, on the schematic blocks of commit 82781e0, outside CI.

7.1 Method
----------

A transient of the sensing branch, the bias, the ring and the buffer from a
0.1 us supply ramp gives the ring's mean rail voltage, its mean supply
current, its frequency and the slopes of n1, all over whole periods from 0.4
to 0.8 us. Each ring node carries an estimated wire load of 3.5 fF and the
rail 19.7 fF, the part of each net that the extracted core couples to vss
(Section 6.9). The ring then ran at 64.9, 40.7 and 118.2 MHz at tt, slow and
fast, 5% below the extracted top runs at the same corners (run X of the
datasheet, Section 3).

The first .noise deck holds ribit_isrc at the nominal code 3'b100, ribit_bias
and the ring's four source units, whose sizes are read from ribit_cco by
instance name when the deck is written. A voltage source at the ring's mean
rail voltage stands in for the ring. The source units form a current source,
so this load draws the ring's mean current, and at every corner it drew
within 0.02% of the running ring's mean. The noise of its current is
S_I(f), swept from 1 Hz to 1 GHz.

The second deck holds the ring's three stages as drawn, on a rail held at
the same mean voltage, with the loop opened at the gate of XP1 and XN1. A
noiseless 1 Gohm resistor from the ring node and a 1 F capacitor hold that
gate at the trip point for DC and at ground over the whole sweep, so the
first stage is loaded by the next stage's gate as in the ring. The white
part of the noise at n1 (every source except the devices' flicker sources)
is integrated from 1 Hz to 100 times its -3 dB frequency. Dividing it by the
transient's rise and fall slopes at the trip point gives the jitter of a
rising and of a falling edge, and their rms is the jitter of one edge. Both
decks name the Sparse solver, because KLU breaks .noise.

The count over a window W follows f W, and f is taken to follow the ring
current one for one, so the fractional frequency noise is S_y = S_I/I^2.
The count's variance from the current is f^2 W^2 times the integral of
S_y(nu) sinc^2(pi nu W) over nu, with S_y one-sided, which gives f^2 S_y W/2
for a white S_y. The stages' white jitter accumulates over f W periods of
six edges each. The two parts are added as a root-sum-square.

S_I falls as 1/f over its bottom decade (exponent -1.000 at every corner),
so the integral grows by the same amount for each decade of its low end.
The low end is 1 Hz, the bottom of the sweep. It covers readings taken within
about one second of each other and leaves slower wander of the current to
drift, which this estimate does not cover. The table gives what each further
decade adds. The top decade of S_I is flat (exponent +0.06 or less), and the
sinc^2 weight leaves less than 1% of the integral above 1 GHz.

The stages' own flicker noise, which moves their trip point and the rail
slowly, is left out, and so is the buffer.

7.2 Results
-----------

The estimate at each corner is given in the following table. LSB are counts
of the window in question, so a fine LSB is an eighth of a coarse one.

==============================================  ============  ============  ============
Figure                                          tt            slow          fast
==============================================  ============  ============  ============
Mean rail voltage (V)                           0.505         0.563         0.422
Ring current I (uA)                             2.593         1.811         3.903
S_I at 1 Hz and 1 GHz (pA/rtHz)                 561, 1.24     443, 1.07     716, 1.50
Current noise, window-weighted, coarse (ppm)    687           776           581
Current noise, window-weighted, fine (ppm)      606           685           514
Sigma from the current, coarse (LSB)            0.891         0.633         1.374
Sigma from jitter, coarse (LSB)                 0.033         0.023         0.060
Sigma combined, coarse (LSB)                    0.892         0.633         1.376
Sigma from the current, fine (LSB)              6.30          4.46          9.71
Sigma from jitter, fine (LSB)                   0.094         0.065         0.170
Sigma combined, fine (LSB)                      6.30          4.46          9.71
Each decade below 1 Hz adds, coarse (LSB^2)     0.18          0.09          0.43
Stage noise at n1 (mV rms)                      1.22          1.19          1.29
Stage bandwidth (kHz)                           66            4.9           1046
Edge slope, rise and fall (V/ns)                0.170, 0.303  0.115, 0.250  0.264, 0.364
Jitter of one edge (ps)                         5.8           8.1           4.3
CPU time, transient and noise decks (s)         10.2, 0.6     11.1, 0.6     14.6, 0.7
==============================================  ============  ============  ============

The window-weighted current noise is the rms fractional error of f W over
one window. Flicker noise of the current source sets the estimate at every
corner. Flicker sources give 98% of the current's coarse variance, the ring's
four source units 68% of it and M1 32%, in proportion to their gate areas.
The resistor string gives 0.02%, and the stages' jitter 0.1 to 0.2% of the
combined variance.

The stage held at its trip point carries only 9 nA at tt, so n1 is a slow
node there and its bandwidth spans far more than one edge. As a hand check,
the shot noise of the 2.59 uA that charges n1 during a rise, integrated over
the 1.26 ns from 0 V to the trip point on 15 fF (I over the rise slope),
gives 1.5 mV against 1.22 mV from .noise. The jitter part stays more than 20
times below the current part in either case.

Every kit poly resistor makes thermal noise in .noise. One unit of rhigh and
of rsil as drawn in ribit_isrc and one rppd unit (w = 1 um, l = 20 um), each
fed 1 uA, gave a density at 1 MHz within 0.01% of sqrt(4kTR) at every
corner, in a deck that took 0.2 to 0.3 s of CPU. They also carry flicker
noise of their own.

7.3 Flicker noise above its allowance
-------------------------------------

The error budget allows 0.05 C for CCO jitter and flicker noise (Ribit
architecture, Section 6). Dividing the window-weighted current noise by the
slope of f from 20 to 80 C (2510, 2503 and 2434 ppm/K at tt, slow and fast,
supply bench in run X of the datasheet, Section 3) gives 0.27, 0.31 and
0.24 C rms in coarse mode and 0.24, 0.27 and 0.21 C in fine mode, four to
six times the allowance at one sigma. The current's relative noise is the
flicker noise of M1 and of the ring's source units times their gm/I, which
weak inversion makes large, and each unit has only 2.5 um2 of gate. A longer
window hardly helps, because flicker noise leaves the relative noise of a
window almost independent of its length.

No fix is made here. The flicker variance falls with gate area, so meeting
the allowance needs about 20 to 40 times the gate area of M1 and the ring's
source, which moves their operating point and the slope of the current at
the fast corner, or a larger share of the error budget. The behavioural model
adds this estimate to its error figures at its stated number of sigmas.

8. Layout rules measured by the project
=======================================

Two of the kit's layout rules are measured on the drawn core by a script of
the project's own, ``python3 -m ribit.rules GDS`` (``ribit/rules.py``), in
addition to the kit's DRC deck. The script reads the GDS and its one top
cell, and takes every layer number by name from the kit's KLayout layer map.
It fails on a missing or unreadable GDS, on a second top cell, on a layer
that the map does not hold and on N+ active with no tie at all.

The bench ``rules`` of the core's configuration runs it on
build/layout/ribit_core.gds at tt alone, because no corner bears on a
geometric measure. The bench also gives it the extracted netlist, which must
hold ribit_core with the same ports as the labels of the GDS, so the figures
are those of the cell that sign-off extracted.

8.1 Substrate ties (LU.b)
-------------------------

N+ active is Activ outside pSD and the nSD block, within PWell. PWell is the
cell's extent outside NWell and the PWell block, as in the kit's deck. A
substrate tie is Activ under pSD within PWell that holds a contact, which is
stricter than the kit's deck, since the deck also counts P+ active without a
contact.

The figure ``lu_b_max_um`` is the largest Euclidean distance from any point
of N+ active to the nearest tie. The N+ area is cut into rectangular cells,
and a cell is halved while its centre's distance plus its half diagonal
exceeds the largest distance found so far, down to a diagonal of 5 nm. The
figure is therefore exact to 2.5 nm. N+ active that is not Manhattan fails.
Note that the kit's deck flags only an N+ shape with no part within 20 um of
a tie, while this figure covers every part of each shape.

8.2 Wide-line spacing
---------------------

The script checks the rules of the following table, under the kit's rule
names. A line is wide where it is wider than the given width, and the space
applies where a wide line and a neighbour on its layer run in parallel over
more than the given run.

========  ==================  ==============  ============  =========
Rule      Layer               Wider than      Run over      Space
========  ==================  ==============  ============  =========
M1.e      Metal1              0.30 um         1 um          0.22 um
M1.f      Metal1              10 um           10 um         0.60 um
Mn.e      Metal2 to Metal5    0.39 um         1 um          0.24 um
Mn.f      Metal2 to Metal5    10 um           10 um         0.60 um
TM2.bR    TopMetal2           5 um            50 um         5 um
========  ==================  ==============  ============  =========

The wide part of a layer is its merged metal shrunk by half the width and
grown back, so a line of exactly the width is not wide. Each edge of a wide
part is paired with every metal edge that faces it on the same layer, and a
pair closer than the space whose projection exceeds the run is a violation.
``wide_space_violations`` counts the merged markers of all rules. The check
runs without shielding, because the wide part lies on the metal and its
coincident edges would shield every neighbour. With shielding on, KLayout's
separation check found no pair between two 0.5 um lines 1.5 um apart when
searched to 2.4 um. The smallest space beside a wide line over the run is searched up to
ten times the rule's space and printed for each rule.

The known-answer tests (``tests/test_rules.py``) draw N+ areas 15, 25 and
14.42 um (diagonal) from a tie, a worst area and a nearest tie in both
orders, wide Metal2 lines with a 2 um run beside a neighbour at 0.23 and
0.25 um, a pair of 0.3 um lines at 0.21 um, a run of 0.8 um, the 10 um and
TopMetal2 cases, and a missing, garbled, cut or foreign-layer GDS.

8.3 Results
-----------

The figures of the drawn core are given in the following table, from
``signoff sim signoff/ribit_core.toml rules`` at commit 399fe81 after
``make layout``. The run took 1.9 s of CPU with sign-off's extraction, of
which the script took 0.7 s.

==============================  ===============  ==========  ====================
Figure                          Value            Limit       Note
==============================  ===============  ==========  ====================
lu_b_max_um                     2.059 um         20 um       x 8.83, y 110.85 um
wide_space_violations           0                0
Smallest space, M3.e            1.500 um         0.24 um     Metal3 trunks
==============================  ===============  ==========  ====================

Every NMOS column carries its own ptap1, so the worst point is the far corner
of an NMOS group unit from its tie. Metal1 and Metal4 to Metal5 hold wide
parts with no neighbour over 1 um of run within ten times the space, Metal5
has one line over 10 um wide with none within 6 um, and Metal2, the 10 um
rules of Metal1 to Metal4, and TopMetal2 hold no wide line.

9. Behavioural model and agreement
==================================

The model (``ribit/model.py``) computes the count of each window from
f(T) = I_S(T)/Q(T). I_S(T) is a DC sweep of the extracted core at nominal
trim from 0 to 100 C in 1 C steps. Q(T) is the charge that I_S delivers in
one ring period, I_S/f, at 0, 50 and 100 C from three transients of the
extracted core and the buffer, and is taken as the quadratic through them. The supply enters through the
corner, because the sweep and the points run at the corner's supply, where
the trim is made too.
A window of W holds f·W edges on average, and an asynchronous count is
floor(f·W + phase), so the model takes both neighbouring counts. The error
at each temperature is the worst over both counts of the reading and of
each trim point's fine count (divided by 8 for coarse codes), widened by
three standard deviations of the count noise estimate of Section 7, which
the two-point line carries to the reading with weights 1 − x and x
(x = (T − 20)/60) for the trim points and 1 for the reading.

The model bench (``python3 -m ribit.model_bench``, a command bench of
signoff/ribit.toml) runs the sweep, the transients and the noise estimate
through the header and netlist that signoff gives it, so the parameters
come from the same corner and mismatch seed as the run. The sweep and the
transients simulate the extracted core. The noise estimate takes the
schematic blocks of the same netlist, because the extracted core is one
flat cell from which the ring cannot be left out. It writes them to
model_params.json in its run folder, where ``python -m ribit.model`` finds
the last sign-off run's.

9.1 Transient points
--------------------

Each point ramps the supply in 0.2 us and runs to 1.5 us. It finds when f
stays within 0.05% of its settled value over every window of eight
periods, and measures f over 1 us from 0.5 us, or from the next 0.1 us step
after a later settling. The halves of the measurement must agree within
0.01%. Where a point settles too late for its measurement to end by 1.5 us,
the bench runs the three points once more to 2 us, and fails if one still
does not fit. The points first ran to 1.5 us alone, and the fault of
Section 9.4 then failed the bench's own settling check at slow in the CI
run of commit b9636cc, which sign-off does not take as a catch. Running
every point to 1.7 us (commit c1e5ecf) mended that but took the bench's CPU
time over the plan's target of 20 minutes (Section 9.2), so commit
251f1eb keeps 1.5 us and runs the longer points only where one is needed.
The step was the first cost. At 0.1 ns, three points took 73 s of CPU at tt on
the extracted core, and each time point costs the same (15,224 points in
22 s for one point, 0.85 ms of it in the kit's device models). A 0.2 ns
step read f within 0.025% of 0.1 ns at tt in half the time (hand runs of
benches/model/points.sp at tt, core extracted at commit 92bb70d), but at
fast it left about 50 steps a period and the numerical jitter, 0.07% from
window to window at 0 C, failed the settling check at every seed. The
bench now steps 0.2 ns at tt, 0.25 ns at slow and 0.15 ns at fast, which
reads f within 0.03% of a 0.1 ns step there. The noise estimate's ring
transient runs at 0.1 ns in the bench, which gave the same count noise
within 0.1% at fast as the 0.05 ns run of Section 7. A shorter ring
transient, measured over 0.3 to 0.6 us, held too few edges of the fault's
slower ring at slow, so it measures over 0.4 to 0.8 us as in Section 7.

9.2 Results
-----------

The figures below are from ``signoff sim signoff/ribit.toml model --corner
C`` for each corner, with its six mismatch seeds, at commit 25a5c64 (tt at
4a851f8, whose benches and circuits are the same). The bench's 21 runs took
16.7 minutes of CPU in all (322, 263 and 419 s at tt, slow and fast, user
and system time of each ``signoff sim`` command with its children, by
``/usr/bin/time``). With the points run to 1.7 us (commit c1e5ecf) the same
measure gave 21.8 minutes (451, 330 and 529 s) on a clean clone of commit
c7024f8 after its CI run, over the plan's target of 20 minutes for this
bench. With the points back at 1.5 us and the 2 us run kept for a late
settling (commit 251f1eb, whose files were copied into the same clone), it
gave 18.6 minutes (336, 312 and 467 s), and every figure of the model rows
was the same as in the CI run of commit c7024f8 to every printed digit.
In the CI run of commit bd5d406 on a clean clone none of the 21 runs
needed the longer points: each run's parameter file records a stop of
1.5 us, as does the points deck left in its run folder, and the latest
settling the runs printed was 0.273 us after the supply ramp, which ends
at 0.2 us, so every measurement started at its earliest, 0.5 us, and ran to
1.5 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - f at 0, 50 and 100 C (MHz)
     - 64.47, 72.74, 82.89
     - 43.02, 48.83, 55.88
     - 99.03, 110.64, 125.11
     -
   * - Count noise, coarse / fine (LSB, one sigma)
     - 1.00 / 7.06
     - 0.76 / 5.35
     - 1.29 / 9.09
     -
   * - Coarse error (C)
     - 4.99
     - 4.95
     - 5.24
     - 2.0
   * - of it, bow of f(T) with quantization (C)
     - 3.70
     - 3.55
     - 4.07
     -
   * - Coarse error, six seeds (C)
     - 4.94 to 5.20
     - 4.78 to 5.22
     - 5.05 to 5.34
     - 2.0
   * - Coarse resolution (C/LSB)
     - 0.334
     - 0.473
     - 0.239
     - 0.6
   * - Fine resolution (C/LSB)
     - 0.0417
     - 0.0592
     - 0.0299
     - 0.1
   * - Fine error (C, stretch)
     - 4.89
     - 4.78
     - 5.07
     - 1.0

Every error is worst at 100 C. The resolution is worst at 0 C, where f's
slope is smallest. The coarse error misses its limit by the same bow as the
supply bench's trim error (Section 3.11), and the noise estimate adds
1.2 to 1.4 C at three sigma (Section 7.3). Both rows stay open.

9.3 Agreement
-------------

The agreement bench (``python3 -m ribit.agreement_bench``) runs the same
block simulations without the noise estimate, then the whole circuit on
transistors (core extracted, buffer, logic in Icarus through d_cosim) for
one coarse conversion on the top bench's timeline, and compares the code
with the model's mean count at the corner's temperature.

The runs of ``signoff sim signoff/ribit.toml agreement --corner C`` at
commit 5c9383d (fast at 4a851f8, whose benches and circuits are the same)
gave the codes in the following table. The code equalled the ring edges
counted in its window at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (transistors)
     - Model's mean count
     - Difference
     - CPU time
   * - tt, 27 C
     - 1372
     - 1374.5
     - 0.18%
     - 559 s
   * - slow, 0 C
     - 859
     - 860.3
     - 0.15%
     - 421 s
   * - fast, 100 C
     - 2494
     - 2502.3
     - 0.33%
     - 842 s

The model reads high at every corner. Its transient points differ from the
whole circuit in the step (0.15 to 0.25 ns against 0.25 ns) and in the
logic's input bridge, which they leave out. Which of the two gives the
difference was not run apart.

9.4 Fault on the ring's source
------------------------------

The planted fault ``cco_source_length`` draws the ring's four source units
at 1 um, the length of an earlier ring's starving devices, instead of M1's
0.5 um. With the layout redrawn, the model bench at tt (``signoff sim
signoff/ribit.toml model --corner tt --samples 0`` on a patched copy of
commit 7f23f31) read f of 45.2 to 54.3 MHz and a coarse resolution of
0.836 C/LSB, so the row coarse_resolution fails. The same copy gave
0.605 C/LSB at fast, and at slow its 0 C point did not settle within
0.5 us, so the bench failed its own check there. With the final bench
(``signoff sim signoff/ribit.toml model --corner slow --samples 0`` on a
patched clean clone of commit 251f1eb, layout redrawn), the slow 0 C point
had not settled 1 us before the end of its 1.5 us run, the bench ran the
points to 2 us, and the coarse resolution read 1.155 C/LSB, with f of 30.3
to 36.7 MHz and a coarse error of 8.37 C. The fault run of the CI run of
commit e5b14f3 on a clean clone gave the same: coarse resolution 0.836,
1.155 and 0.605 C/LSB at tt, slow and fast, the slow points run to 2 us and
settled 0.343 us after the supply ramp.

10. Conversion logic through the OpenROAD flow
==============================================

The conversion logic is placed and routed from ``rtl/`` by the kit's stock
OpenROAD-flow-scripts on platform ihp-sg13g2, with the design's settings,
constraints and scripts in ``flow/ribit_ctrl``. ``make flow`` and the
sign-off's flow bench both run ``python3 -m ribit.flow_bench``. It runs the
flow into build/flow and then times the routed design again at each Liberty
corner with only that corner loaded, from the flow's own SPEF and SDC. It
prints the worst setup and hold slack over the two corners and the
violations left by the detailed router. It exits non-zero when a step fails,
when a report can't be read, or when the timing check finds an unclocked
pin, an unconstrained endpoint, a loop or a faulty generated clock at
either corner.

10.1 Settings
-------------

The settings that differ from the platform's defaults are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty
     - the flow repairs both corners, not one
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - hold repair aims above zero
   * - ABC_CLOCK_PERIOD_IN_PS
     - 5481
     - the platform would take the first period in the SDC, the 20 us of
       clk_ref
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.60
     - room for the buffers that repair adds
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - CTS_ARGS
     - the platform's arguments with ``-clk_nets {cco_clk clk_ref}``
     - Section 10.4
   * - MAKE_TRACKS
     - 0.48 um across and 0.42 um up on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
     - global routing keeps 30% of each layer's capacity in reserve
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2
     - no decap cells

10.2 Clocks and exceptions
--------------------------

The clocks of the flow's SDC are listed in the following table. Every clock
is propagated once the tree is built, and every delay is derated by 0.95
(early) and 1.05 (late).

.. list-table::
   :header-rows: 1

   * - Clock
     - Defined on
     - Period
   * - clk_ref
     - port clk_ref
     - 20000 ns (50 kHz)
   * - cco_clk
     - port cco_clk
     - 5.481 ns (182.4 MHz)
   * - clock_a, clock_b
     - output of each clock gate, combinational from cco_clk
     - 5.481 ns
   * - counter_a_1 to counter_a_14, counter_b_1 to counter_b_14
     - clock pin of each ripple stage after the first, the previous stage's
       clock divided by 2 and inverted
     - 10.96 ns to 89801 ns

The fastest oscillator measured runs at 126.6 MHz, in the top bench at the
fast corner (ff, 1.26 V, 100 C) at the nominal trim 3'b100 with the core
extracted (``signoff sim`` at commit 697c13e with the buffer of Section
3.25, and the CI run of commit b761791). The isrc bench of that CI run
gives 1.1528 times the sensing current at trim 3'b111 as at 3'b100 at the
fast corner and 100 C. Taking the ring's frequency in proportion to that
current, the highest code runs at 145.9 MHz, and cco_clk is constrained at
1.25 times that. With this constraint the flow bench gave 4.319 ns of setup
slack, 0.116 ns of hold slack and no route violation (``signoff sim
signoff/ribit.toml flow`` at commit 4b079a2, and the same in the CI run of
commit b761791).

The exceptions are listed in the following table. The input range has an
input delay of 1000 ns and the outputs code and valid an output delay of
1000 ns, both on clk_ref.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Exception
     - Reason
   * - rst_n
     - every endpoint
     - false path
     - asserted asynchronously, released through a two-flop synchroniser in
       each domain
   * - clock_a, clock_b and the ripple clocks
     - clk_ref
     - false path
     - the idle counter is read on the falling clk_ref edge 10 us after its
       window closed, and its gate is shut for all but the first few ns of
       that time
   * - clk_ref
     - cco_clk and every clock derived from it
     - false path
     - phase and running enter through the first flop of a two-flop
       synchroniser, and a counter's clear and range bits change only while
       the synchronised phase holds its gate shut, at least two cco_clk
       periods before it opens
   * - the ripple clocks
     - cco_clk
     - false path
     - a counter reaches full scale only through a change of its bit 0, so
       its upper bits are steady whenever the gate's enable can change

10.3 Results
------------

The run of ``signoff sim signoff/ribit.toml flow --out build/flow_sim`` at
commit ecdf935 gave the figures in the following table. ``make flow`` at
commit 1b5fbbf, the same flow before the bench checked the constraints'
coverage, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Limit
   * - worst setup slack (ns)
     - 4.452
     - 5.110
     - at least 0
   * - worst hold slack (ns)
     - 0.288
     - 0.122
     - at least 0

The detailed router left no violation (limit 0). The worst setup path runs
from bit 0 of counter a through the full-scale compare to its clock gate's
enable, at slow. The worst hold path is the phase synchroniser's first flop
into its second, at fast. At slow the clock of stage 14 arrives 6.09 ns
after the cco_clk edge, against about 5.6 ns in the design review's estimate
(finding R2). The routed block holds 243 cells (62 flip-flops) with 4701 um2
of cell area, 47% of a 102.7 x 98.3 um core in a die of 138.2 x 138.2 um.
The flow took 80 s of wall time and 95 s of CPU time with two threads. The
flow's own final report, with both corners in one session, gives a worst
setup slack of 4.43 ns.

10.4 Clock trees on the ripple stages
-------------------------------------

The first routed run (commit fead7d7, same command) built a clock tree on
every net that carries a generated clock. Each ripple stage's net runs from
the inverter after the previous stage to the stage's clock pin, and also to
the previous stage's D pin and to the read multiplexer. The tree builder
split the clock pin from the other two and put six sg13g2_buf_4 on every
stage, three of them in the stage's clock path, 168 in all, with 31 dummy
loads. The cell area grew to 7343 um2 (73% of the core) and detailed
routing took 409 s of the flow's 477 s. The slack rows were met (4.402 ns
setup and 0.122 ns hold), but the buffers would draw power at every stage's
rate. The trees are now built on cco_clk and clk_ref only. The gates'
outputs and the ripple nets each have one clock pin and need no tree. The
resizer and the tree builder still log, for each stage's clock pin, that
they found no timing path to it, because the stage's clock is defined on
that pin.

10.5 A generated clock on the stage inverter
--------------------------------------------

The first SDC put each ripple clock on the output of the inverter that
drives the stage's clock pin. That inverter also drives the previous
stage's D pin (its toggle) and the read multiplexer, so timing analysis
started the toggle path at the clock's source pin with the clock's latency,
and left the real path from the previous stage's clock through its Q and
the inverter untimed. On the synthesised netlist, with both corners in one
session (outside the flow), hold then missed at stages 1 to 13 of both
counters, by up to 2.82 ns (stage 13, fast corner). Each ripple clock is
now defined on the stage's own clock pin, where its latency is traced from
the previous stage's clock pin through the flip-flop and the inverter, and
the inverter's output is data for the toggle and the read.

11. Starved ring and re-biased mirror, first cut
================================================

The bias that makes both VBIASN and VBIASP from M1's gate, and the ring of
three current-starved stages with restoring pairs that the plan revises
(plan, Section 4), were designed as schematics and characterised outside
the core. They are not in the core yet. The core, the benches and every
figure of the sign-off still hold the shared-rail ring of Section 3.9.
This section records the candidates, their figures and what stops them.
All figures here are schematic runs of hand-run decks in ngspice 45,
outside CI, and a figure that came through ``signoff sim`` says so.

11.1 Circuits tried
-------------------

Each stage holds a PMOS starving device of four units on VBIASP, a PMOS
switch, an NMOS switch and an NMOS starving device of four units on
VBIASN, with a MIM load and an NMOS gate capacitor on the load node. A
restoring pair of two small inverters follows each load and drives the next
stage's switches, so the loop holds nine inversions. The bias copies I_S
from M1's gate through M2 (M1's units) into the NMOS diode M3, and out of
the PMOS diode M4 through M5. M3 and M5 are the ring's NMOS unit and M4 its
PMOS unit. The sizes of the best ring, candidate c08, are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - PMOS starving unit
     - 0.25/1 um, four a stage
     - gm/ID 6.2 /V at I_S/4; small gate area (Section 11.3)
   * - NMOS starving unit
     - 0.15/2 um, four a stage
     - gm/ID 6.1 /V at I_S/4
   * - switches
     - PMOS 0.5/0.13 um, NMOS 0.3/0.13 um
     - under 50 mV of drop at I_S
   * - load
     - MIM 1.85 x 1.85 um (5.1 fF) and NMOS gate 0.75/0.75 um
     - about 100 MHz at tt and 0 C
   * - restoring pair
     - two inverters of PMOS 0.3/0.13 um and NMOS 0.15/0.13 um
     - small, against crowbar current on the slow ramp
   * - buffer
     - inverters 0.3/0.15 um, then 1.2/0.6 um, all at 0.13 um
     - full swing from one restored node into 21 fF of clock pins

The NMOS gate capacitor takes charge only above its threshold, so a full
swing's charge grows faster than VDD. That steepens the ring's own supply
coefficient against the restoring pairs, whose delay falls as VDD rises.

11.2 Ring at a fixed current
----------------------------

The ring bench (bias diodes fed I_S/4 by bench sources, the corner's own
I_S at 27 C and 1.2 V, 0.3 us supply ramp, 0.1 ns step, measured from 0.6
to 1.8 us) gave the following figures for c08 (``signoff sim`` of the ring
bench on the candidate's netlists). Bow is the largest deviation of f from
the line through its 20 and 80 C values, k_R is d(ln f)/dVDD at 27 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Plan's target
   * - f at 0 and 100 C (MHz)
     - 99.97, 103.97
     - 74.20, 79.59
     - 133.03, 136.96
     - 100, 70 and 162 at 0 C
   * - bow
     - -0.029%
     - -0.087%
     - +0.012%
     - 0.05, 0.062 and 0.036%
   * - own slope (ppm/K)
     - +392
     - +704
     - +290
     - -50 or above
   * - k_R (/V)
     - -0.485
     - -0.241
     - -0.623
     - -0.63 at tt, -0.77 at fast
   * - ring and restoring pairs at 27 C
     - 8.82 uW
     - 5.77 uW
     - 14.46 uW
     - about 8 uW at tt
   * - worst halves difference
     - 0.0008%
     - 0.0010%
     - 0.0018%
     - 0.01%

Halving the step to 0.05 ns moved every frequency by at most 0.0026% at
tt and 0.0044% at slow; the fast corner's step study was not run. With
the default chgtol of 1e-14 C, about a whole swing of a load, the time step
never followed the ring's charge and the period moved by up to 0.14% with
the step, so the ring runs took chgtol = 1e-17 C and reltol = 1e-4.

In candidates c01 and c04 to c07 the restoring pairs took 12 to 16% of the
period, and their delay falls as VDD rises, which gave about +0.3 /V of
the ring's k_R. c08's bench did not save its loads; the nearest measured
ring, c06, stepped its load by +64 to +75 mV at switch-on from 20 to
80 C, and c01 by +39 mV at 0 C to +55 mV at 100 C, so the step follows
temperature. Slow misses its bow and k_R and fast misses the frequency window.
The bow takes both signs over the corners, so no change that moves every
corner alike (the gate capacitor's size) closes slow and fast together.

Four earlier screens at tt are listed in the following table. c04 has no
gate capacitor and a 2.7 um MIM, c05 doubles its restoring inverters, c06
and c07 add a gate capacitor of 0.75 and 1 um and shrink the MIM.

.. list-table::
   :header-rows: 1

   * - Candidate
     - f at 20 C
     - Bow at 50 C
     - Own slope
     - k_R
   * - c04
     - 101.1 MHz
     - -0.048%
     - +527 ppm/K
     - -0.397 /V
   * - c05
     - 95.1 MHz
     - -0.033%
     - +513 ppm/K
     - -0.409 /V
   * - c06
     - 94.5 MHz
     - +0.014%
     - +370 ppm/K
     - -0.495 /V
   * - c07
     - 84.4 MHz
     - +0.049%
     - +258 ppm/K
     - -0.564 /V

Doubling the restoring inverters left their share of the period at 16% and
cost 1 uA of crowbar current, because the first inverter's lag on the slow
ramp does not change when both inverters scale.

11.3 Gate area of the starving units
------------------------------------

A starving unit falls into triode while its switch is off, and its channel
charge steps the load when the switch closes. With four times c08's gate
area at the same W/L (PMOS 0.5/2 um, NMOS 0.3/4 um, candidate c10) the
loads no longer reached the rails and f followed the devices' charge: 207.8,
261.7 and 362.8 MHz at 20, 50 and 80 C, +9290 ppm/K, a bow of -8.3% and a
k_R of -0.14 /V. Units of 0.5/2 um and 0.3/3 um with an NMOS cascode
(c02, c03) ran at 261 and 180 MHz with loads swinging 0.2 to 1.0 V. The
starving devices of this topology can't carry more gate area than c08's.

11.4 Bias and its copies
------------------------

The ratio bench holds one stage's load at half the supply with its input
low (up current) or high (down current) and compares both with I_S over 0
to 100 C and at 1.14, 1.2 and 1.26 V. With M3, M4 and M5 made of two of
c08's units and M2 of four of M1's (I_S/2 in each branch), it gave the
following figures (``signoff sim`` of the ratio bench on the schematics,
mismatch over six fixed seeds at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - M5 plain, tt
     - M5 cascoded, tt
     - M5 cascoded, slow
     - Plan's target
   * - up and down mismatch
     - 0.32%
     - 2.22%
     - 2.43%
     - 3%
   * - worst drift over 0 to 100 C
     - 0.30%
     - 0.94%
     - 1.12%
     - 0.2%
   * - copies' supply coefficient
     - 0.146 /V
     - 0.101 /V
     - 0.120 /V
     - 0.03 /V
   * - worst drift, six seeds
     - 1.76%
     - 2.51%
     - 3.03%
     - the project's row ring_ratio_drift_mismatch, 1%
   * - up ratio over six seeds
     - 0.88 to 1.12
     - 0.92 to 1.07
     - 0.88 to 1.06
     -

M5's drain sits at VDD - VSG4 and follows the supply one for one, and the
kit's NMOS gains 7.7 to 15% of current a volt between 0.5 and 0.7 V of
drain voltage even at L = 16 to 32 um, so an uncascoded M5 alone adds
about 0.15 /V. The cascode (2/0.5 um, its gate from an NMOS diode of an
eighth of the unit's W/L fed by one of M1's units) leaves M5 too little
drain voltage at slow and moves the up current by 1% over temperature. The
units of 0.25 and 0.3 um² give the up ratio a sigma of 5 to 9% over the
seeds.

With the bias made of larger self-cascoded pairs (NMOS 2/16 um under
16/2 um, PMOS 4/8 um under 16/2 um, I_S/4 a branch) the copies met the
plan's targets at tt and slow (up and down drift 0.07 to 0.08%, supply
coefficient 0.020 to 0.022 /V, mismatch 0.03 to 0.11%), and drifted by
0.25% at fast; but those pairs are not the ring's units, whose area is held
by Section 11.3.

11.5 Noise
----------

The count noise was estimated by .noise of the sensing branch, the bias and
six held stages (three charging and three discharging, loads at half the
supply, the output the mean of their currents), weighted through the coarse
window from 1 Hz as in Section 7. The window-weighted noise of f at tt, with
M1 of eight 80/8 um units (W/L kept at 10), c08's stage, and M3, M4 and M5
made of k units of c08's units scaled in area by a at the same W/L, is
listed in the following table (hand runs at tt; the largest shares in
ppm, the stages' share taken over the starving devices and switches of the
three charging or the three discharging stages).

.. list-table::
   :header-rows: 1

   * - a, k
     - Bias current a branch
     - Noise of f
     - Largest shares
   * - 1, 1
     - I_S/4
     - 867 ppm
     - M4 607, M3 513, M5 260, charging stages 181
   * - 1, 4
     - I_S
     - 468 ppm
     - M4 304, M3 256, charging stages 181
   * - 16, 1
     - I_S/4
     - 255 ppm
     - M3 148, M4 143, M2 109, M5 75
   * - 16, 4
     - I_S
     - 142 ppm
     - M3 74, M4 71, M2 55, M1 52
   * - 64, 4
     - I_S
     - 100 ppm
     - M2 55, M1 53, M3 41, M4 37

The plan's allowance is 105, 130 and 76 ppm at tt, slow and fast. At a =
16 and k = 4 the same decks gave 167 ppm at slow and 118 ppm at fast. Two
floors stand out. M2 copies I_S/4 in weak inversion, so its white noise
is close to the shot noise of that current over the window, about 80 ppm,
and only a larger bias current lowers it. M3, M4 and M5 are single units of
the ring's, and their flicker noise reaches every stage at once. c08's
charging and discharging stages alone give 181 and 77 ppm, and Section
11.3 bars larger starving units. No candidate meets both the noise allowance and the ring's bow.

11.6 Drawn core
---------------

The layout script, extended to follow subcircuits and to group devices by
gate net (M1, M2 and the cascode bias's unit on VG1; M4 and the PMOS
starving units on VBIASP; M3, M5 and the NMOS starving units on VBIASN),
drew the candidate core with zero DRC errors and an LVS match (outside the
project's tree). It measured 170.23 x 277.59 um (0.0473 mm²), most of it
the thirteen 80/8 um units on VG1, and its ring loads carried 8.1, 8.8 and
9.5 fF of wiring, about as much as the stage's own load. The isrc bench
with eight extracted cores found no operating point at any corner, while
one extracted core alone converged at every trim code; the cause was not
found.

11.7 What stops the change
--------------------------

The candidate misses own rows that the landed core meets and leaves no
margin on a binding one. The supply sensitivity estimated from the figures
above, (1.13 /V of the source + k_R + half the copies' coefficient) over
I's slope plus the ring's, is 0.50 C/mV at tt and 0.49 C/mV at slow
(estimates, not runs) against the row's 0.5. The tiny units' mismatch
breaks the ratio drift row over the seeds (1.8 to 3.0% against 1%). The
fast corner runs at 133 MHz against the 162 MHz of the plan's frequency
window, but the window is a means and no row: at a fixed current 133 and
137 MHz at 0 and 100 C are about 65 and 67% of coarse full scale, inside
the code range row. Its noise with the ring's own units (867 ppm at tt)
would not lower the coarse error either. Its bow at a fixed current is far
below the landed ring's, but its effect on the trim error was not run. The
change therefore stays out of the core until a core with it has been run
against the supply and trim rows. The next attempt
needs a stage whose starving devices keep their gate area out of the
switched node (a cascode held in saturation, or starving devices steered
rather than switched, within the power row), a bias of more current or
more area than the ring's unit allows today, and a ring with a smaller
spread of bow over the corners.
