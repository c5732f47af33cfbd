* ============================================================================
* ribit_cco.sp -- three-stage current-starved ring oscillator
* ============================================================================

.subckt ribit_cco vdd vss vbiasp vbiasn ring

* The three inverters share one current source on a common rail. Its drains
* stay on that rail, which holds its voltage through a period, so they carry
* no charge into the ring's nodes at an edge. The rail settles where the
* inverters draw the source's current, near their threshold, so the nodes
* swing from 0 to about 0.5 V and ribit_buf restores the full swing.
* VBIASN is not used by this ring.

* ----------------------------------------------------------------------------
* Current source, four M1 units
* ----------------------------------------------------------------------------
XPSA  rail vbiasp vdd vdd     sg13_lv_pmos w=5u    l=0.5u  ng=1    ; M1's unit, I_S/2 from four of M1's eight
XPSB  rail vbiasp vdd vdd     sg13_lv_pmos w=5u    l=0.5u  ng=1
XPSC  rail vbiasp vdd vdd     sg13_lv_pmos w=5u    l=0.5u  ng=1
XPSD  rail vbiasp vdd vdd     sg13_lv_pmos w=5u    l=0.5u  ng=1

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------
* Wide switches hold the rail low, in weak inversion, where it falls with
* temperature and adds to the slope of f. Because f goes as 1/V_rail, it is
* convex in temperature, by about 1.3% of f at 50 C against the 0 to 100 C
* chord at tt, which the two-point trim does not remove.
XP1   n1   ring rail vdd      sg13_lv_pmos w=4.8u  l=0.13u ng=1    ; weak inversion at I_S/2, rail near 0.5 V
XN1   n1   ring vss vss       sg13_lv_nmos w=2.4u  l=0.13u ng=1    ; half the PMOS width for about equal edges

XP2   n2   n1   rail vdd      sg13_lv_pmos w=4.8u  l=0.13u ng=1
XN2   n2   n1   vss vss       sg13_lv_nmos w=2.4u  l=0.13u ng=1

XP3   ring n2   rail vdd      sg13_lv_pmos w=4.8u  l=0.13u ng=1
XN3   ring n2   vss vss       sg13_lv_nmos w=2.4u  l=0.13u ng=1

.ends ribit_cco
