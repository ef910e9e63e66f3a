* ==============================================================================
* vref_buf.spice  unity-gain PMOS-input buffer for the core node
* ==============================================================================
.subckt vref_buf vdd vss inp inn out ibn

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
xm5a tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u    $ six units of the bias diode, 3 nA tail
xm5b tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5c tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5d tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5e tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u
xm5f tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u     l=10u

* A supply step moves vdd faster than the diode current can move ibn, so the
* tail current dips and the output with it. The cap keeps V_SG of the tail
* mirror still during the step.
xcibn  ibn  vdd  cap_cmim  w=28.3u  l=28.3u                    $ 1.2 pF, top plate on ibn

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Thick-oxide gates keep tunnelling off the core node. An lv pair of the same
* size draws 0.25 pA at slow_cold and 5 pA at fast_hot from vcore. Its gate
* capacitance couples tail transients into vcore, and the mirror sets the
* offset, so the pair is kept small.
xm1a mir   inp   tail  tail  sg13_hv_pmos  w=2u     l=12.5u  $ halves for ABBA, 50 um2 a side
xm1b mir   inp   tail  tail  sg13_hv_pmos  w=2u     l=12.5u
xm2a out   inn   tail  tail  sg13_hv_pmos  w=2u     l=12.5u  $ weak inversion at fast_hot
xm2b out   inn   tail  tail  sg13_hv_pmos  w=2u     l=12.5u

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
* Thick-oxide mirror with V_GS3 near 0.38 V, well above V_R, so both devices
* stay saturated at every corner and temperature while I_B moves 20x. An lv
* mirror sized for V_GS3 = V_R fell under 4 phi_T where I_B is low and hot,
* and its gates tunnelled up to 1.6% of the branch current out of mir.
xm3a mir   mir   vss   vss   sg13_hv_nmos  w=10u    l=20u    $ halves in common centroid, 400 um2 a side
xm3b mir   mir   vss   vss   sg13_hv_nmos  w=10u    l=20u
xm4a out   mir   vss   vss   sg13_hv_nmos  w=10u    l=20u    $ long, so V_DS4 = V_R costs little
xm4b out   mir   vss   vss   sg13_hv_nmos  w=10u    l=20u

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
* The sensor front end's 2 pF, drawn with the buffer so that its phase margin
* is judged on the cap as placed.
xload  out   vss   cap_cmim  w=36.5u  l=36.5u                  $ 2 pF at 1.5 fF/um2

.ends vref_buf
