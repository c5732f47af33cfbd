* startup -- core and buffer settling from a 1 us supply ramp
* ============================================================================
* startup.sp -- oscillator start-up from a supply ramp
* ============================================================================

.include $ROOT/circuits/ribit_core.sp

* ----------------------------------------------------------------------------
* Supply and static trim
* ----------------------------------------------------------------------------
* The supply ramps through a 10 ohm source resistance, and the ring is never
* started from an operating point, because its DC point is metastable.
vsupply  source 0     pwl(0 0 1u {vdd})
rsupply  source vdd   10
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
xcore  vdd vdd 0 trim2 trim1 trim0 ring  ribit_core
xbuf   vdd 0 ring cco_clk            ribit_buf
xpin1  pin1 cco_clk vdd 0            sg13g2_inv_1
xpin2  pin2 cco_clk vdd 0            sg13g2_inv_1
xpin3  pin3 cco_clk vdd 0            sg13g2_inv_1
xpin4  pin4 cco_clk vdd 0            sg13g2_inv_2
xpin5  pin5 cco_clk vdd 0            sg13g2_inv_2

* The step is held to 0.1 ns, because at 0.3 ns f read 0.8% low and the two
* halves differed by 0.007%, and reltol=1e-3 left numerical jitter above 0.05%.
.control
set num_threads=1
* KLU, because the default solver took fourteen times longer on the
* extracted core while its string was drawn in short segments.
option method=gear reltol=1e-4 klu
save v(cco_clk)
tran 0.1n 7.5u 0 0.1n
write startup.raw v(cco_clk)
.endc

.end
