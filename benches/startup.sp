startup: output settling after a 100 us supply ramp at three trim codes
* ==============================================================================
* startup.sp  settling of vout at the lowest-current, nominal and all-on codes
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------
* The DC value gives the settled output for the operating point, and the ramp
* starts the transient from zero.
vsup   supply  0    dc {vdd}  pwl(0 0 100u {vdd})
rsup   supply  vdd  10

* ------------------------------------------------------------------------------
* Three units under test
* ------------------------------------------------------------------------------
xpins_low      vdd  tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  trim_pins  code=0
xlow           vdd  0  vout_low      tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  vref_top
xpins_nominal  vdd  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  trim_pins  code={nominal}
xnominal       vdd  0  vout_nominal  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  vref_top
xpins_high     vdd  th3 th2 th1 th0 bh3 bh2 bh1 bh0  trim_pins  code=255
xhigh          vdd  0  vout_high     th3 th2 th1 th0 bh3 bh2 bh1 bh0  vref_top
cadc_low      vout_low      0  0.2p
cadc_nominal  vout_nominal  0  0.2p
cadc_high     vout_high     0  0.2p

.control
save v(vout_low) v(vout_nominal) v(vout_high)
+ @n.xlow.xbias.xout.nsg13_lv_nmos[ids] @n.xnominal.xbias.xout.nsg13_lv_nmos[ids] @n.xhigh.xbias.xout.nsg13_lv_nmos[ids]

* settled references
op
let vref_low_mv     = v(vout_low) * 1000
let vref_nominal_mv = v(vout_nominal) * 1000
let vref_high_mv    = v(vout_high) * 1000
print vref_low_mv vref_nominal_mv vref_high_mv
let ib_na = @n.xlow.xbias.xout.nsg13_lv_nmos[ids] * 1e9
print ib_na
let ib_na = @n.xnominal.xbias.xout.nsg13_lv_nmos[ids] * 1e9
print ib_na
let ib_na = @n.xhigh.xbias.xout.nsg13_lv_nmos[ids] * 1e9
print ib_na

* ramp
tran 20u 40m
set wr_singlescale
set wr_vecnames
wrdata startup_low.dat     v(vout_low)
wrdata startup_nominal.dat v(vout_nominal)
wrdata startup_high.dat    v(vout_high)
meas tran ib_end_low     find @n.xlow.xbias.xout.nsg13_lv_nmos[ids]     at=40m
meas tran ib_end_nominal find @n.xnominal.xbias.xout.nsg13_lv_nmos[ids] at=40m
meas tran ib_end_high    find @n.xhigh.xbias.xout.nsg13_lv_nmos[ids]    at=40m
let ib_na = ib_end_low * 1e9
print ib_na
let ib_na = ib_end_nominal * 1e9
print ib_na
let ib_na = ib_end_high * 1e9
print ib_na
.endc
.end
