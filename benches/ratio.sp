* ratio -- ring starving current against I_S over temperature
* ============================================================================
* ratio.sp -- mirror ratio of the ring's current source, 0 to 100 C
* ============================================================================

.include $ROOT/circuits/ribit_core.sp

* ----------------------------------------------------------------------------
* Supplies and static trim
* ----------------------------------------------------------------------------
* The sensing branch has its own source, so that I_S is read on its own.
vsupply  source 0        {vdd}
rsupply  source vdd      10
vsense   sense_src 0     {vdd}
rsense   sense_src sense 10
rtrim2   vdd    trim2    100
rtrim1   trim1  0        100
rtrim0   trim0  0        100

* ----------------------------------------------------------------------------
* Core with its ring held, buffer and clock pins
* ----------------------------------------------------------------------------
* The ring output is held low through 1 kohm. Stage 3 then drives it high,
* so the whole current of the ring's source leaves through vhold while the
* other stages rest. This is a DC bench, and the ring does not oscillate.
xcore  vdd sense 0 trim2 trim1 trim0 ring  ribit_core
rhold  ring   hold       1k
vhold  hold   0          0
xbuf   vdd 0 ring cco_clk            ribit_buf
xpin1  pin1 cco_clk vdd 0            sg13g2_inv_1
xpin2  pin2 cco_clk vdd 0            sg13g2_inv_1
xpin3  pin3 cco_clk vdd 0            sg13g2_inv_1
xpin4  pin4 cco_clk vdd 0            sg13g2_inv_2
xpin5  pin5 cco_clk vdd 0            sg13g2_inv_2

* ----------------------------------------------------------------------------
* Temperature sweep
* ----------------------------------------------------------------------------
* The ring's source is four M1 units against M1's eight, so the nominal
* ratio is 0.5.
.control
set num_threads=1
save vhold#branch vsense#branch v(ring)
dc temp 0 100 5
let nominal = 0 * v(ring) + 0.5
write ratio.raw vhold#branch vsense#branch v(ring) nominal
.endc

.end
