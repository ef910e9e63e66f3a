idd: total supply current at codes 0, nominal and 255, idle transient
* ==============================================================================
* idd.sp  supply current after settling
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* One supply for each copy, so that each copy's current can be read.
vsup_low      supply_low      0  {vdd}
rsup_low      supply_low      vdd_low      10
vsup_nominal  supply_nominal  0  {vdd}
rsup_nominal  supply_nominal  vdd_nominal  10
vsup_high     supply_high     0  {vdd}
rsup_high     supply_high     vdd_high     10

* ------------------------------------------------------------------------------
* Units under test
* ------------------------------------------------------------------------------
* Lowest current (0), nominal, and every trim unit on (255), adc_en low.
xpins_low      vdd_low      tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  trim_pins  code=0
xlow           vdd_low      0  vout_low      vadc_low      adc_low  tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  vref_top
xlow_ib        vdd_low      xlow.ibn      ib_sense
xpins_nominal  vdd_nominal  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  trim_pins  code={nominal}
xnominal       vdd_nominal  0  vout_nominal  vadc_nominal  adc_low  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  vref_top
xnominal_ib    vdd_nominal  xnominal.ibn  ib_sense
xpins_high     vdd_high     th3 th2 th1 th0 bh3 bh2 bh1 bh0  trim_pins  code=255
xhigh          vdd_high     0  vout_high     vadc_high     adc_low  th3 th2 th1 th0 bh3 bh2 bh1 bh0  vref_top
xhigh_ib       vdd_high     xhigh.ibn     ib_sense

* adc_en low from the ADC controller, shared by every copy
radc_low  adc_low  0  10k

* sensor front end on vout, idle ADC input on vadc
cfront_low      vout_low      0  0.2p
cfront_nominal  vout_nominal  0  0.2p
cfront_high     vout_high     0  0.2p
xadcin_low      vadc_low      0  vdd_low      adc_input
xadcin_nominal  vadc_nominal  0  vdd_nominal  adc_input
xadcin_high     vadc_high     0  vdd_high     adc_input

.control
save i(vsup_low) i(vsup_nominal) i(vsup_high) @n.xnominal_ib.xrep.nsg13_lv_pmos[ids]
* settled currents, averaged over the last 10 ms, in steps of up to 200 us
tran 10u 20m 0 200u
meas tran low_idd      avg i(vsup_low)      from=10m to=20m
meas tran nominal_idd  avg i(vsup_nominal)  from=10m to=20m
meas tran high_idd     avg i(vsup_high)     from=10m to=20m
meas tran ib_avg       avg @n.xnominal_ib.xrep.nsg13_lv_pmos[ids]  from=10m to=20m

* idd_na is the nominal code's, idd_worst_na the largest of the three
let idd_na      = -nominal_idd * 1e9
let idd_low_na  = -low_idd * 1e9
let idd_high_na = -high_idd * 1e9
let idd_worst_na = idd_na
let idd_worst_na = idd_worst_na + (idd_low_na gt idd_worst_na) * (idd_low_na - idd_worst_na)
let idd_worst_na = idd_worst_na + (idd_high_na gt idd_worst_na) * (idd_high_na - idd_worst_na)
let ib_na = ib_avg * 1e9
print idd_na idd_low_na idd_high_na idd_worst_na ib_na
.endc
.end
