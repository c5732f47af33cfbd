* swing -- cco_clk swing and buffer trip margin of core and buffer
* ============================================================================
* swing.sp -- clock swing of the core and buffer from a supply ramp
* ============================================================================

.include $ROOT/circuits/ribit_core.sp

* ----------------------------------------------------------------------------
* Supply and static trim
* ----------------------------------------------------------------------------
* The supply ramps from 0 with no initial condition. The trip sweep after
* the transient starts the ramp at the corner's supply instead.
.param trim2=1 ramp_start=0
vsupply  source 0      pwl(0 {ramp_start*vdd} 0.1u {vdd})
rsupply  source vdd    1
estrap2  strap2 0      vdd 0 {trim2}
rtrim2   strap2 trim2  1k
rtrim1   trim1  0      1k
rtrim0   trim0  0      1k

* ----------------------------------------------------------------------------
* Core, buffer and pin load, wired as in ribit_top
* ----------------------------------------------------------------------------
xcore  vdd vdd 0 trim2 trim1 trim0 ring  ribit_core
xbuf   vdd 0 ring cco_clk                ribit_buf
xload1 cco_clk 0 cap_cmim w=3.7u l=3.7u

* ----------------------------------------------------------------------------
* Trip probe
* ----------------------------------------------------------------------------
* Open through 1 Tohm during the transient. For the trip sweep it forces the
* ring node, so the buffer's own mismatch draw is swept with its own load.
.param rprobe=1e12
vprobe   probe  0      0
rprobe   probe  ring   {rprobe}

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save v(ring) v(cco_clk) v(vdd)
tran 0.1n 1.2u 0 0.1n
write swing_tran.raw v(ring) v(cco_clk) v(vdd)
destroy all

* The run keeps its mismatch draw across alterparam and reset.
alterparam rprobe=1m
alterparam ramp_start=1
reset
save v(probe) v(cco_clk)
dc vprobe 0 0.8 1m
write swing_trip.raw v(probe) v(cco_clk)
.endc

.end
