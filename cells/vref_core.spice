* ==============================================================================
* vref_core.spice  fixed 2T core, cascoded lv NMOS over hv PMOS diodes
* ==============================================================================
.subckt vref_core vdd vcore vss

* ------------------------------------------------------------------------------
* Cascode
* ------------------------------------------------------------------------------
* The top sees about 0.1 V on its drain instead of vdd - vcore. Without the
* cascode its DIBL moves vcore by 1.5 to 5 %/V over the supply range.
xc01  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1  $ long L sits below the top V_T
xc02  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1  $ one square per top square
xc03  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc04  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc05  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc06  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc07  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc08  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc09  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc10  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc11  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc12  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u  ng=1

* ------------------------------------------------------------------------------
* Top, gate at vss
* ------------------------------------------------------------------------------
xt01  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1  $ twelve units, zero TC with xb
xt02  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1  $ short L for current per um
xt03  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt04  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt05  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt06  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt07  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt08  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt09  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt10  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt11  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt12  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Bottom diodes, n-well at vcore
* ------------------------------------------------------------------------------
xb01  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1  $ thick oxide, no gate current
xb02  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1  $ 5u keeps off narrow-width shift
xb03  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb04  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb05  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb06  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb07  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb08  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb09  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb10  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb11  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb12  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  ng=1

.ends vref_core
