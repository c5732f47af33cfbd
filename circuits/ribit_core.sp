* ============================================================================
* ribit_core.sp -- sensing current, bias mirror and ring oscillator
* ============================================================================

* The sensing branch has its own supply pin, vdd_sense, so that its current
* can be measured on the extracted core. The level above joins it to vdd.
.subckt ribit_core vdd vdd_sense vss trim2 trim1 trim0 ring
xisrc  vdd_sense vss vbiasp trim2 trim1 trim0  ribit_isrc
xbias  vdd vss vbiasp vbiasn                   ribit_bias
xcco   vdd vss vbiasp vbiasn ring              ribit_cco
.ends ribit_core
