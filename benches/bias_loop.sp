bias_loop: bias loop gain at ibn, the bias diode's admittance read from a copy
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
* The loop runs from the bias diode through xmirror and xout back to ibn, all
* inside the drawn vref_bias, whose port ibn carries xout's drain, the diode
* and xmirror's gate at once, so no voltage break exists. Each side of ibn is
* driven through 1 F instead. The bias side's admittance holds the diode and
* the loop path together, so the diode's own admittance is read from an exact
* copy held at ibn's voltage through ideal buffers, and moved to the load side.
* The loop gain is L = -(Y_bias - Y_diode) / (Y_followers + Y_diode), whose
* critical point is +1. The 1e18 H that closes the DC loop stays 1e7 above the
* 30 to 300 MOhm of the diode down to 1 mHz, so both sides are swept at once.
xcore  vdd  vcore  0  vref_core
xtrim  vdd  vcore  0  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim
xbias  vdd  0  ibn_bias  vref_bias
xbias_ib  vdd  ibn_bias  ib_sense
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

* copy of the bias diode, gate and drain through vdiode
erail         rail         0         vdd       0  1
ecopy         copy         0         ibn_bias  0  1
vdiode        copy         diode     0
xdiode        diode        diode     rail      rail  sg13_lv_pmos  w=1u  l=10u  ng=1

.control
save v(ibn_bias) v(ibn_buf) i(vinject_bias) i(vinject_buf) i(vdiode) @n.xbias_ib.xrep.nsg13_lv_pmos[ids]
op
let ib_na = @n.xbias_ib.xrep.nsg13_lv_pmos[ids] * 1e9
print ib_na

ac dec 40 1m 10meg
* admittances as currents leaving each node
let y_bias  = -i(vinject_bias) / v(ibn_bias)
let y_buf   = -i(vinject_buf) / v(ibn_buf)
let y_diode = i(vdiode) / v(ibn_bias)
let loop    = -(y_bias - y_diode) / (y_buf + y_diode)
let loop_mag = mag(loop)

let loop_peak = vecmax(loop_mag)
let loop_dc   = loop_mag[0]
let loop_margin_db = -20 * log10(loop_peak)
print loop_peak loop_dc loop_margin_db
.endc
.end
