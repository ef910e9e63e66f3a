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
xjb3n  bon3   boff3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u    $ bon follows bmod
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
* Bottom switches
* ------------------------------------------------------------------------------
* A bottom unit is switched at its gate. On, bgate sits at vss and the unit is
* a diode like those of vref_core. Off, bgate is at vdd, so the unit sits at
* V_SG of about V_R - vdd and no series switch leaves a floating drain on it.
xkb3n  bgate3  bon3  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ on: holds bgate at vss
xkb3p  bgate3  bon3  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  $ off: lifts bgate to vdd
xkb2n  bgate2  bon2  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xkb2p  bgate2  bon2  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xkb1n  bgate1  bon1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xkb1p  bgate1  bon1  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xkb0n  bgate0  bon0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xkb0p  bgate0  bon0  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u

* ------------------------------------------------------------------------------
* Bottom units, n-well at vcore
* ------------------------------------------------------------------------------
xb301  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u  $ same unit as vref_core
xb302  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb303  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb304  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb305  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb306  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb307  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb308  vss    bgate3  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb201  vss    bgate2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb202  vss    bgate2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb203  vss    bgate2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb204  vss    bgate2  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb101  vss    bgate1  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb102  vss    bgate1  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u
xb001  vss    bgate0  vcore  vcore  sg13_hv_pmos  w=5u  l=0.4u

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
xw08  bgate3 vss  cparasitic  c=3f
xw09  toff2  vss  cparasitic  c=2f
xw10  ton2   vss  cparasitic  c=1f
xw11  tdrn2  vss  cparasitic  c=2f
xw12  tcas2  vss  cparasitic  c=3f
xw13  boff2  vss  cparasitic  c=1f
xw14  bon2   vss  cparasitic  c=2f
xw15  bgate2 vss  cparasitic  c=3f
xw16  toff1  vss  cparasitic  c=2f
xw17  ton1   vss  cparasitic  c=1f
xw18  tdrn1  vss  cparasitic  c=2f
xw19  tcas1  vss  cparasitic  c=3f
xw20  boff1  vss  cparasitic  c=1f
xw21  bon1   vss  cparasitic  c=2f
xw22  bgate1 vss  cparasitic  c=3f
xw23  toff0  vss  cparasitic  c=2f
xw24  ton0   vss  cparasitic  c=1f
xw25  tdrn0  vss  cparasitic  c=2f
xw26  tcas0  vss  cparasitic  c=3f
xw27  boff0  vss  cparasitic  c=1f
xw28  bon0   vss  cparasitic  c=2f
xw29  bgate0 vss  cparasitic  c=3f

.ends vref_trim
