* power -- whole-circuit supply power in coarse mode, each block apart

* ============================================================================
* power.sp -- core, buffer and logic power with the logic on transistors
* ============================================================================

.include $ROOT/circuits/ribit_core.sp
.include $ROOT/build/syn/ribit_ctrl_cells.sp

* ----------------------------------------------------------------------------
* Supplies, one for each block
* ----------------------------------------------------------------------------
vcore   vdd_core  0 pwl(0 0 1u {vdd})
vbuf    vdd_buf   0 pwl(0 0 1u {vdd})
vlogic  vdd_logic 0 pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Controls through kit input cells
* ----------------------------------------------------------------------------
* clk_ref, rst_n and range come from kit buffers on their own supply, as a
* chip's clock and control logic would drive them. Three quick clk_ref edges
* at 1.3, 1.5 and 1.7 us take the logic through its reset synchroniser and
* open the first window, because three edges of the 50 kHz clock would take
* 60 us on transistors. The next boundary at 2.4 us and its read edge at
* 2.65 us lie inside the measured span.
vdrive  vdd_drive 0 pwl(0 0 1u {vdd})
vref    ref_src   0 pwl(0 0 1.3u 0 1.3001u {vdd} 1.4u {vdd} 1.4001u 0
+                       1.5u 0 1.5001u {vdd} 1.6u {vdd} 1.6001u 0
+                       1.7u 0 1.7001u {vdd} 1.9u {vdd} 1.9001u 0
+                       2.4u 0 2.4001u {vdd} 2.65u {vdd} 2.6501u 0)
vrst    rst_src   0 pwl(0 0 1.2u 0 1.2001u {vdd})
vrange  range_src 0 0
xdref   clk_ref ref_src   vdd_drive 0 sg13g2_buf_2
xdrst   rst_n   rst_src   vdd_drive 0 sg13g2_buf_1
xdrange range   range_src vdd_drive 0 sg13g2_buf_1

* Nominal trim 3'b100
rtrim2  vdd_core trim2 1k
rtrim1  trim1    0     1k
rtrim0  trim0    0     1k

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
xcore   vdd_core  vdd_core  0 trim2 trim1 trim0 ring ribit_core
xbuf    vdd_buf   0 ring cco_clk           ribit_buf
xlogic  vdd_logic 0 clk_ref rst_n range cco_clk
+       code14 code13 code12 code11 code10 code9 code8 code7
+       code6 code5 code4 code3 code2 code1 code0 valid ribit_ctrl_cells

* Output pins, one kit input each
xout14 out14 code14 vdd_logic 0 sg13g2_inv_1
xoutv  outv  valid  vdd_logic 0 sg13g2_inv_1

* Every node gets 1 Tohm to ground, because nodes inside the cells that only
* gates and off transistors touch left the matrix near singular and stopped
* the run with a time step too small. The shunts draw about 1 pA a node.
* The step is held to 0.25 ns, so that no step spans a large part of a ring
* edge after a quiet stretch.
.control
set num_threads=1
option method=gear reltol=1e-4 klu rshunt=1e12
save v(vdd_core) v(cco_clk) v(xlogic.counter_a_stage_0__bit_q) v(xlogic.counter_b_stage_0__bit_q)
+ i(vcore) i(vbuf) i(vlogic)
tran 1n 2.9u 0 0.25n

* span 1.9 to 2.9 us holds the boundary at 2.4 us
let supply = 0
let core_ua = 0
let buf_ua = 0
let logic_ua = 0
meas tran supply   find v(vdd_core) at=2.8u
meas tran core_ua  avg i(vcore)  from=1.9u to=2.9u
meas tran buf_ua   avg i(vbuf)   from=1.9u to=2.9u
meas tran logic_ua avg i(vlogic) from=1.9u to=2.9u
if (supply le 0) or (core_ua ge 0) or (buf_ua ge 0) or (logic_ua ge 0)
  echo "error: a supply current was not measured"
  quit 1
end
let core_uw  = -core_ua * supply * 1e6
let buf_uw   = -buf_ua * supply * 1e6
let logic_uw = -logic_ua * supply * 1e6
let total_uw = core_uw + buf_uw + logic_uw
echo "core_uw = $&core_uw"
echo "buf_uw = $&buf_uw"
echo "logic_uw = $&logic_uw"
echo "total_uw = $&total_uw"
write power.raw v(cco_clk) v(xlogic.counter_a_stage_0__bit_q) v(xlogic.counter_b_stage_0__bit_q)
.endc

.end
