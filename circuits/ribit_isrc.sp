* ============================================================================
* ribit_isrc.sp -- sensing current source with resistor trim
* ============================================================================

.subckt ribit_isrc vdd vss vbiasp trim2 trim1 trim0

* ----------------------------------------------------------------------------
* Diode PMOS M1, eight units
* ----------------------------------------------------------------------------
* The short, wide diode sits in weak inversion, where VSG falls fastest
* with temperature, so the branch keeps its slope at the fast corner.
XM1A  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM1B  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM1C  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM1D  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM1E  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM1F  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM1G  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM1H  vbiasp vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Resistor string, 62% rhigh and 38% rsil in every 4% step
* ----------------------------------------------------------------------------
* Each step is one rhigh unit (5.02 kohm) and one rsil unit (3.08 kohm). The
* falling rhigh and rising rsil leave a concave 1/R that cancels the convex
* VDD - VSG(T) of M1. The trim segments hold the same pairs, so the code
* scales R without moving its temperature coefficient.

* main string, 18 steps
XRH01  vbiasp m1     vss rhigh w=4u   l=14.36u
XRS01  m1     m2     vss rsil  w=0.5u l=227.3u
XRH02  m2     m3     vss rhigh w=4u   l=14.36u
XRS02  m3     m4     vss rsil  w=0.5u l=227.3u
XRH03  m4     m5     vss rhigh w=4u   l=14.36u
XRS03  m5     m6     vss rsil  w=0.5u l=227.3u
XRH04  m6     m7     vss rhigh w=4u   l=14.36u
XRS04  m7     m8     vss rsil  w=0.5u l=227.3u
XRH05  m8     m9     vss rhigh w=4u   l=14.36u
XRS05  m9     m10    vss rsil  w=0.5u l=227.3u
XRH06  m10    m11    vss rhigh w=4u   l=14.36u
XRS06  m11    m12    vss rsil  w=0.5u l=227.3u
XRH07  m12    m13    vss rhigh w=4u   l=14.36u
XRS07  m13    m14    vss rsil  w=0.5u l=227.3u
XRH08  m14    m15    vss rhigh w=4u   l=14.36u
XRS08  m15    m16    vss rsil  w=0.5u l=227.3u
XRH09  m16    m17    vss rhigh w=4u   l=14.36u
XRS09  m17    m18    vss rsil  w=0.5u l=227.3u
XRH10  m18    m19    vss rhigh w=4u   l=14.36u
XRS10  m19    m20    vss rsil  w=0.5u l=227.3u
XRH11  m20    m21    vss rhigh w=4u   l=14.36u
XRS11  m21    m22    vss rsil  w=0.5u l=227.3u
XRH12  m22    m23    vss rhigh w=4u   l=14.36u
XRS12  m23    m24    vss rsil  w=0.5u l=227.3u
XRH13  m24    m25    vss rhigh w=4u   l=14.36u
XRS13  m25    m26    vss rsil  w=0.5u l=227.3u
XRH14  m26    m27    vss rhigh w=4u   l=14.36u
XRS14  m27    m28    vss rsil  w=0.5u l=227.3u
XRH15  m28    m29    vss rhigh w=4u   l=14.36u
XRS15  m29    m30    vss rsil  w=0.5u l=227.3u
XRH16  m30    m31    vss rhigh w=4u   l=14.36u
XRS16  m31    m32    vss rsil  w=0.5u l=227.3u
XRH17  m32    m33    vss rhigh w=4u   l=14.36u
XRS17  m33    m34    vss rsil  w=0.5u l=227.3u
XRH18  m34    m35    vss rhigh w=4u   l=14.36u
XRS18  m35    t2     vss rsil  w=0.5u l=227.3u

* ----------------------------------------------------------------------------
* Trim segments at the ground end, 4, 2 and 1 steps
* ----------------------------------------------------------------------------
* 16% of R at 3'b000, shorted at the nominal code
XRH19  t2     t2_1   vss rhigh w=4u   l=14.36u
XRS19  t2_1   t2_2   vss rsil  w=0.5u l=227.3u
XRH20  t2_2   t2_3   vss rhigh w=4u   l=14.36u
XRS20  t2_3   t2_4   vss rsil  w=0.5u l=227.3u
XRH21  t2_4   t2_5   vss rhigh w=4u   l=14.36u
XRS21  t2_5   t2_6   vss rsil  w=0.5u l=227.3u
XRH22  t2_6   t2_7   vss rhigh w=4u   l=14.36u
XRS22  t2_7   t1     vss rsil  w=0.5u l=227.3u

* 8% of R
XRH23  t1     t1_1   vss rhigh w=4u   l=14.36u
XRS23  t1_1   t1_2   vss rsil  w=0.5u l=227.3u
XRH24  t1_2   t1_3   vss rhigh w=4u   l=14.36u
XRS24  t1_3   t0     vss rsil  w=0.5u l=227.3u

* 4% of R
XRH25  t0     t0_1   vss rhigh w=4u   l=14.36u
XRS25  t0_1   vss    vss rsil  w=0.5u l=227.3u

* ----------------------------------------------------------------------------
* Trim switches
* ----------------------------------------------------------------------------
XS2  t2 trim2 t1  vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; on-resistance under 0.5% of R at the worst corner
XS1  t1 trim1 t0  vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XS0  t0 trim0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

.ends ribit_isrc
