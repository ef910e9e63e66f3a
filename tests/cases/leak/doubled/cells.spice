* ==============================================================================
* cells.spice  a trim switch with both channel terminals on vcore
* ==============================================================================
.subckt vref_top vdd vss vout tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
xcore  vdd  vcore  vss  vref_core
xtrim  vdd  vcore  vss  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim
.ends vref_top

.subckt vref_core vdd vcore vss
xt01  vdd  vss  vcore  vss    sg13_lv_nmos  w=1u  l=1u
xb01  vss  vss  vcore  vcore  sg13_hv_pmos  w=1u  l=1u
.ends vref_core

.subckt vref_trim vdd vcore vss tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
xst3   vcore  tmod3  vcore  vss    sg13_hv_nmos  w=1u  l=1u
.ends vref_trim
