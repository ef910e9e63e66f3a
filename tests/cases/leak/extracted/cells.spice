* ==============================================================================
* cells.spice  drawn-style core and trim bit, devices renumbered
* ==============================================================================
.subckt vref_top vdd vss vout tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
xcore  vdd  vcore  vss  vref_core
xtrim  vdd  vcore  vss  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim
.ends vref_top

.subckt vref_core vdd vcore vss
X0 vcore vss cas vss sg13_lv_nmos ad=7.48p pd=44.68u as=7.48p ps=44.68u w=22u l=0.5u
X1 vss vss vcore vcore sg13_hv_pmos w=5u l=0.4u
C0 vcore vss 34.3f
C1 cas vss 177f
.ends vref_core

.subckt vref_trim vdd vcore vss tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0
X0 tsrc3 ton3 vcore vss sg13_hv_nmos w=0.15u l=0.45u
X1 ton3 toff3 vdd vdd sg13_hv_pmos w=0.3u l=1u
X2 tsrc3 vss tcas3 vss sg13_lv_nmos w=22u l=0.5u
C0 tsrc3 vss 32f
.ends vref_trim
