adc_dc: ADC output against vout, and the output impedances, at the nominal code
* ==============================================================================
* adc_dc.sp  follower error and DC load of vout and vadc
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supply, pins and unit under test
* ------------------------------------------------------------------------------
* adc_en follows the supply through the gain of een, so one run holds both
* modes. iadc and iout are the DC loads of a readout, swept from 0. Past the
* load that moves an output by 0.1% it collapses, and those sweep points may
* need ngspice's transient fallback; only the first crossing is read.
vsup   supply  0    {vdd}
rsup   supply  vdd  10
xpins  vdd  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  trim_pins  code={nominal}
een    en_drive  0  vdd  0  1
ren    en_drive  adc_en  10k
xdut   vdd  0  vout  vadc  adc_en  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_top
xdut_ib  vdd  xdut.ibn  ib_sense
cadc   vout  0  0.2p
xadcin vadc  0  vdd  adc_input
iadc   vadc  0  dc 0
iout   vout  0  dc 0

.control
save v(vout) v(vadc) @n.xdut_ib.xrep.nsg13_lv_pmos[ids]
op
let ib_na = @n.xdut_ib.xrep.nsg13_lv_pmos[ids] * 1e9
print ib_na

* adc_en high, load on vadc
dc iadc 0 2n 2p
meas dc vadc_on find v(vadc) at=0
meas dc vout_on find v(vout) at=0
meas dc drop_on find v(vadc) at=100p
let edge_on = 0.999 * vadc_on
meas dc load_on when v(vadc)=edge_on fall=1
let offset_mv = (vadc_on - vout_on) * 1000
let follow_mv = abs(offset_mv)
let zout_on_mohm = (vadc_on - drop_on) / 100p / 1e6
let load_on_pa = load_on * 1e12
print offset_mv follow_mv zout_on_mohm load_on_pa

* adc_en low, load on vadc
alter een gain=0
dc iadc 0 40n 20p
meas dc vadc_off find v(vadc) at=0
meas dc vout_off find v(vout) at=0
meas dc drop_off find v(vadc) at=100p
let edge_off = 0.999 * vadc_off
meas dc load_off when v(vadc)=edge_off fall=1
let off_follow_mv = abs(vadc_off - vout_off) * 1000
let zout_off_mohm = (vadc_off - drop_off) / 100p / 1e6
let load_off_pa = load_off * 1e12
print off_follow_mv zout_off_mohm load_off_pa

* adc_en low, current into vadc
dc iadc 0 -10n -10p
meas dc vadc_in find v(vadc) at=0
let edge_in = 1.001 * vadc_in
meas dc load_in when v(vadc)=edge_in rise=1
let load_in_pa = abs(load_in) * 1e12
print load_in_pa

* load on vout
dc iout 0 100p 0.05p
meas dc vout_free find v(vout) at=0
meas dc drop_vout find v(vout) at=10p
let edge_vout = 0.999 * vout_free
meas dc load_vout when v(vout)=edge_vout fall=1
let zout_vout_mohm = (vout_free - drop_vout) / 10p / 1e6
let load_vout_pa = load_vout * 1e12
print zout_vout_mohm load_vout_pa
.endc
.end
