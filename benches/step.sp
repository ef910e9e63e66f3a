step: output during supply steps between 1.32 and 1.08 V at four trim codes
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
* 25 ms, each edge 10 us long. The settled output at either supply is the mean
* over the millisecond before the step away from it.
vsup   supply  0  dc 1.32  pwl(0 1.32 5m 1.32 5.01m 1.08 25m 1.08 25.01m 1.32)
rsup   supply  vdd  10

* ------------------------------------------------------------------------------
* Units under test
* ------------------------------------------------------------------------------
* Lowest current (0), lowest V_R (31, one top unit against every bottom bit),
* nominal, and every switch on (255). The coupling through the buffer pair is
* a fixed voltage, so it is largest in percent where V_R is lowest.
xpins_low      vdd  tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  trim_pins  code=0
xlow  vdd  0  vout_low  vadc_low  adc_low  tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  vref_top
xlow_ib  vdd  xlow.ibn  ib_sense
xpins_lowvr    vdd  tv3 tv2 tv1 tv0 bv3 bv2 bv1 bv0  trim_pins  code=31
xlowvr  vdd  0  vout_lowvr  vadc_lowvr  adc_low  tv3 tv2 tv1 tv0 bv3 bv2 bv1 bv0  vref_top
xlowvr_ib  vdd  xlowvr.ibn  ib_sense
xpins_nominal  vdd  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  trim_pins  code={nominal}
xnominal  vdd  0  vout_nominal  vadc_nominal  adc_low  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  vref_top
xnominal_ib  vdd  xnominal.ibn  ib_sense
xpins_high     vdd  th3 th2 th1 th0 bh3 bh2 bh1 bh0  trim_pins  code=255
xhigh  vdd  0  vout_high  vadc_high  adc_low  th3 th2 th1 th0 bh3 bh2 bh1 bh0  vref_top
xhigh_ib  vdd  xhigh.ibn  ib_sense
cadc_low       vout_low      0  0.2p
xadcin_low  vadc_low  0  vdd  adc_input
cadc_lowvr     vout_lowvr    0  0.2p
xadcin_lowvr  vadc_lowvr  0  vdd  adc_input
cadc_nominal   vout_nominal  0  0.2p
xadcin_nominal  vadc_nominal  0  vdd  adc_input
cadc_high      vout_high     0  0.2p
xadcin_high  vadc_high  0  vdd  adc_input

* adc_en low from the ADC controller, shared by every copy
radc_low  adc_low  0  10k

.control
save v(vout_low) v(vout_lowvr) v(vout_nominal) v(vout_high)
+ @n.xlow_ib.xrep.nsg13_lv_pmos[ids] @n.xlowvr_ib.xrep.nsg13_lv_pmos[ids]
+ @n.xnominal_ib.xrep.nsg13_lv_pmos[ids] @n.xhigh_ib.xrep.nsg13_lv_pmos[ids]

* steps, in steps of at most 100 us where vout is still (at slow_cold the peak
* moved from 0.926% to 0.934% and the recovery from 2.386 to 2.380 ms against
* steps of at most 10 us, at a third of the time)
tran 10u 45m 0 100u
set wr_singlescale
set wr_vecnames
wrdata step_low.dat     v(vout_low)
wrdata step_lowvr.dat   v(vout_lowvr)
wrdata step_nominal.dat v(vout_nominal)
wrdata step_high.dat    v(vout_high)

* settled outputs at both supplies, the millisecond before each step
meas tran low_high      avg v(vout_low)      from=4m  to=5m
meas tran lowvr_high    avg v(vout_lowvr)    from=4m  to=5m
meas tran nominal_high  avg v(vout_nominal)  from=4m  to=5m
meas tran high_high     avg v(vout_high)     from=4m  to=5m
meas tran low_low       avg v(vout_low)      from=24m to=25m
meas tran lowvr_low     avg v(vout_lowvr)    from=24m to=25m
meas tran nominal_low   avg v(vout_nominal)  from=24m to=25m
meas tran high_low      avg v(vout_high)     from=24m to=25m
let low_at_low_mv      = low_low * 1000
let lowvr_at_low_mv    = lowvr_low * 1000
let nominal_at_low_mv  = nominal_low * 1000
let high_at_low_mv     = high_low * 1000
let low_at_high_mv     = low_high * 1000
let lowvr_at_high_mv   = lowvr_high * 1000
let nominal_at_high_mv = nominal_high * 1000
let high_at_high_mv    = high_high * 1000
print low_at_low_mv lowvr_at_low_mv nominal_at_low_mv high_at_low_mv
print low_at_high_mv lowvr_at_high_mv nominal_at_high_mv high_at_high_mv
meas tran ib_end_low     find @n.xlow_ib.xrep.nsg13_lv_pmos[ids]     at=24m
meas tran ib_end_lowvr   find @n.xlowvr_ib.xrep.nsg13_lv_pmos[ids]   at=24m
meas tran ib_end_nominal find @n.xnominal_ib.xrep.nsg13_lv_pmos[ids] at=24m
meas tran ib_end_high    find @n.xhigh_ib.xrep.nsg13_lv_pmos[ids]    at=24m
let ib_na = ib_end_low * 1e9
print ib_na
let ib_na = ib_end_lowvr * 1e9
print ib_na
let ib_na = ib_end_nominal * 1e9
print ib_na
let ib_na = ib_end_high * 1e9
print ib_na
.endc
.end
