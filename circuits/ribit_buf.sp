* ============================================================================
* ribit_buf.sp -- full-swing clock buffer for one ring node
* ============================================================================

.subckt ribit_buf vdd vss in out

* The ring swings from 0 to its rail, which falls to 0.38 V with fast MOS at
* 100 C, so the first stage is ratioed: a strong NMOS pulls down against a
* narrow, long PMOS that stays partly on. Both gates load a ring node, so the
* ratio is set by a weaker PMOS rather than by a larger NMOS alone.
XP1  a   in  vdd vdd sg13_lv_pmos w=0.15u l=1.3u  ng=1  ; weak pull-up, trip 0.29 V with fast MOS at 100 C
XN1  a   in  vss vss sg13_lv_nmos w=2u    l=0.13u ng=1  ; trip spread 6.6 mV under mismatch, 8.5 mV at 1u
XP2  b   a   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; squares the slow first edge
XN2  b   a   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XP3  out b   vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  ; 60 ps into five clock pins and their route
XN3  out b   vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
XW1  out vss cparasitic c=10f                           ; route to the logic, estimated until placed

.ends ribit_buf
