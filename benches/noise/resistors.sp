* resistors -- thermal noise of one unit of each poly resistor

* ============================================================================
* resistors.sp -- .noise of rhigh, rsil and rppd units at a small current
* ============================================================================
* ribit.noise fills in the tokens. The current keeps each unit's flicker
* noise far below its thermal noise at the probe frequency.

.include @HEADER@

* KLU breaks .noise, so the Sparse solver is named.
.options sparse

irhigh   0 top_rhigh  dc @CURRENT@ ac 1
irsil    0 top_rsil   dc @CURRENT@ ac 1
irppd    0 top_rppd   dc @CURRENT@ ac 1
xrhigh   top_rhigh 0 0 rhigh @RHIGH_SIZES@
xrsil    top_rsil  0 0 rsil  @RSIL_SIZES@
xrppd    top_rppd  0 0 rppd  @RPPD_SIZES@

.control
set num_threads=1
set filetype=binary
op
write resistor_op.raw v(top_rhigh) v(top_rsil) v(top_rppd)
noise v(top_rhigh) irhigh dec 20 1 1e8 1
setplot noise1
write resistor_rhigh.raw all
setplot const
noise v(top_rsil) irsil dec 20 1 1e8 1
setplot noise3
write resistor_rsil.raw all
setplot const
noise v(top_rppd) irppd dec 20 1 1e8 1
setplot noise5
write resistor_rppd.raw all
.endc

.end
