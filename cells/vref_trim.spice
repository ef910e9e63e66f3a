* ==============================================================================
* vref_trim.spice  switched top and bottom 2T units, weights 8 4 2 1
* ==============================================================================
.subckt vref_trim vdd vcore vss tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------
* Thick-oxide inverters, two per bit, so ton and bon follow the pins. Every
* device here is one finger.
xit3n  toff3  tmod3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1  $ static pin, leakage only
xit3p  toff3  tmod3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjt3n  ton3   toff3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1  $ second stage drives the switch
xjt3p  ton3   toff3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xit2n  toff2  tmod2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xit2p  toff2  tmod2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjt2n  ton2   toff2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xjt2p  ton2   toff2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xit1n  toff1  tmod1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xit1p  toff1  tmod1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjt1n  ton1   toff1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xjt1p  ton1   toff1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xit0n  toff0  tmod0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xit0p  toff0  tmod0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjt0n  ton0   toff0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xjt0p  ton0   toff0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xib3n  boff3  bmod3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xib3p  boff3  bmod3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjb3n  bon3   boff3  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xjb3p  bon3   boff3  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xib2n  boff2  bmod2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xib2p  boff2  bmod2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjb2n  bon2   boff2  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xjb2p  bon2   boff2  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xib1n  boff1  bmod1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xib1p  boff1  bmod1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjb1n  bon1   boff1  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xjb1p  bon1   boff1  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xib0n  boff0  bmod0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xib0p  boff0  bmod0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1
xjb0n  bon0   boff0  vss  vss  sg13_hv_nmos  w=0.3u  l=1u  ng=1
xjb0p  bon0   boff0  vdd  vdd  sg13_hv_pmos  w=0.3u  l=1u  ng=1

* ------------------------------------------------------------------------------
* Switches on the core node
* ------------------------------------------------------------------------------
* One thick-oxide NMOS per bit joins the bit's units to vcore. Off, its gate is
* at vss and the units behind it float, so neither their overlap tunnelling nor
* their junctions reach vcore. On, the gate sits at vdd over thick oxide, which
* carries no tunnelling current, and the drop is microvolts at these currents.
xst3  vcore  ton3  tsrc3  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1  $ minimum size, least vdd coupling
xst2  vcore  ton2  tsrc2  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1
xst1  vcore  ton1  tsrc1  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1
xst0  vcore  ton0  tsrc0  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1
xsb3  vcore  bon3  bsrc3  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1
xsb2  vcore  bon2  bsrc2  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1
xsb1  vcore  bon1  bsrc1  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1
xsb0  vcore  bon0  bsrc0  vss  sg13_hv_nmos  w=0.15u  l=0.45u  ng=1

* ------------------------------------------------------------------------------
* Top cascodes, one unit per top unit
* ------------------------------------------------------------------------------
* Drains at vdd in both states, so the drain tunnelling of the cascodes is fed
* from vdd and never from vcore.
xc301  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1  $ same unit as vref_core, one finger
xc302  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc303  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc304  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc305  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc306  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc307  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc308  vdd  vss  tcas3  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc201  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc202  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc203  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc204  vdd  vss  tcas2  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc101  vdd  vss  tcas1  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc102  vdd  vss  tcas1  vss  sg13_lv_nmos  w=132u  l=3u  ng=1
xc001  vdd  vss  tcas0  vss  sg13_lv_nmos  w=132u  l=3u  ng=1

* ------------------------------------------------------------------------------
* Top units, gate at vss
* ------------------------------------------------------------------------------
xt301  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1  $ same unit as vref_core, one finger
xt302  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt303  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt304  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt305  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt306  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt307  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt308  tcas3  vss  tsrc3  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt201  tcas2  vss  tsrc2  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt202  tcas2  vss  tsrc2  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt203  tcas2  vss  tsrc2  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt204  tcas2  vss  tsrc2  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt101  tcas1  vss  tsrc1  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt102  tcas1  vss  tsrc1  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1
xt001  tcas0  vss  tsrc0  vss  sg13_lv_nmos  w=22u  l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Bottom units, one n-well per bit at its switched source
* ------------------------------------------------------------------------------
xb301  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1  $ same unit as vref_core, one finger
xb302  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb303  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb304  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb305  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb306  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb307  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb308  vss  vss  bsrc3  bsrc3  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb201  vss  vss  bsrc2  bsrc2  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb202  vss  vss  bsrc2  bsrc2  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb203  vss  vss  bsrc2  bsrc2  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb204  vss  vss  bsrc2  bsrc2  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb101  vss  vss  bsrc1  bsrc1  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb102  vss  vss  bsrc1  bsrc1  sg13_hv_pmos  w=5u  l=0.4u  ng=1
xb001  vss  vss  bsrc0  bsrc0  sg13_hv_pmos  w=5u  l=0.4u  ng=1

.ends vref_trim
