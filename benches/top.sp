top: whole reference at the nominal code, idle transient
* ==============================================================================
* top.sp  buffered output against the core node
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
xdut_ib  vdd  xdut.ibn  ib_sense

* Sensor front-end input on vout, the idle ADC input on vadc
cadc   vout  0  0.2p
xadcin vadc  0  vdd  adc_input

.control
save v(vout) v(xdut.vcore) v(xdut.xbuf.mir) i(vsup) @n.xdut_ib.xrep.nsg13_lv_pmos[ids]
* settled outputs, averaged over the last 5 ms, in steps of up to 200 us
tran 10u 20m 0 200u
let vgs3 = v(xdut.xbuf.mir)
let ib = @n.xdut_ib.xrep.nsg13_lv_pmos[ids]
meas tran vout_avg   avg v(vout)        from=15m to=20m
meas tran vcore_avg  avg v(xdut.vcore)  from=15m to=20m
meas tran vgs3_avg   avg vgs3           from=15m to=20m
meas tran idd_avg    avg i(vsup)        from=15m to=20m
meas tran ib_avg     avg ib             from=15m to=20m
let follow_mv = abs(vout_avg - vcore_avg) * 1000
let vout_mv   = vout_avg * 1000
let vcore_mv  = vcore_avg * 1000
let vgs3_mv   = vgs3_avg * 1000
let idd_na    = -idd_avg * 1e9
let ib_na     = ib_avg * 1e9
print follow_mv vout_mv vcore_mv vgs3_mv idd_na ib_na
.endc
.end
