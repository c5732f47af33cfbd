* isrc -- sensing current against temperature at every trim code

* ============================================================================
* isrc.sp -- sensing current linearity and trim steps
* ============================================================================

.include $ROOT/circuits/ribit_core.sp

* Each trim code has its own core, and only the sensing branch hangs on its
* vdd_sense source, so that source's current is the branch current. The
* same deck runs on the extracted core. A MIM of the buffer's input
* capacitance (about 4 fF) loads each ring node, because the buffer has no
* layout and the sweep is DC.

* The fit's residue is about 1e-4 of the current, so the solver is held
* well below the default tolerance.
.options reltol=1e-6 abstol=1e-15

vdd  vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Trim code 000
* ----------------------------------------------------------------------------
vdd_sense0  vs0 0 {vdd}
xcore0  vdd vs0 0 trim2_0 trim1_0 trim0_0 ring0 ribit_core
xload0  ring0 0 cap_cmim w=1.6u l=1.6u
vtrim2_0  drive2_0 0 0
rtrim2_0  drive2_0 trim2_0 1k
vtrim1_0  drive1_0 0 0
rtrim1_0  drive1_0 trim1_0 1k
vtrim0_0  drive0_0 0 0
rtrim0_0  drive0_0 trim0_0 1k

* ----------------------------------------------------------------------------
* Trim code 001
* ----------------------------------------------------------------------------
vdd_sense1  vs1 0 {vdd}
xcore1  vdd vs1 0 trim2_1 trim1_1 trim0_1 ring1 ribit_core
xload1  ring1 0 cap_cmim w=1.6u l=1.6u
vtrim2_1  drive2_1 0 0
rtrim2_1  drive2_1 trim2_1 1k
vtrim1_1  drive1_1 0 0
rtrim1_1  drive1_1 trim1_1 1k
vtrim0_1  drive0_1 0 {vdd}
rtrim0_1  drive0_1 trim0_1 1k

* ----------------------------------------------------------------------------
* Trim code 010
* ----------------------------------------------------------------------------
vdd_sense2  vs2 0 {vdd}
xcore2  vdd vs2 0 trim2_2 trim1_2 trim0_2 ring2 ribit_core
xload2  ring2 0 cap_cmim w=1.6u l=1.6u
vtrim2_2  drive2_2 0 0
rtrim2_2  drive2_2 trim2_2 1k
vtrim1_2  drive1_2 0 {vdd}
rtrim1_2  drive1_2 trim1_2 1k
vtrim0_2  drive0_2 0 0
rtrim0_2  drive0_2 trim0_2 1k

* ----------------------------------------------------------------------------
* Trim code 011
* ----------------------------------------------------------------------------
vdd_sense3  vs3 0 {vdd}
xcore3  vdd vs3 0 trim2_3 trim1_3 trim0_3 ring3 ribit_core
xload3  ring3 0 cap_cmim w=1.6u l=1.6u
vtrim2_3  drive2_3 0 0
rtrim2_3  drive2_3 trim2_3 1k
vtrim1_3  drive1_3 0 {vdd}
rtrim1_3  drive1_3 trim1_3 1k
vtrim0_3  drive0_3 0 {vdd}
rtrim0_3  drive0_3 trim0_3 1k

* ----------------------------------------------------------------------------
* Trim code 100
* ----------------------------------------------------------------------------
vdd_sense4  vs4 0 {vdd}
xcore4  vdd vs4 0 trim2_4 trim1_4 trim0_4 ring4 ribit_core
xload4  ring4 0 cap_cmim w=1.6u l=1.6u
vtrim2_4  drive2_4 0 {vdd}
rtrim2_4  drive2_4 trim2_4 1k
vtrim1_4  drive1_4 0 0
rtrim1_4  drive1_4 trim1_4 1k
vtrim0_4  drive0_4 0 0
rtrim0_4  drive0_4 trim0_4 1k

* ----------------------------------------------------------------------------
* Trim code 101
* ----------------------------------------------------------------------------
vdd_sense5  vs5 0 {vdd}
xcore5  vdd vs5 0 trim2_5 trim1_5 trim0_5 ring5 ribit_core
xload5  ring5 0 cap_cmim w=1.6u l=1.6u
vtrim2_5  drive2_5 0 {vdd}
rtrim2_5  drive2_5 trim2_5 1k
vtrim1_5  drive1_5 0 0
rtrim1_5  drive1_5 trim1_5 1k
vtrim0_5  drive0_5 0 {vdd}
rtrim0_5  drive0_5 trim0_5 1k

* ----------------------------------------------------------------------------
* Trim code 110
* ----------------------------------------------------------------------------
vdd_sense6  vs6 0 {vdd}
xcore6  vdd vs6 0 trim2_6 trim1_6 trim0_6 ring6 ribit_core
xload6  ring6 0 cap_cmim w=1.6u l=1.6u
vtrim2_6  drive2_6 0 {vdd}
rtrim2_6  drive2_6 trim2_6 1k
vtrim1_6  drive1_6 0 {vdd}
rtrim1_6  drive1_6 trim1_6 1k
vtrim0_6  drive0_6 0 0
rtrim0_6  drive0_6 trim0_6 1k

* ----------------------------------------------------------------------------
* Trim code 111
* ----------------------------------------------------------------------------
vdd_sense7  vs7 0 {vdd}
xcore7  vdd vs7 0 trim2_7 trim1_7 trim0_7 ring7 ribit_core
xload7  ring7 0 cap_cmim w=1.6u l=1.6u
vtrim2_7  drive2_7 0 {vdd}
rtrim2_7  drive2_7 trim2_7 1k
vtrim1_7  drive1_7 0 {vdd}
rtrim1_7  drive1_7 trim1_7 1k
vtrim0_7  drive0_7 0 {vdd}
rtrim0_7  drive0_7 trim0_7 1k

.control
set wr_singlescale
set wr_vecnames

* corner temperature
op
let is0 = -i(vdd_sense0)
let is1 = -i(vdd_sense1)
let is2 = -i(vdd_sense2)
let is3 = -i(vdd_sense3)
let is4 = -i(vdd_sense4)
let is5 = -i(vdd_sense5)
let is6 = -i(vdd_sense6)
let is7 = -i(vdd_sense7)
wrdata isrc_op.txt is0 is1 is2 is3 is4 is5 is6 is7

* temperature sweep
dc temp 0 100 5
let is0 = -i(vdd_sense0)
let is1 = -i(vdd_sense1)
let is2 = -i(vdd_sense2)
let is3 = -i(vdd_sense3)
let is4 = -i(vdd_sense4)
let is5 = -i(vdd_sense5)
let is6 = -i(vdd_sense6)
let is7 = -i(vdd_sense7)
wrdata isrc_sweep.txt is0 is1 is2 is3 is4 is5 is6 is7
.endc

.end
