* ============================================================================
* ribit_buf.sp -- full-swing clock buffer for one ring node
* ============================================================================

.subckt ribit_buf vdd vss in out

* The ring swings from 0 to about 0.5 V, so the first stage is ratioed: a
* strong NMOS pulls down against a long PMOS that stays partly on.
XP1  a   in  vdd vdd sg13_lv_pmos w=0.3u  l=1u    ng=1  ; weak pull-up, limits current while the input is high
XN1  a   in  vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  ; trips well inside the ring's swing at every corner
XP2  b   a   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; squares the slow first edge
XN2  b   a   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XP3  out b   vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  ; 60 ps into five clock pins and their route
XN3  out b   vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
XW1  out vss cparasitic c=10f                           ; route to the logic, estimated until placed

.ends ribit_buf
