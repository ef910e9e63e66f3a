offset: buffer input offset at the nominal code
* ==============================================================================
* offset.sp  buffered output minus core node, one mismatch sample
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
save v(vout) v(xdut.vcore) @n.xdut_ib.xrep.nsg13_lv_pmos[ids]
op
let offset_mv = (v(vout) - v(xdut.vcore)) * 1000
let ib_na = @n.xdut_ib.xrep.nsg13_lv_pmos[ids] * 1e9
print offset_mv ib_na
.endc
.end
