* ============================================================================
* ribit_bias.sp -- decoupling of the ring's PMOS bias
* ============================================================================

.subckt ribit_bias vdd vss vbiasp vbiasn

* The ring takes its current from VBIASP alone, so no NMOS bias is made and
* VBIASN is left open.
XC1  vbiasp vdd cap_cmim w=12u l=12u                      ; 0.22 pF keeps VBIASP on the supply through ring kicks

.ends ribit_bias
