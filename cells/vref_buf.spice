* ==============================================================================
* vref_buf.spice  unity-gain PMOS-input buffer for the core node
* ==============================================================================
.subckt vref_buf vdd vss inp inn out ibn

* ------------------------------------------------------------------------------
* Bias diode and tail mirror
* ------------------------------------------------------------------------------
xm6  ibn   ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u    $ holds ibn at I_B
xm5a tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u    $ six units of xm6, 3 nA tail
xm5b tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5c tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5d tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5e tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5f tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Thick-oxide gates keep tunnelling off the core node. An lv pair of the same
* size draws 0.25 pA at slow_cold and 5 pA at fast_hot from vcore.
xm1  mir   inp   tail  tail  sg13_hv_pmos  w=8u     l=12.5u  $ 100 um2 for offset
xm2  out   inn   tail  tail  sg13_hv_pmos  w=8u     l=12.5u  $ weak inversion at fast_hot

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
* V_GS3 is set about 14 mV under V_R at typ (162 against 175 mV) rather than
* equal to it. The mirror gates tunnel 0.4% (typ) to 1.6% (fast_hot) of the
* branch current out of mir, and the larger V_DS of xm4 returns that share.
* The follower error then stays centred over the corners and over I_B.
xm3  mir   mir   vss   vss   sg13_lv_nmos  w=0.75u  l=165u   $ W/L 0.0045, 124 um2 for offset
xm4  out   mir   vss   vss   sg13_lv_nmos  w=0.75u  l=165u   $ long against DIBL

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
xw1  ibn   vss   cparasitic  c=2f
xw2  tail  vss   cparasitic  c=2f
xw3  mir   vss   cparasitic  c=2f
.ends vref_buf
