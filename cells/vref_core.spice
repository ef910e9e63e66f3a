* ==============================================================================
* vref_core.spice  fixed 2T core, cascoded lv NMOS over hv PMOS diodes
* ==============================================================================
.subckt vref_core vdd vcore vss

* ------------------------------------------------------------------------------
* Cascode
* ------------------------------------------------------------------------------
* The top sees about 0.1 V on its drain instead of vdd - vcore. Without the
* cascode its DIBL moves vcore by 1.5 to 5 %/V over the supply range.
xc01  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u    $ long L sits below the top V_T
xc02  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u    $ one square per top square
xc03  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc04  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc05  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc06  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc07  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc08  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc09  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc10  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc11  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u
xc12  cas  vss  vdd  vss  sg13_lv_nmos  w=132u  l=3u

* ------------------------------------------------------------------------------
* Top, gate at vss
* ------------------------------------------------------------------------------
xt01  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  $ twelve units, zero TC with xb
xt02  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  $ short L for current per um
xt03  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt04  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt05  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt06  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt07  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt08  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt09  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt10  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt11  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt12  cas  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u

* ------------------------------------------------------------------------------
* Bottom diodes, n-well at vcore
* ------------------------------------------------------------------------------
xb01  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  $ thick oxide, no gate current
xb02  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  $ 5u keeps off narrow-width shift
xb03  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb04  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb05  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb06  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb07  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb08  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb09  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb10  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb11  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb12  vss  vss  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u

* ------------------------------------------------------------------------------
* Wire and well loads
* ------------------------------------------------------------------------------
* The MOS model has no n-well to substrate junction, so the shared well of
* the bottom diodes (about 180 um2, 65 um edge) is added here as a load.
xw1   vcore  vss  cparasitic  c=5f
xw2   vcore  vss  cparasitic  c=43f
xw3   cas    vss  cparasitic  c=5f

.ends vref_core
