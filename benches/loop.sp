loop: buffer loop gain with the loop broken at the inverting input
* ==============================================================================
* loop.sp  buffer phase margin on the 2 pF load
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
* The blocks of vref_top, with the feedback opened
* ------------------------------------------------------------------------------
* vref_top ties inn to vout inside, so its blocks are placed here. The loop is
* closed for DC through 1e18 H and driven for AC through 1 F at inn.
xcore  vdd  vcore  0  vref_core
xtrim  vdd  vcore  0  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim
xbias  vdd  0  ibn  vref_bias
xbias_ib  vdd  ibn  ib_sense
xbuf   vdd  0  vcore  inn  vout  ibn  vref_buf
xadc   vdd  0  vout  fb  fb  vadc  ibn  adc_en  vref_adc
xloads vcore  ibn  vout  vadc  0  vref_loads
cadc   vout  0  0.2p
xen    vdd  adc_en  adc_pin  level=0
xadcin vadc  0  vdd  adc_input

lbreak  vout   inn  1e18
cinject inject inn  1
vinject inject 0    dc 0 ac 1

.control
save v(vout) v(inn) @n.xbias_ib.xrep.nsg13_lv_pmos[ids]
op
let ib_na = @n.xbias_ib.xrep.nsg13_lv_pmos[ids] * 1e9
print ib_na
ac dec 40 1 10meg
let loop = -v(vout) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_db   find loop_db at=1
meas ac ugf_hz    when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
