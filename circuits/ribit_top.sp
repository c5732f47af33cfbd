* ============================================================================
* ribit_top.sp -- whole sensor: core, buffer and conversion logic
* ============================================================================

.subckt ribit_top vdd vss clk_ref rst_n range trim2 trim1 trim0
+ code14 code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0 valid

* ----------------------------------------------------------------------------
* Analog path
* ----------------------------------------------------------------------------
xcore  vdd vdd vss trim2 trim1 trim0 ring  ribit_core
xbuf   vdd vss ring cco_clk            ribit_buf

* ----------------------------------------------------------------------------
* Pin loads of the logic
* ----------------------------------------------------------------------------
* The logic runs in Icarus, which loads no net, so MIM capacitors of the
* pins' capacitance stand in for them. On cco_clk these are four synchroniser
* flops (sg13g2_dfrbpq_1 CLK, 2.8 fF) and two clock gates (sg13g2_lgcp_1
* CLK, 4.9 fF), 21 fF in all. Kit inverters as pin loads cost a third of the
* run's CPU time at 100 MHz, and the power bench keeps the real cells.
xload1  cco_clk vss cap_cmim w=3.7u  l=3.7u    ; 21 fF, six clock pins
xload2  clk_ref vss cap_cmim w=1.4u  l=1.4u    ; 3 fF, one pin
xload3  rst_n   vss cap_cmim w=1.4u  l=1.4u    ; 3 fF, one pin
xload4  range   vss cap_cmim w=1.4u  l=1.4u    ; 3 fF, one pin

* ----------------------------------------------------------------------------
* Conversion logic
* ----------------------------------------------------------------------------
* The bridges switch at half the supply with 10 ps delays, because XSPICE
* defaults to 1 ns, which would shift the window against the counted edges.
abridge [clk_ref rst_n range cco_clk] [d_clk_ref d_rst_n d_range d_cco_clk] ribit_logic_in
actrl   [d_clk_ref d_rst_n d_range d_cco_clk]
+ [d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7
+  d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] ribit_logic
adac    [d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7
+  d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [code14 code13 code12 code11 code10 code9 code8 code7
+  code6 code5 code4 code3 code2 code1 code0 valid] ribit_logic_out

.model ribit_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ribit_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model ribit_logic     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ribit_ctrl.vvp"] delay=10p

.ends ribit_top
