* ==============================================================================
* vref_bias.spice  gate-tunnelling nanoampere bias with start-up
* ==============================================================================
.subckt vref_bias vdd vss ibn

* ------------------------------------------------------------------------------
* Bias diode and mirror
* ------------------------------------------------------------------------------
* The one diode on ibn. Every follower mirrors from ibn with copies of it, so
* their number never changes I_B. xmirror must stay an exact copy of xdiode.
xdiode   ibn     ibn     vdd     vdd     sg13_lv_pmos  w=1u     l=10u    $ holds ibn at I_B
xmirror  shift   ibn     vdd     vdd     sg13_lv_pmos  w=1u     l=10u    $ copy of xdiode

* ------------------------------------------------------------------------------
* Tunnelling voltage
* ------------------------------------------------------------------------------
* tunnel = V_SG(xlevel) + V_GS(xshift) - V_GS(xout). The hv PMOS diode tracks
* the lv PMOS corner, so a thin oxide meets a larger voltage and the spread of
* the gate current is partly cancelled.
xshift   shift   shift   level   vss     sg13_lv_nmos  w=1u     l=40u    $ copy of xout, same body bias
xlevel   level   vss     vss     level   sg13_hv_pmos  w=1u     l=10u    $ V_SG near 0.55 V at typ

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------
xout     ibn     shift   tunnel  vss     sg13_lv_nmos  w=1u     l=40u    $ long against DIBL from ibn

* ------------------------------------------------------------------------------
* Tunnelling element
* ------------------------------------------------------------------------------
* Inverted thin-oxide PMOS with its gate at vss. Its gate current is I_B.
xgate1   tunnel  vss     tunnel  tunnel  sg13_lv_pmos  w=6.25u  l=6.25u  $ 156 um2 for 0.5 nA at typ
xgate2   tunnel  vss     tunnel  tunnel  sg13_lv_pmos  w=6.25u  l=6.25u
xgate3   tunnel  vss     tunnel  tunnel  sg13_lv_pmos  w=6.25u  l=6.25u
xgate4   tunnel  vss     tunnel  tunnel  sg13_lv_pmos  w=6.25u  l=6.25u

* ------------------------------------------------------------------------------
* Loop compensation
* ------------------------------------------------------------------------------
* Above the pole of the 2.7 pF tunnel node the loop is positive with a gain
* near 2, and without these caps it relaxes in bursts. They hold shift and
* level still until that pole has passed.
xcshift  shift   vss     cap_cmim  w=36.5u  l=36.5u  $ 2 pF, dominant pole
xclevel  level   vss     cap_cmim  w=26u    l=26u    $ 1 pF, stiff level at mid band

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The ramp couples start up and xkick pulls ibn down. xclear grounds start once
* shift is alive. Both are thick oxide, so they leak femtoamps at V_GS = 0.
xcstart  start   vdd     cap_cmim  w=10u    l=10u    $ 150 fF, lifts start on a 10 ms ramp, bottom plate on vdd
xkick    ibn     start   vss     vss     sg13_hv_nmos  w=1u     l=1u     $ strong kick, off at V_GS = 0
xclear   start   shift   vss     vss     sg13_hv_nmos  w=0.3u   l=10u    $ weak, lets shift rise first

.ends vref_bias
