* ==============================================================================
* vref_trim.spice  switched top and bottom 2T units, weights 8 4 2 1
* ==============================================================================
.subckt vref_trim vdd vcore vss tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0

* ------------------------------------------------------------------------------
* Top bit drivers
* ------------------------------------------------------------------------------
* Thick-oxide inverters: an lv NMOS at V_GS = 0 leaks 80 pA at typ and 3 nA
* at fast_hot even when long, and an lv gate at vdd tunnels about 0.5 nA/um2.
* Two per bit, so ton follows tmod.
xit3n  toff3  tmod3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u    $ static pin, leakage only
xit3p  toff3  tmod3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u    $ second stage drives ton
xjt3n  ton3  toff3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xjt3p  ton3  toff3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xit2n  toff2  tmod2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xit2p  toff2  tmod2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xjt2n  ton2  toff2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xjt2p  ton2  toff2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xit1n  toff1  tmod1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xit1p  toff1  tmod1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xjt1n  ton1  toff1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xjt1p  ton1  toff1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xit0n  toff0  tmod0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xit0p  toff0  tmod0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xjt0n  ton0  toff0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xjt0p  ton0  toff0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u

* ------------------------------------------------------------------------------
* Top cascodes, one unit per top unit
* ------------------------------------------------------------------------------
* Drains stay at vdd in both states, so an off bit's cascode holds its own
* source up and its gate current is fed from vdd, not from vcore.
xc301  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  $ same unit as vref_core
xc302  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u
xc303  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u
xc304  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u
xc305  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u
xc306  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u
xc307  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u
xc308  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u
xc201  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u
xc202  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u
xc203  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u
xc204  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u
xc101  vdd  vss  tcas1  vss  sg13_lv_nmos  w=132u  l=3u
xc102  vdd  vss  tcas1  vss  sg13_lv_nmos  w=132u  l=3u
xc001  vdd  vss  tcas0  vss  sg13_lv_nmos  w=132u  l=3u

* ------------------------------------------------------------------------------
* Top switches
* ------------------------------------------------------------------------------
* One lv NMOS per bit between cascode and top units. Off, its gate is at vss
* and its source near vcore, so V_GS is about -V_R and it leaks femtoamperes.
* On, its gate current enters the top units' drains and only lowers what the
* cascode supplies, because the top units set their own current.
xst3  tcas3  ton3  tdrn3  vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ short L: higher V_T, less leakage
xst2  tcas2  ton2  tdrn2  vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum gate area
xst1  tcas1  ton1  tdrn1  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xst0  tcas0  ton0  tdrn0  vss  sg13_lv_nmos  w=0.15u  l=0.13u

* ------------------------------------------------------------------------------
* Top units, gate at vss
* ------------------------------------------------------------------------------
xt301  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u  $ same unit as vref_core
xt302  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt303  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt304  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt305  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt306  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt307  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt308  tdrn3  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt201  tdrn2  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt202  tdrn2  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt203  tdrn2  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt204  tdrn2  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt101  tdrn1  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt102  tdrn1  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u
xt001  tdrn0  vss  vcore  vss  sg13_lv_nmos  w=22u  l=0.5u

* ------------------------------------------------------------------------------
* Bottom bit drivers
* ------------------------------------------------------------------------------
xib3n  boff3  bmod3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u    $ static pin, leakage only
xib3p  boff3  bmod3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xjb3n  bon3   boff3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u    $ restores the level at the switches
xjb3p  bon3   boff3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xib2n  boff2  bmod2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xib2p  boff2  bmod2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xjb2n  bon2   boff2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xjb2p  bon2   boff2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xib1n  boff1  bmod1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xib1p  boff1  bmod1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xjb1n  bon1   boff1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xjb1p  bon1   boff1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xib0n  boff0  bmod0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xib0p  boff0  bmod0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u
xjb0n  bon0   boff0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u
xjb0p  bon0   boff0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u

* ------------------------------------------------------------------------------
* Bottom switches at vss
* ------------------------------------------------------------------------------
* Gate current of an on switch flows out through its own channel to vss,
* since the diode above it blocks the way back to vcore. Off, three in series
* put the upper two at negative V_GS, so a bit leaks 14 pA at fs_hot (21 pA
* with two) and 0.5 pA at typ.
xsb3a  bdrn3  bon3  bmid3   vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ short L: higher V_T, less leakage
xsb3b  bmid3  bon3  blow3   vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum gate area
xsb3c  blow3  bon3  vss     vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb2a  bdrn2  bon2  bmid2   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb2b  bmid2  bon2  blow2   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb2c  blow2  bon2  vss     vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb1a  bdrn1  bon1  bmid1   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb1b  bmid1  bon1  blow1   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb1c  blow1  bon1  vss     vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb0a  bdrn0  bon0  bmid0   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb0b  bmid0  bon0  blow0   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xsb0c  blow0  bon0  vss     vss  sg13_lv_nmos  w=0.15u  l=0.13u

* ------------------------------------------------------------------------------
* Bottom units, n-well at vcore
* ------------------------------------------------------------------------------
xb301  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  $ same unit as vref_core
xb302  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb303  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb304  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb305  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb306  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb307  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb308  bdrn3  bdrn3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb201  bdrn2  bdrn2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb202  bdrn2  bdrn2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb203  bdrn2  bdrn2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb204  bdrn2  bdrn2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb101  bdrn1  bdrn1  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb102  bdrn1  bdrn1  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb001  bdrn0  bdrn0  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u

* ------------------------------------------------------------------------------
* Wire and well loads
* ------------------------------------------------------------------------------
* The n-well of the fifteen bottom units (about 220 um2, 80 um edge) is not
* in the MOS model and is added as a load on vcore.
xw01  vcore  vss  cparasitic  c=53f
xw02  toff3  vss  cparasitic  c=2f
xw03  ton3   vss  cparasitic  c=1f
xw04  tdrn3  vss  cparasitic  c=2f
xw05  tcas3  vss  cparasitic  c=3f
xw06  boff3  vss  cparasitic  c=1f
xw07  bon3   vss  cparasitic  c=2f
xw08  bmid3  vss  cparasitic  c=1f
xw09  blow3  vss  cparasitic  c=1f
xw10  bdrn3  vss  cparasitic  c=2f
xw11  toff2  vss  cparasitic  c=2f
xw12  ton2   vss  cparasitic  c=1f
xw13  tdrn2  vss  cparasitic  c=2f
xw14  tcas2  vss  cparasitic  c=3f
xw15  boff2  vss  cparasitic  c=1f
xw16  bon2   vss  cparasitic  c=2f
xw17  bmid2  vss  cparasitic  c=1f
xw18  blow2  vss  cparasitic  c=1f
xw19  bdrn2  vss  cparasitic  c=2f
xw20  toff1  vss  cparasitic  c=2f
xw21  ton1   vss  cparasitic  c=1f
xw22  tdrn1  vss  cparasitic  c=2f
xw23  tcas1  vss  cparasitic  c=3f
xw24  boff1  vss  cparasitic  c=1f
xw25  bon1   vss  cparasitic  c=2f
xw26  bmid1  vss  cparasitic  c=1f
xw27  blow1  vss  cparasitic  c=1f
xw28  bdrn1  vss  cparasitic  c=2f
xw29  toff0  vss  cparasitic  c=2f
xw30  ton0   vss  cparasitic  c=1f
xw31  tdrn0  vss  cparasitic  c=2f
xw32  tcas0  vss  cparasitic  c=3f
xw33  boff0  vss  cparasitic  c=1f
xw34  bon0   vss  cparasitic  c=2f
xw35  bmid0  vss  cparasitic  c=1f
xw36  blow0  vss  cparasitic  c=1f
xw37  bdrn0  vss  cparasitic  c=2f

.ends vref_trim
