cvcore: capacitance at the core node at three trim codes
* ==============================================================================
* cvcore.sp  C_vcore from the admittance at 100 Hz
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supply and three copies of the reference
* ------------------------------------------------------------------------------
* The blocks and loads of vref_top are placed here so that vcore is a net of
* the deck.
* Each copy takes 1 A of AC current into vcore, so C = Im(1/v) / (2 pi f).
vsup   supply  0    {vdd}
rsup   supply  vdd  10

xpins_low  vdd  tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  trim_pins  code=0
xcore_low  vdd  vc_low  0  vref_core
xtrim_low  vdd  vc_low  0  tl3 tl2 tl1 tl0 bl3 bl2 bl1 bl0  vref_trim
xbias_low  vdd  0  ibn_low  vref_bias
xbias_low_ib  vdd  ibn_low  ib_sense
xbuf_low   vdd  0  vc_low  vout_low  vout_low  ibn_low  vref_buf
xadc_low   vdd  0  vout_low  fb_low  fb_low  vadc_low  ibn_low  adc_low  vref_adc
xloads_low  vc_low  ibn_low  vout_low  vadc_low  0  vref_loads
xadcin_low  vadc_low  0  vdd  adc_input
iac_low    0  vc_low  dc 0  ac 1

xpins_nom  vdd  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  trim_pins  code={nominal}
xcore_nom  vdd  vc_nom  0  vref_core
xtrim_nom  vdd  vc_nom  0  tn3 tn2 tn1 tn0 bn3 bn2 bn1 bn0  vref_trim
xbias_nom  vdd  0  ibn_nom  vref_bias
xbias_nom_ib  vdd  ibn_nom  ib_sense
xbuf_nom   vdd  0  vc_nom  vout_nom  vout_nom  ibn_nom  vref_buf
xadc_nom   vdd  0  vout_nom  fb_nom  fb_nom  vadc_nom  ibn_nom  adc_low  vref_adc
xloads_nom  vc_nom  ibn_nom  vout_nom  vadc_nom  0  vref_loads
xadcin_nom  vadc_nom  0  vdd  adc_input
iac_nom    0  vc_nom  dc 0  ac 1

xpins_high  vdd  th3 th2 th1 th0 bh3 bh2 bh1 bh0  trim_pins  code=255
xcore_high  vdd  vc_high  0  vref_core
xtrim_high  vdd  vc_high  0  th3 th2 th1 th0 bh3 bh2 bh1 bh0  vref_trim
xbias_high  vdd  0  ibn_high  vref_bias
xbias_high_ib  vdd  ibn_high  ib_sense
xbuf_high   vdd  0  vc_high  vout_high  vout_high  ibn_high  vref_buf
xadc_high   vdd  0  vout_high  fb_high  fb_high  vadc_high  ibn_high  adc_low  vref_adc
xloads_high  vc_high  ibn_high  vout_high  vadc_high  0  vref_loads
xadcin_high  vadc_high  0  vdd  adc_input
iac_high    0  vc_high  dc 0  ac 1

* adc_en low from the ADC controller, shared by every copy
radc_low  adc_low  0  10k

.control
save v(vc_low) v(vc_nom) v(vc_high)
+ @n.xbias_low_ib.xrep.nsg13_lv_pmos[ids] @n.xbias_nom_ib.xrep.nsg13_lv_pmos[ids] @n.xbias_high_ib.xrep.nsg13_lv_pmos[ids]
op
let vcore_low_mv = v(vc_low) * 1000
print vcore_low_mv
let ib_na = @n.xbias_low_ib.xrep.nsg13_lv_pmos[ids] * 1e9
print ib_na
let ib_na = @n.xbias_nom_ib.xrep.nsg13_lv_pmos[ids] * 1e9
print ib_na
let ib_na = @n.xbias_high_ib.xrep.nsg13_lv_pmos[ids] * 1e9
print ib_na
ac lin 1 100 100
let cvcore_low_pf     = imag(1 / v(vc_low)) / (2 * pi * 100) * 1e12
let cvcore_nominal_pf = imag(1 / v(vc_nom)) / (2 * pi * 100) * 1e12
let cvcore_high_pf    = imag(1 / v(vc_high)) / (2 * pi * 100) * 1e12
print cvcore_low_pf cvcore_nominal_pf cvcore_high_pf
.endc
.end
