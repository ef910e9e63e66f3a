* ==============================================================================
* cells.spice  one-unit core and trim bits behind core-node switches
* ==============================================================================
.subckt vref_top vdd vss vout tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
xcore  vdd  vcore  vss  vref_core
xtrim  vdd  vcore  vss  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim
xwire  vcore  vss  cparasitic  c=10f
.ends vref_top

.subckt vref_core vdd vcore vss
xt01  vdd  vss  vcore  vss    sg13_lv_nmos  w=1u  l=1u
xb01  vss  vss  vcore  vcore  sg13_hv_pmos  w=1u  l=1u
.ends vref_core

.subckt vref_trim vdd vcore vss tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
xst3   vcore  tmod3  tsrc3  vss    sg13_hv_nmos  w=1u  l=1u
xt301  tcas3  vss    tsrc3  vss    sg13_lv_nmos  w=1u  l=1u
xc301  vdd    vss    tcas3  vss    sg13_lv_nmos  w=1u  l=1u
xsb2   bsrc2  bmod2  vcore  vss    sg13_hv_nmos  w=1u  l=1u
xb201  vss    vss    bsrc2  bsrc2  sg13_hv_pmos  w=1u  l=1u
xwell  bsrc2  vss    cparasitic  c=5f
.ends vref_trim
