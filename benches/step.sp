step: output during supply steps between 1.32 and 1.08 V at two trim codes
* ==============================================================================
* step.sp  vout deviation and recovery after 10 us supply steps
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supply steps
* ------------------------------------------------------------------------------
* The run starts settled at 1.32 V, falls to 1.08 V at 5 ms and rises back at
* 25 ms, each edge 10 us long. The DC value is switched for the two operating
* points that give the settled output at either supply.
vsup   supply  0  dc 1.32  pwl(0 1.32 5m 1.32 5.01m 1.08 25m 1.08 25.01m 1.32)
rsup   supply  vdd  10

* ------------------------------------------------------------------------------
* Units under test, lowest-current and nominal codes
* ------------------------------------------------------------------------------
xpins_low      vdd  tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  trim_pins  code=0
xlow           vdd  0  vout_low      tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  vref_top
xpins_nominal  vdd  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  trim_pins  code={nominal}
xnominal       vdd  0  vout_nominal  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  vref_top
cadc_low       vout_low      0  0.2p
cadc_nominal   vout_nominal  0  0.2p

.control
save v(vout_low) v(vout_nominal)
+ @n.xlow.xbias.xout.nsg13_lv_nmos[ids] @n.xnominal.xbias.xout.nsg13_lv_nmos[ids]

* settled outputs at both supplies
alter vsup dc = 1.08
op
let low_at_low_mv     = v(vout_low) * 1000
let nominal_at_low_mv = v(vout_nominal) * 1000
print low_at_low_mv nominal_at_low_mv
alter vsup dc = 1.32
op
let low_at_high_mv     = v(vout_low) * 1000
let nominal_at_high_mv = v(vout_nominal) * 1000
print low_at_high_mv nominal_at_high_mv
let ib_na = @n.xlow.xbias.xout.nsg13_lv_nmos[ids] * 1e9
print ib_na
let ib_na = @n.xnominal.xbias.xout.nsg13_lv_nmos[ids] * 1e9
print ib_na

* steps
tran 10u 45m
set wr_singlescale
set wr_vecnames
wrdata step_low.dat     v(vout_low)
wrdata step_nominal.dat v(vout_nominal)
meas tran ib_end_low     find @n.xlow.xbias.xout.nsg13_lv_nmos[ids]     at=24m
meas tran ib_end_nominal find @n.xnominal.xbias.xout.nsg13_lv_nmos[ids] at=24m
let ib_na = ib_end_low * 1e9
print ib_na
let ib_na = ib_end_nominal * 1e9
print ib_na
.endc
.end
