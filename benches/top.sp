* top -- whole sensor converting a coarse and a fine window

* ============================================================================
* top.sp -- whole-circuit conversion in both ranges
* ============================================================================

.include $ROOT/circuits/ribit_core.sp
.include $ROOT/circuits/ribit_top.sp

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
* The ring starts from the supply ramp. rst_n starts high and falls at
* 0.5 us, because d_cosim gives its inputs an initial 0 with no event, and
* the logic's asynchronous reset needs a falling edge to act.
vsupply  source 0  pwl(0 0 1u {vdd})
rsupply  source vdd 1

vref     ref_src   0  pwl(0u 0 4.2u 0 4.201u {vdd} 4.3u {vdd}
+ 4.301u 0 4.4u 0 4.401u {vdd} 4.5u {vdd}
+ 4.501u 0 4.6u 0 4.601u {vdd} 14.6u {vdd}
+ 14.601u 0 24.6u 0 24.601u {vdd} 34.6u {vdd}
+ 34.601u 0 44.6u 0 44.601u {vdd} 54.6u {vdd}
+ 54.601u 0 64.6u 0 64.601u {vdd} 74.6u {vdd}
+ 74.601u 0 84.6u 0 84.601u {vdd} 94.6u {vdd}
+ 94.601u 0 104.6u 0 104.601u {vdd} 114.6u {vdd}
+ 114.601u 0 124.6u 0 124.601u {vdd} 134.6u {vdd}
+ 134.601u 0 144.6u 0 144.601u {vdd} 154.6u {vdd}
+ 154.601u 0 164.6u 0 164.601u {vdd} 174.6u {vdd}
+ 174.601u 0 184.6u 0 184.601u {vdd} 194.6u {vdd}
+ 194.601u 0)
rref     ref_src   clk_ref  1k
vrst     rst_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0 4u 0 4.001u {vdd})
rrst     rst_src   rst_n    1k
vrange   range_src 0  pwl(0 0 14u 0 14.001u {vdd})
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

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
* rst_n rises at 4 us. Two quick clk_ref pulses at 4.2 and 4.4 us take the
* reference domain through its reset synchroniser, because two edges of the
* 50 kHz clock would cost 40 us of simulated time. From the third edge at
* 4.6 us clk_ref runs at 50 kHz, so every window is exactly one or eight
* reference periods. The coarse window is 4.6 to 24.6 us and its code
* appears at 34.6 us. range is high at the 24.6 us boundary, so the fine
* window is 24.6 to 184.6 us and its code appears at 194.6 us.

.control
set num_threads=1
* Gear integration, because with trapezoidal integration a rejected time
* point after a logic event stopped the Icarus shim with a time reversal
* (slow corner, 100 C), although trapezoidal took 17% less CPU.
* KLU, because the default solver took 1.4 times as long on the extracted
* core (fourteen times while the string was drawn in short segments).
option method=gear klu
* ngspice lowers trtol to 1 for the whole circuit when an XSPICE device is
* present. At 1 the run at tt and 0 C met a time reversal in the Icarus
* shim and the runs took up to 24% more CPU; at 7 the count errors were
* unchanged at every corner.
set xtrtol=7
save v(xtop.cco_clk) v(clk_ref) v(vdd) v(valid)
+ v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.25n 196u

* solver statistics for the CPU table
rusage equations tranpoints accept rejected trantime

* codes read at 39 us and 195.5 us
let half = 0
meas tran half find v(vdd) at=39u
let half = half / 2
let coarse_code = 0
let fine_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let level = -1
  meas tran level find v(code$bit) at=39u
  if level lt 0
    echo "error: code$bit not measured at 39 us"
    quit 1
  end
  let coarse_code = coarse_code + (level gt half) * weight
  let level = -1
  meas tran level find v(code$bit) at=195.5u
  if level lt 0
    echo "error: code$bit not measured at 195.5 us"
    quit 1
  end
  let fine_code = fine_code + (level gt half) * weight
  let weight = weight * 2
end
let coarse_valid = -1
meas tran coarse_valid find v(valid) at=39u
let fine_valid = -1
meas tran fine_valid find v(valid) at=195.5u
let coarse_valid = coarse_valid gt half
let fine_valid = fine_valid gt half

print coarse_code fine_code coarse_valid fine_valid > top_codes.txt
write top.raw v(xtop.cco_clk) v(clk_ref)
.endc

.end
