* ==============================================================================
* vref_adc.spice  replica-biased follower for the ADC sampling input
* ==============================================================================
.subckt vref_adc vdd vss inp inn fb out ibn adc_en

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Its tail current never changes, so nothing that happens at out or adc_en
* moves the gate charge that the pair holds on inp (vout). The wells sit at the
* tail, which follows inp, because wells at vdd couple every supply step into
* vout through the pair's gate-to-well capacitance.
xt1    tail   ibn    vdd    vdd    sg13_lv_pmos  w=1u    l=10u  ng=1  $ four copies of the bias diode, 2 nA
xt2    tail   ibn    vdd    vdd    sg13_lv_pmos  w=1u    l=10u  ng=1
xt3    tail   ibn    vdd    vdd    sg13_lv_pmos  w=1u    l=10u  ng=1
xt4    tail   ibn    vdd    vdd    sg13_lv_pmos  w=1u    l=10u  ng=1
xm1a   mir    inp    tail   tail   sg13_hv_pmos  w=1u    l=25u  ng=1  $ halves for ABBA, 50 um2 a side
xm1b   mir    inp    tail   tail   sg13_hv_pmos  w=1u    l=25u  ng=1
xm2a   o1     inn    tail   tail   sg13_hv_pmos  w=1u    l=25u  ng=1  $ long, so the tail leaves xm2 headroom
xm2b   o1     inn    tail   tail   sg13_hv_pmos  w=1u    l=25u  ng=1
xm3    mir    mir    vss    vss    sg13_hv_nmos  w=20u   l=20u  ng=1  $ 400 um2, 0.35 mV sigma
xm4    o1     mir    vss    vss    sg13_hv_nmos  w=20u   l=20u  ng=1
xco1   o1     vss    cap_cmim  w=26u  l=26u                          $ 1 pF, takes the switching charge

* A supply step that ibn follows late changes the tail current, and the tail
* and vout with it. This cap holds ibn to vdd beside the one in vref_buf.
xcibn  ibn    vdd    cap_cmim  w=28.3u  l=28.3u                      $ 1.2 pF, top plate on ibn

* ------------------------------------------------------------------------------
* References
* ------------------------------------------------------------------------------
xr1    nref   ibn    vdd    vdd    sg13_lv_pmos  w=1u    l=10u  ng=1  $ copy of the bias diode, I_B
xnd    nref   nref   vss    vss    sg13_hv_nmos  w=2.5u  l=10u  ng=1  $ W/L 0.25, so a 10/10 sink is 4 I_B
xnl    pdl    nref   vss    vss    sg13_hv_nmos  w=2.5u  l=10u  ng=1  $ I_B for the enable limiters
xpl    pdl    pdl    vdd    vdd    sg13_lv_pmos  w=1u    l=10u  ng=1

* ------------------------------------------------------------------------------
* Replica followers
* ------------------------------------------------------------------------------
* Two units inside the loop hold fb at inp. The output units below run at the
* same current per unit from the same gate, so they give fb again at fo.
xfr1   vdd    o1     fb     vss    sg13_hv_nmos  w=24u   l=3u   ng=1  $ wide, so o1 leaves xm2 headroom
xfr2   vdd    o1     fb     vss    sg13_hv_nmos  w=24u   l=3u   ng=1
xsr1   fb     nref   vss    vss    sg13_hv_nmos  w=10u   l=10u  ng=1  $ 100 um2 against current mismatch
xsr2   fb     nref   vss    vss    sg13_hv_nmos  w=10u   l=10u  ng=1

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
* Outside the loop, so a sampling capacitor that pulls out down is recharged
* by the followers' exponential current alone and the loop never sees it.
* xso1 stays on with adc_en low and holds fo near out, so that fo steps by
* n phi_T ln 5 and not by a few hundred millivolts when adc_en rises.
xfo1   vdd    o1     fo     vss    sg13_hv_nmos  w=24u   l=3u   ng=1  $ five units, 4 I_B each
xfo2   vdd    o1     fo     vss    sg13_hv_nmos  w=24u   l=3u   ng=1
xfo3   vdd    o1     fo     vss    sg13_hv_nmos  w=24u   l=3u   ng=1
xfo4   vdd    o1     fo     vss    sg13_hv_nmos  w=24u   l=3u   ng=1
xfo5   vdd    o1     fo     vss    sg13_hv_nmos  w=24u   l=3u   ng=1
xso1   fo     nref   vss    vss    sg13_hv_nmos  w=10u   l=10u  ng=1
xso2   sink   nref   vss    vss    sg13_hv_nmos  w=10u   l=10u  ng=1
xso3   sink   nref   vss    vss    sg13_hv_nmos  w=10u   l=10u  ng=1
xso4   sink   nref   vss    vss    sg13_hv_nmos  w=10u   l=10u  ng=1
xso5   sink   nref   vss    vss    sg13_hv_nmos  w=10u   l=10u  ng=1

* ------------------------------------------------------------------------------
* Slow enable
* ------------------------------------------------------------------------------
* Two current-starved inverters turn adc_en into enb and en, which ramp in
* tens of microseconds, so the mode switches move their charge into fb and o1
* slowly enough for the loop to follow. A pin at mid-rail draws no more than
* the limiters' 2 I_B.
xsp1   sp1    adc_en vdd    vdd    sg13_hv_pmos  w=0.3u  l=1u   ng=1
xlp1   enb    pdl    sp1    vdd    sg13_lv_pmos  w=2u    l=10u  ng=1  $ 2 I_B limiter
xsn1   sn1    adc_en vss    vss    sg13_hv_nmos  w=0.3u  l=1u   ng=1
xln1   enb    nref   sn1    vss    sg13_hv_nmos  w=5u    l=10u  ng=1  $ 2 I_B limiter
xce1   enb    vss    cap_cmim  w=9u  l=9u                            $ 0.12 pF
xsp2   sp2    enb    vdd    vdd    sg13_hv_pmos  w=0.3u  l=1u   ng=1
xlp2   en     pdl    sp2    vdd    sg13_lv_pmos  w=2u    l=10u  ng=1
xsn2   sn2    enb    vss    vss    sg13_hv_nmos  w=0.3u  l=1u   ng=1
xln2   en     nref   sn2    vss    sg13_hv_nmos  w=5u    l=10u  ng=1
xce2   en     vss    cap_cmim  w=9u  l=9u

* ------------------------------------------------------------------------------
* Mode switches
* ------------------------------------------------------------------------------
* adc_en high joins the output followers and their sinks to out. adc_en low
* turns them off and joins out to fb instead, so out stays inside the loop and
* a tester's readout current is taken up by the loop gain.
xsink  fo     en     sink   vss    sg13_hv_nmos  w=1u    l=0.45u ng=1 $ thick oxide, femtoamps off
xdrive fo     en     out    vss    sg13_hv_nmos  w=1u    l=0.45u ng=1
xhold  fb     enb    out    vss    sg13_hv_nmos  w=1u    l=0.45u ng=1

.ends vref_adc
