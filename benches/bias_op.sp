bias_op: bias current of vref_bias on the vref_buf load, operating point
* ==============================================================================
* bias_op.sp  expected bias current for the bias guard
* ==============================================================================
.include fixture.inc

* ------------------------------------------------------------------------------
* Supply and input
* ------------------------------------------------------------------------------
vsup   supply  0    {vdd}
rsup   supply  vdd  10
vin    input   0    0.175
rin    input   inp  10k

* ------------------------------------------------------------------------------
* Bias on both followers, the buffer in unity gain on its 2 pF load
* ------------------------------------------------------------------------------
xbias  vdd  0  ibn  vref_bias
xbias_ib  vdd  ibn  ib_sense
xbuf   vdd  0  inp  out  out  ibn  vref_buf
xadc   vdd  0  out  fb  fb  vadc  ibn  adc_low  vref_adc
radc   adc_low  0  10k

.control
save v(out) @n.xbias_ib.xrep.nsg13_lv_pmos[ids]
op
let ib_na  = @n.xbias_ib.xrep.nsg13_lv_pmos[ids] * 1e9
let out_mv = v(out) * 1000
print ib_na out_mv
.endc
.end
