* current -- .noise of the ring's mean stage current

* ============================================================================
* current.sp -- sensing branch, bias and six held ring stages
* ============================================================================
* ribit.noise fills in the tokens: the corner's models, the block netlists
* and the supply.

.include @HEADER@
@NETLISTS@

* KLU breaks .noise, so the Sparse solver is named.
.options sparse

* ----------------------------------------------------------------------------
* Supply, nominal trim 3'b100, sensing branch and bias
* ----------------------------------------------------------------------------
vsupply  vdd    0      dc @VDD@ ac 1
rtrim2   vdd    trim2  100
rtrim1   trim1  0      100
rtrim0   trim0  0      100
xisrc    vdd 0 vg1 trim2 trim1 trim0     ribit_isrc
xbias    vdd 0 vg1 vbiasp vbiasn         ribit_bias

* ----------------------------------------------------------------------------
* Stages held mid-ramp
* ----------------------------------------------------------------------------
* Three stages charge their loads and three discharge them, each load held
* at half the supply, where a ramp crosses the restoring inverter. Each
* source reads its stage's current flowing in the direction of the ramp.
vmid     mid    0      dc {@VDD@/2}
rlow     in_low  0     1k
rhigh    in_high vdd   1k

xup1     vdd 0 vbiasp vbiasn in_low  up1   ribit_cco_stage
xup2     vdd 0 vbiasp vbiasn in_low  up2   ribit_cco_stage
xup3     vdd 0 vbiasp vbiasn in_low  up3   ribit_cco_stage
xdn1     vdd 0 vbiasp vbiasn in_high dn1   ribit_cco_stage
xdn2     vdd 0 vbiasp vbiasn in_high dn2   ribit_cco_stage
xdn3     vdd 0 vbiasp vbiasn in_high dn3   ribit_cco_stage

vup1     up1    mid    0
vup2     up2    mid    0
vup3     up3    mid    0
vdn1     mid    dn1    0
vdn2     mid    dn2    0
vdn3     mid    dn3    0

* Mean of the six currents as a voltage, through noiseless transresistances
hsum1    sum1   0      vup1  0.1666666667
hsum2    sum2   sum1   vup2  0.1666666667
hsum3    sum3   sum2   vup3  0.1666666667
hsum4    sum4   sum3   vdn1  0.1666666667
hsum5    sum5   sum4   vdn2  0.1666666667
hsum6    mean   sum5   vdn3  0.1666666667

.control
set num_threads=1
set filetype=binary
op
write current_op.raw i(vup1) i(vup2) i(vup3) i(vdn1) i(vdn2) i(vdn3) v(vbiasp) v(vbiasn)
noise v(mean) vsupply dec 20 1 1e9 1
setplot noise1
write current_noise.raw all
.endc

.end
