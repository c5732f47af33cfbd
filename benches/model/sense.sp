* sense -- sensing current against temperature for the behavioural model

* ============================================================================
* sense.sp -- I_S of the core at nominal trim, 0 to 100 C
* ============================================================================
* ribit.model_bench fills in the tokens: the corner's models (header) and
* the netlists of the listed blocks.

.include @HEADER@
.include @NETLIST@

.options reltol=1e-6 abstol=1e-15

* ----------------------------------------------------------------------------
* Core at nominal trim 3'b100
* ----------------------------------------------------------------------------
vdd      vdd   0  {vdd}
vsense   sense 0  {vdd}
xcore    vdd sense 0 trim2 trim1 trim0 ring  ribit_core
xload    ring  0  cap_cmim w=1.6u l=1.6u
rtrim2   vdd   trim2 1k
rtrim1   trim1 0     1k
rtrim0   trim0 0     1k

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* I_S flows out of vsense. The ring sits at its DC point, which does not
* reach the sensing branch.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp 0 100 1
let is = -i(vsense)
wrdata sense.txt is
.endc

.end
