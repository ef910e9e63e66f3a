* ==============================================================================
* cells.spice  one-unit core, one trim unit and a buffer gate on vcore
* ==============================================================================
.subckt vref_top vdd vss vout tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
xcore  vdd  vcore  vss  vref_core
xtrim  vdd  vcore  vss  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim
xbuf   vdd  vss  vcore  vout  vout  vref_buf
xwire  vcore  vss  cparasitic  c=10f
.ends vref_top

.subckt vref_core vdd vcore vss
xt01  vdd  vss  vcore  vss    sg13_lv_nmos  w=1u  l=1u
xb01  vss  vss  vcore  vcore  sg13_hv_pmos  w=1u  l=1u
xw1   vcore  vss  cparasitic  c=5f
.ends vref_core

.subckt vref_trim vdd vcore vss tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
xt301  tdrn3  vss  vcore  vss    sg13_lv_nmos  w=1u  l=1u
xs3    tdrn3  tmod3  vdd  vdd    sg13_lv_pmos  w=1u  l=1u
.ends vref_trim

.subckt vref_buf vdd vss inp inn out
xm1  mir  inp  tail  tail  sg13_hv_pmos  w=1u  l=1u
.ends vref_buf
