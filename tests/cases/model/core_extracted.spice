* core_extracted.spice  renumbered core of three units a kind, test input
.subckt vref_core vdd vcore vss
X0 vcore vss cas vss sg13_lv_nmos ad=7.48p pd=44.68u as=7.48p ps=44.68u w=22u l=0.5u pre_layout=0
X1 vss vss vcore vcore sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
X2 cas vss vdd vss sg13_lv_nmos ad=44.88p pd=0.26468m as=44.88p ps=0.26468m w=0.132m l=3u pre_layout=0
X3 vcore vss cas vss sg13_lv_nmos ad=7.48p pd=44.68u as=7.48p ps=44.68u w=22u l=0.5u pre_layout=0
X4 vss vss vcore vcore sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
X5 cas vss vdd vss sg13_lv_nmos ad=44.88p pd=0.26468m as=44.88p ps=0.26468m w=0.132m l=3u pre_layout=0
X6 vcore vss cas vss sg13_lv_nmos ad=7.48p pd=44.68u as=7.48p ps=44.68u w=22u l=0.5u pre_layout=0
X7 vss vss vcore vcore sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
X8 cas vss vdd vss sg13_lv_nmos ad=44.88p pd=0.26468m as=44.88p ps=0.26468m w=0.132m l=3u pre_layout=0
C0 vcore vss 1.5f
.ends
