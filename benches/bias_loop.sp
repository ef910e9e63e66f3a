bias_loop: bias loop gain with ibn split between vref_bias and vref_buf
* ==============================================================================
* bias_loop.sp  loop gain of the self-biased tunnelling generator
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supply and trim pins
* ------------------------------------------------------------------------------
vsup   supply  0    {vdd}
rsup   supply  vdd  10
xpins  vdd  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  trim_pins  code={nominal}

* ------------------------------------------------------------------------------
* The blocks of vref_top, with ibn split
* ------------------------------------------------------------------------------
* ibn is the only net of the bias loop outside a cell, so the loop is opened
* there. The bias port carries both the drain of xout and the gate of xmirror,
* so no voltage break exists on it. Each side is driven through 1 F instead and
* the loop gain is L = -Y_bias / Y_buf, whose critical point is +1. The 1e18 H
* that closes the DC loop stays 1e7 above the 30 to 300 MOhm of the xm6 diode
* down to 1 mHz, so both sides are swept at once.
xcore  vdd  vcore  0  vref_core
xtrim  vdd  vcore  0  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim
xbias  vdd  0  ibn_bias  vref_bias
xbuf   vdd  0  vcore  vout  vout  ibn_buf  vref_buf
xadc   vdd  0  vout  fb  fb  vadc  ibn_buf  adc_en  vref_adc
xloads vcore  ibn_buf  vout  vadc  0  vref_loads
cadc   vout     0  0.2p
xen    vdd  adc_en  adc_pin  level=0
xadcin vadc  0  vdd  adc_input

lbreak        ibn_buf      ibn_bias  1e18
cinject_bias  inject_bias  ibn_bias  1
vinject_bias  inject_bias  0         dc 0 ac 1
cinject_buf   inject_buf   ibn_buf   1
vinject_buf   inject_buf   0         dc 0 ac 1

.control
save v(ibn_bias) v(ibn_buf) i(vinject_bias) i(vinject_buf) @n.xbias.xout.nsg13_lv_nmos[ids]
op
let ib_na = @n.xbias.xout.nsg13_lv_nmos[ids] * 1e9
print ib_na

ac dec 40 1m 10meg
let y_bias = i(vinject_bias) / v(ibn_bias)
let y_buf  = i(vinject_buf) / v(ibn_buf)
let loop   = -y_bias / y_buf
let loop_mag = mag(loop)

let loop_peak = vecmax(loop_mag)
let loop_dc   = loop_mag[0]
let loop_margin_db = -20 * log10(loop_peak)
print loop_peak loop_dc loop_margin_db
.endc
.end
