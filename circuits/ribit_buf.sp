* ============================================================================
* ribit_buf.sp -- full-swing clock buffer for one ring node
* ============================================================================

.subckt ribit_buf vdd vss in out

* The ring swings from 0 to its rail, which falls to 0.36 V with fast MOS at
* 100 C, so the first stage is ratioed: a strong NMOS pulls down against a
* narrow PMOS that stays partly on. Both gates load a ring node, so the ratio
* comes mostly from a weaker PMOS. A longer PMOS (1.3u or 2u) or a cascoded
* NMOS raised the trim error at the fast corner by 0.3 to 0.6 C.
XP1  a   in  vdd vdd sg13_lv_pmos w=0.15u l=1u    ng=1  ; weak pull-up, trip 0.31 V with fast MOS at 100 C
XN1  a   in  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  ; trip spread 7.4 mV under mismatch, 8.5 mV before
XP2  b   a   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; squares the slow first edge
XN2  b   a   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XP3  out b   vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  ; 60 ps into five clock pins and their route
XN3  out b   vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
XW1  out vss cparasitic c=10f                           ; route to the logic, estimated until placed

.ends ribit_buf
