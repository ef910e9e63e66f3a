bias_alone: vref_bias alone on the followers' ibn load, operating point and 10 us ramp
* ==============================================================================
* bias_alone.sp  bias current and start-up of vref_bias alone
* ==============================================================================
.include ../cells/vref_bias.spice
.include fixture.inc

* ------------------------------------------------------------------------------
* Supply and unit under test
* ------------------------------------------------------------------------------
* The DC value sets the operating point, and the ramp starts the transient
* from zero.
vsup   supply  0    dc {vdd}  pwl(0 0 10u {vdd})
rsup   supply  vdd  10
xdut   vdd  0  ibn  vref_bias
xsense vdd  ibn  ib_sense

* ------------------------------------------------------------------------------
* Followers' load on ibn
* ------------------------------------------------------------------------------
* 15 mirror gates and two 0.6 pF caps to vdd, as vref_buf and vref_adc put on
* ibn. The followers' tails sit near vcore plus a pair's V_SG, and the drains
* are held there because their overlap tunnelling adds to the diode current.
vtail    tail  0  dc 0.75  pwl(0 0 10u 0.75)
xtail1   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail2   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail3   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail4   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail5   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail6   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail7   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail8   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail9   tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail10  tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail11  tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail12  tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail13  tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail14  tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xtail15  tail  ibn  vdd  vdd  sg13_lv_pmos  w=1u  l=10u  ng=1
xcbuf    ibn  vdd  cap_cmim  w=20u  l=20u
xcadc    ibn  vdd  cap_cmim  w=20u  l=20u

.control
save @n.xsense.xrep.nsg13_lv_pmos[ids]

* settled bias current
op
let ib_na = @n.xsense.xrep.nsg13_lv_pmos[ids] * 1e9
print ib_na

* start-up, the last time outside 10% of the final current, counted from the
* end of the ramp
tran 2u 6m
let ib = @n.xsense.xrep.nsg13_lv_pmos[ids]
meas tran ib_end find ib at=6m
let outside = abs(ib - ib_end) gt 0.1 * ib_end
let start_ms = (vecmax(time * outside) - 10u) * 1e3
print start_ms
let ib_na = ib_end * 1e9
print ib_na
.endc
.end
