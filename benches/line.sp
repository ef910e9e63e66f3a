line: output against supply from 1.08 to 1.32 V
* ==============================================================================
* line.sp  line sensitivity at the nominal code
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
cadc   vout  0  0.2p
xadcin vadc  0  vdd  adc_input

.control
save v(vout) @n.xdut_ib.xrep.nsg13_lv_pmos[ids]
dc vsup 1.08 1.32 0.01
let ib = @n.xdut_ib.xrep.nsg13_lv_pmos[ids]
meas dc vout_low   find v(vout) at=1.08
meas dc vout_mid   find v(vout) at=1.2
meas dc vout_high  find v(vout) at=1.32
meas dc ib_low     find ib at=1.08
meas dc ib_high    find ib at=1.32
let ls_pct_per_v = abs(vout_high - vout_low) / (vout_mid * 0.24) * 100
let ib_swing_pct = abs(ib_high - ib_low) / ib_low * 100
print ls_pct_per_v ib_swing_pct

* both ends go to the bias guard
let ib_na = ib_low * 1e9
print ib_na
let ib_na = ib_high * 1e9
print ib_na
.endc
.end
