* ==============================================================================
* vref_buf.spice  unity-gain PMOS-input buffer for the core node
* ==============================================================================
.subckt vref_buf vdd vss inp inn out ibn

* ------------------------------------------------------------------------------
* Mirror size
* ------------------------------------------------------------------------------
* mirror_ratio (W/L) sets the diode voltage of xm3 against the core voltage
* V_R, so both mirror devices see nearly the same V_DS. At typ, 0.12 gives
* V_GS3 = 60 mV, 0.03 gives 100 mV and 0.0025 gives 180 mV. For 60 mV it is
* set to 0.11 (V_GS3 of 63 mV) to centre the follower error over I_B +-30%.
* Above about 150 mV take mirror_area 80 (ratio 0.0027 at 180 mV), because the
* larger gate charge there pulls the mirror pole under 3x the unity-gain frequency.
.param mirror_ratio = 0.11
.param mirror_area  = 160
.param mirror_w     = {0.01u*floor(100*sqrt(mirror_area*mirror_ratio)+0.5)}
.param mirror_l     = {0.1u*floor(10*sqrt(mirror_area/mirror_ratio)+0.5)}

* ------------------------------------------------------------------------------
* Bias diode and tail mirror
* ------------------------------------------------------------------------------
xm6  ibn   ibn   vdd   vdd   sg13_lv_pmos  w=1u    l=10u    $ holds ibn at I_B
xm5a tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u    l=10u    $ six units of xm6, 3 nA tail
xm5b tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u    l=10u
xm5c tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u    l=10u
xm5d tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u    l=10u
xm5e tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u    l=10u
xm5f tail  ibn   vdd   vdd   sg13_lv_pmos  w=1u    l=10u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Thick-oxide gates are used because an lv pair of matching area tunnels
* about 0.1 pA/um2 at typ and 0.7 pA/um2 at fast_hot into the core node.
* Wide rather than long, so the pair stays in weak inversion at fast_hot
* and keeps the little loop gain that a 60 mV output allows.
xm1  mir   inp   tail  tail  sg13_hv_pmos  w=8u    l=6.25u  $ 50 um2 for offset
xm2  out   inn   tail  tail  sg13_hv_pmos  w=8u    l=6.25u

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
xm3  mir   mir   vss   vss   sg13_lv_nmos  w={mirror_w}  l={mirror_l}  $ V_GS3 near V_R
xm4  out   mir   vss   vss   sg13_lv_nmos  w={mirror_w}  l={mirror_l}  $ long against DIBL

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
xw1  ibn   vss   cparasitic  c=2f
xw2  tail  vss   cparasitic  c=2f
xw3  mir   vss   cparasitic  c=2f
.ends vref_buf
