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
* A step is 5.02 kohm of rhigh and 3.08 kohm of rsil at tt and 27 C. The
* falling rhigh and rising rsil leave a concave 1/R that cancels the convex
* VDD - VSG(T) of M1. The trim segments hold the same mix, so the code
* scales R without moving its temperature coefficient.
*
* Each segment is one bent rhigh and one bent rsil. Their lengths give the
* resistance of the segment's steps as separate 4u x 14.36u rhigh and
* 0.5u x 227.3u rsil units in series, so the end resistance of the units
* that are gone is made up in the body. The layout draws l, b and ps as
* written here: l is one stripe and the model adds each bend.
*
* A bent rhigh takes an odd b, with its stripes 0.7 um apart. Closer
* than 0.4 um it pushes the contacts out of the stripes, and at 0.4 um its
* contact implants leave pSD and EXTBlock notches under 0.31 um.

* main string, 18 steps
XRH1  vbiasp m1  vss rhigh w=4u   l=39.255u b=5  ps=0.7u   ; 90.40 kohm
XRS1  m1     t2  vss rsil  w=0.5u l=44.485u b=90 ps=0.18u  ; 55.40 kohm

* ----------------------------------------------------------------------------
* Trim segments at the ground end, 4, 2 and 1 steps
* ----------------------------------------------------------------------------
* 16% of R at 3'b000, shorted at the nominal code
XRH2  t2     t2_1  vss rhigh w=4u   l=26.4u   b=1  ps=0.7u   ; 20.09 kohm
XRS2  t2_1   t1    vss rsil  w=0.5u l=44.965u b=19 ps=0.18u  ; 12.31 kohm

* 8% of R
XRH3  t1     t1_1  vss rhigh w=4u   l=28.835u b=0  ps=0.7u   ; 10.04 kohm
XRS3  t1_1   t0    vss rsil  w=0.5u l=44.935u b=9  ps=0.18u  ; 6.156 kohm

* 4% of R
XRH4  t0     t0_1  vss rhigh w=4u   l=14.36u  b=0  ps=0.7u   ; 5.022 kohm
XRS4  t0_1   vss   vss rsil  w=0.5u l=44.875u b=4  ps=0.18u  ; 3.078 kohm

* ----------------------------------------------------------------------------
* Trim switches
* ----------------------------------------------------------------------------
XS2  t2 trim2 t1  vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; on-resistance under 0.5% of R at the worst corner
XS1  t1 trim1 t0  vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XS0  t0 trim0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

.ends ribit_isrc
