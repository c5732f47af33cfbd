* points -- oscillator frequency at three temperatures for the behavioural model

* ============================================================================
* points.sp -- f and I_S of the core and buffer at 0, 50 and 100 C
* ============================================================================
* ribit.model_bench fills in the tokens: the corner's models (header) and
* the netlists of the listed blocks.

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and static trim
* ----------------------------------------------------------------------------
* The supply ramps in 0.2 us through 1 ohm, as in the whole circuit but
* faster. The ring is never started from an operating point, because its
* DC point is metastable.
vsupply  source    0      pwl(0 0 0.2u {vdd})
rsupply  source    vdd    1
vsense   sense_src 0      pwl(0 0 0.2u {vdd})
rsense   sense_src sense  1
rtrim2   vdd   trim2 1k
rtrim1   trim1 0     1k
rtrim0   trim0 0     1k

* ----------------------------------------------------------------------------
* Core, buffer and the logic's clock pins
* ----------------------------------------------------------------------------
* The same 21 fF of clock pins as in ribit_top.
xcore    vdd sense 0 trim2 trim1 trim0 ring  ribit_core
xbuf     vdd 0 ring cco_clk                  ribit_buf
xpins    cco_clk 0 cap_cmim w=3.7u l=3.7u

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* Each point is its own transient. reset restores the deck's temperature,
* so the point's own follows it. ribit.model_bench measures f and I_S over
* 1 us from 0.5 us, so each point runs to 1.5 us (@STOP@); where a ring
* settles later, it runs the deck once more with 2 us points and measures
* from the next 0.1 us step after the settling. ribit.model_bench sets the step
* for the corner, about 60 to 70 steps a period at 100 C: 0.2 ns at tt,
* which read f within 0.025% of a 0.1 ns step in half the CPU time, 0.25 ns
* at slow and 0.15 ns at fast, where a 0.2 ns step left about 50 steps a
* period and its numerical jitter failed the settling check. At fast,
* 0.15 ns read f within 0.03% of 0.1 ns.
* KLU, because the default solver took fourteen times longer on the
* extracted core while its string was drawn in short segments.
.options klu

.control
set num_threads=1
save v(cco_clk) vsense#branch

reset
option temp=0
tran @STEP@ @STOP@ 0 @STEP@
write points_t0.raw v(cco_clk) vsense#branch
destroy all

reset
option temp=50
tran @STEP@ @STOP@ 0 @STEP@
write points_t50.raw v(cco_clk) vsense#branch
destroy all

reset
option temp=100
tran @STEP@ @STOP@ 0 @STEP@
write points_t100.raw v(cco_clk) vsense#branch
rusage totcputime
.endc

.end
