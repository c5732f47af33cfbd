* supply -- reading shift against supply after a two-point trim
* ============================================================================
* supply.sp -- trim at 20 and 80 C, readings at three supplies
* ============================================================================

.include $ROOT/circuits/ribit_core.sp

* ----------------------------------------------------------------------------
* Supply and static trim
* ----------------------------------------------------------------------------
* The supply ramps through a 10 ohm source resistance, and the ring is never
* started from an operating point, because its DC point is metastable.
vsupply  source 0     pwl(0 0 1u {vdd})
rsupply  source vdd   10
* The sensing branch ramps from its own source, so that I_S is read on its own.
vsense   sense_src 0  pwl(0 0 1u {vdd})
rsense   sense_src sense 10
* Trim pins are strapped to the nominal code 3'b100.
rtrim2   vdd    trim2 100
rtrim1   trim1  0     100
rtrim0   trim0  0     100

* ----------------------------------------------------------------------------
* Core, buffer and clock pins of the logic
* ----------------------------------------------------------------------------
* The logic's cco_clk pins are four synchroniser flops (sg13g2_dfrbpq_1 CLK,
* 2.8 fF) and two clock gates (sg13g2_lgcp_1 CLK, 4.9 fF), about 21 fF.
* Inverters of the same input capacitance stand in for them, because a flop
* costs thirteen times the transistors for the same load.
xcore  vdd sense 0 trim2 trim1 trim0 ring  ribit_core
xbuf   vdd 0 ring cco_clk            ribit_buf
xpin1  pin1 cco_clk vdd 0            sg13g2_inv_1
xpin2  pin2 cco_clk vdd 0            sg13g2_inv_1
xpin3  pin3 cco_clk vdd 0            sg13g2_inv_1
xpin4  pin4 cco_clk vdd 0            sg13g2_inv_2
xpin5  pin5 cco_clk vdd 0            sg13g2_inv_2

* ----------------------------------------------------------------------------
* Trim points, readings against temperature and against supply
* ----------------------------------------------------------------------------
* Every point is its own transient from the supply ramp, at the corner's
* process, resistors and capacitors. The temperature and supply of each point
* override the corner's. The points at 0, 50 and 100 C give the reading's
* error after the trim, which holds the curvature of both I and the ring.
* ribit.edges measures f and I_S from 2.5 to 4 us, and
* the power at 27 C and 1.2 V of the core, the buffer and the pin inverters.
* The step is held to 0.1 ns, because at 0.3 ns f read 0.8% low.

* KLU, because the default solver took fourteen times longer on the
* extracted core while its string was drawn in short segments.
* It is a netlist option, because reset drops options set in .control, and
* every point here follows a reset. The points therefore run with the
* default integration and tolerances.
.options klu

.control
set num_threads=1
save v(cco_clk) vsense#branch vsupply#branch

* reset restores the deck's temperature, so the point's own follows it
alterparam vdd=1.2
reset
option temp=20
tran 0.1n 4u 0 0.1n
write supply_t20.raw v(cco_clk) vsense#branch vsupply#branch
destroy all

reset
option temp=80
tran 0.1n 4u 0 0.1n
write supply_t80.raw v(cco_clk) vsense#branch vsupply#branch
destroy all

alterparam vdd=1.2
reset
option temp=0
tran 0.1n 4u 0 0.1n
write supply_t0.raw v(cco_clk) vsense#branch vsupply#branch
destroy all

reset
option temp=50
tran 0.1n 4u 0 0.1n
write supply_t50.raw v(cco_clk) vsense#branch vsupply#branch
destroy all

reset
option temp=100
tran 0.1n 4u 0 0.1n
write supply_t100.raw v(cco_clk) vsense#branch vsupply#branch
destroy all

alterparam vdd=1.14
reset
option temp=27
tran 0.1n 4u 0 0.1n
write supply_v114.raw v(cco_clk) vsense#branch vsupply#branch
destroy all

alterparam vdd=1.2
reset
option temp=27
tran 0.1n 4u 0 0.1n
write supply_v120.raw v(cco_clk) vsense#branch vsupply#branch
destroy all

alterparam vdd=1.26
reset
option temp=27
tran 0.1n 4u 0 0.1n
write supply_v126.raw v(cco_clk) vsense#branch vsupply#branch
.endc

.end
