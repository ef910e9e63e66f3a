idd: total supply current at the nominal code, idle transient
* ==============================================================================
* idd.sp  supply current after settling
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supply and unit under test
* ------------------------------------------------------------------------------
vsup   supply  0    {vdd}
rsup   supply  vdd  10
xpins  vdd  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  trim_pins  code={nominal}
xen    vdd  adc_en  adc_pin  level=0
xdut   vdd  0  vout  vadc  adc_en  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_top
cadc   vout  0  0.2p
xadcin vadc  0  vdd  adc_input

.control
save i(vsup) @n.xdut.xbias.xout.nsg13_lv_nmos[ids]
tran 10u 20m
let ib = @n.xdut.xbias.xout.nsg13_lv_nmos[ids]
meas tran idd_avg  avg i(vsup)  from=10m to=20m
meas tran ib_avg   avg ib       from=10m to=20m
let idd_na = -idd_avg * 1e9
let ib_na  = ib_avg * 1e9
print idd_na ib_na
.endc
.end
