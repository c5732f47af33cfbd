* convert -- one coarse conversion of the whole sensor against the model

* ============================================================================
* convert.sp -- whole circuit, reset and one coarse window
* ============================================================================
* ribit.agreement_bench fills in the tokens: the corner's models (header),
* the netlists of the listed blocks and the level above them.

.include @HEADER@
.include @NETLIST@
.include @TOP@

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
* The timeline is the top bench's up to its coarse code: rst_n rises at
* 4 us, two quick clk_ref pulses take the reset synchroniser through, and
* the coarse window runs from 4.6 to 24.6 us at 50 kHz. The code appears
* at 34.6 us and is read at 35.4 us.
vsupply  source 0  pwl(0 0 1u {vdd})
rsupply  source vdd 1

vref     ref_src   0  pwl(0u 0 4.2u 0 4.201u {vdd} 4.3u {vdd}
+ 4.301u 0 4.4u 0 4.401u {vdd} 4.5u {vdd}
+ 4.501u 0 4.6u 0 4.601u {vdd} 14.6u {vdd}
+ 14.601u 0 24.6u 0 24.601u {vdd} 34.6u {vdd}
+ 34.601u 0)
rref     ref_src   clk_ref  1k
vrst     rst_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0 4u 0 4.001u {vdd})
rrst     rst_src   rst_n    1k
vrange   range_src 0  0
rrange   range_src range    1k

* Nominal trim 3'b100
rtrim2   vdd   trim2 1k
rtrim1   trim1 0     1k
rtrim0   trim0 0     1k

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
xtop vdd 0 clk_ref rst_n range trim2 trim1 trim0
+ code14 code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0 valid ribit_top

.control
set num_threads=1
* Gear and KLU, as in the top bench: trapezoidal integration stopped the
* Icarus shim with a time reversal, and the extracted core's many small
* capacitors slow the default solver.
option method=gear klu
* trtol 7 for the XSPICE devices, as in the top bench: at the default of 1
* the run at the fast corner stopped the Icarus shim with a time reversal at
* the clk_ref edge of 34.6 us.
set xtrtol=7
save v(xtop.cco_clk) v(clk_ref) v(vdd) v(valid)
+ v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.25n 35.5u

let half = 0
meas tran half find v(vdd) at=35.4u
let half = half / 2
let coarse_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let level = -1
  meas tran level find v(code$bit) at=35.4u
  if level lt 0
    echo "error: code$bit not measured at 35.4 us"
    quit 1
  end
  let coarse_code = coarse_code + (level gt half) * weight
  let weight = weight * 2
end
let coarse_valid = -1
meas tran coarse_valid find v(valid) at=35.4u
let coarse_valid = coarse_valid gt half

print coarse_code coarse_valid > convert_code.txt
write convert.raw v(xtop.cco_clk) v(clk_ref)
rusage totcputime
.endc

.end
