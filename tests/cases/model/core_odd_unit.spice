* core_odd_unit.spice  core with one odd top unit, test input
.subckt vref_core vdd vcore vss
xc00  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc01  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc02  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc03  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc04  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc05  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc06  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc07  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc08  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc09  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc10  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc11  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xt00  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt01  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt02  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt03  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt04  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt05  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt06  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt07  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt08  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt09  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt10  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt11  cas  vss  vcore  vss  sg13_lv_nmos  w=11u  l=0.5u  ng=1  $ the odd unit
xb00  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb01  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb02  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb03  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb04  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb05  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb06  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb07  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb08  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb09  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb10  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xb11  vss  vss  vcore  vcore  sg13_hv_pmos  ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
xd00  vss  vss  vss  vss  sg13_hv_pmos  w=5u  l=0.4u  ng=1  $ dummy
.ends vref_core
