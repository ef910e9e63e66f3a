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

* A supply step moves vdd faster than the diode current can move ibn, so the
* tail current dips and the output with it. The cap keeps V_SG of the tail
* mirror still during the step.
xcibn  ibn  vdd  cap_cmim  w=20u  l=20u                        $ 0.6 pF, top plate on ibn

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Thick-oxide gates keep tunnelling off the core node. An lv pair of the same
* size draws 0.25 pA at slow_cold and 5 pA at fast_hot from vcore. Its gate
* capacitance couples tail transients into vcore, and the mirror sets the
* offset, so the pair is kept small.
xm1  mir   inp   tail  tail  sg13_hv_pmos  w=4u     l=12.5u  $ 50 um2, offset set by the mirror
xm2  out   inn   tail  tail  sg13_hv_pmos  w=4u     l=12.5u  $ weak inversion at fast_hot

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
* Thick-oxide mirror with V_GS3 near 0.38 V, well above V_R, so both devices
* stay saturated at every corner and temperature while I_B moves 20x. An lv
* mirror sized for V_GS3 = V_R fell under 4 phi_T where I_B is low and hot,
* and its gates tunnelled up to 1.6% of the branch current out of mir.
xm3  mir   mir   vss   vss   sg13_hv_nmos  w=20u    l=20u    $ 400 um2 for offset
xm4  out   mir   vss   vss   sg13_hv_nmos  w=20u    l=20u    $ long, so V_DS4 = V_R costs little

* ------------------------------------------------------------------------------
* Wire and well loads
* ------------------------------------------------------------------------------
* The MOS model has no n-well junction, so the pair's well at tail (about
* 200 um2) is added here.
xw1  ibn   vss   cparasitic  c=2f
xw2  tail  vss   cparasitic  c=50f
xw3  mir   vss   cparasitic  c=2f
.ends vref_buf
