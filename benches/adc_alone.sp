adc_alone: vref_adc alone, vadc against a held input with adc_en high
* ==============================================================================
* adc_alone.sp  follower error of vref_adc on its own bias
* ==============================================================================
.include ../cells/vref_bias.spice
.include fixture.inc

* ------------------------------------------------------------------------------
* Supply, pins and unit under test
* ------------------------------------------------------------------------------
* inp comes through 10 kOhm as from the buffer's output, and fb is tied to inn
* as in vref_top. The ADC's sampling input sits idle on out, track low and
* reset high.
vsup    supply  0    {vdd}
rsup    supply  vdd  10
vhold   held    0    0.175
rhold   held    inp  10k
xbias   vdd  0  ibn  vref_bias
xen     vdd  adc_en  adc_pin  level=1
xdut    vdd  0  inp  fb  fb  out  ibn  adc_en  vref_adc
xadcin  out  0  vdd  adc_input
xib     vdd  ibn  ib_sense

.control
save v(inp) v(out) @n.xib.xrep.nsg13_lv_pmos[ids]
* With the default Newton limits, gmin and source stepping failed at slow_cold
* and ngspice's transient fallback left the bias in a false state at 37 nA.
* With these limits gmin stepping finds the true point.
option itl1=500 itl2=500
op
let ib_na = @n.xib.xrep.nsg13_lv_pmos[ids] * 1e9
let adc_error_mv = abs(v(out) - v(inp)) * 1000
print ib_na adc_error_mv
.endc
.end
