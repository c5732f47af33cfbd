* ring -- ring oscillator coefficients at a fixed mirror current
* ============================================================================
* ring.sp -- ring frequency against temperature and supply, fixed current
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and fixed mirror current
* ----------------------------------------------------------------------------
* A bench current source feeds a diode of eight M1 units, so the ring sees
* the mirror as in the core but a current that follows neither temperature
* nor supply. The current is set to the corner's own I_S at 27 C and 1.2 V,
* read from a separate sensing branch before the transients. The ring is
* never started from an operating point, because its DC point is metastable.
.param ibench=5u
vsupply  source 0      pwl(0 0 1u {vdd})
rsupply  source vdd    10
xm1a     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xm1b     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xm1c     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xm1d     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xm1e     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xm1f     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xm1g     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xm1h     vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
vbench   bench  vbiasp 0
ibench   bench  0      pwl(0 0 1u {ibench})

* ----------------------------------------------------------------------------
* Bias, ring, buffer and clock pins of the logic
* ----------------------------------------------------------------------------
* The logic's cco_clk pins are four synchroniser flops (sg13g2_dfrbpq_1 CLK,
* 2.8 fF) and two clock gates (sg13g2_lgcp_1 CLK, 4.9 fF), about 21 fF.
xbias  vdd 0 vbiasp vbiasn           ribit_bias
xcco   vdd 0 vbiasp vbiasn ring      ribit_cco
xbuf   vdd 0 ring cco_clk            ribit_buf
xpin1  pin1 cco_clk vdd 0            sg13g2_inv_1
xpin2  pin2 cco_clk vdd 0            sg13g2_inv_1
xpin3  pin3 cco_clk vdd 0            sg13g2_inv_1
xpin4  pin4 cco_clk vdd 0            sg13g2_inv_2
xpin5  pin5 cco_clk vdd 0            sg13g2_inv_2

* ----------------------------------------------------------------------------
* Sensing branch for the current's value
* ----------------------------------------------------------------------------
vsense   sense  0      {vdd}
xsense   sense  0 sense_bias trim2 trim1 trim0 ribit_isrc
rtrim2   sense  trim2  100
rtrim1   trim1  0      100
rtrim0   trim0  0      100

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* The operating point sees the ring's supply at 0 V (start of its ramp), so
* only the sensing branch conducts. Each point is then its own transient from
* the supply ramp. ribit.edges measures from 2.5 to 4 us.
* KLU, because the default solver took fourteen times longer on the
* extracted core while its string was drawn in short segments.
* It is a netlist option, because reset drops options set in .control, and
* every point here follows a reset. The points therefore run with the
* default integration and tolerances.
.options klu

.control
set num_threads=1
save v(cco_clk) vbench#branch

alterparam vdd=1.2
reset
option temp=27
op
let sensed = -vsense#branch
let sensed_ua = sensed * 1e6
echo "i_sense_ua = $&sensed_ua"
alterparam ibench = $&sensed
destroy all

alterparam vdd=1.2
reset
option temp=20
tran 0.1n 4u 0 0.1n
write ring_t20.raw v(cco_clk) vbench#branch
destroy all

reset
option temp=80
tran 0.1n 4u 0 0.1n
write ring_t80.raw v(cco_clk) vbench#branch
destroy all

alterparam vdd=1.14
reset
option temp=27
tran 0.1n 4u 0 0.1n
write ring_v114.raw v(cco_clk) vbench#branch
destroy all

alterparam vdd=1.2
reset
option temp=27
tran 0.1n 4u 0 0.1n
write ring_v120.raw v(cco_clk) vbench#branch
destroy all

alterparam vdd=1.26
reset
option temp=27
tran 0.1n 4u 0 0.1n
write ring_v126.raw v(cco_clk) vbench#branch
.endc

.end
