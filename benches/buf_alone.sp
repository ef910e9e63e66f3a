buf_alone: vref_buf on its own 2 pF with the loop broken at the inverting input
* ==============================================================================
* buf_alone.sp  phase margin of the buffer alone on vref_bias
* ==============================================================================
.include ../cells/vref_bias.spice
.include ../cells/vref_buf.spice
.include fixture.inc

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------
vsup   supply  0    {vdd}
rsup   supply  vdd  10
xbias  vdd  0  ibn  vref_bias
xbias_ib  vdd  ibn  ib_sense
vin    in   0    0.175
rin    in   inp  10k

* ------------------------------------------------------------------------------
* Buffer with its feedback opened
* ------------------------------------------------------------------------------
* The loop is closed for DC through 1e18 H and driven for AC through 1 F at inn.
xdut   vdd  0  inp  inn  out  ibn  vref_buf

lbreak  out    inn  1e18
cinject inject inn  1
vinject inject 0    dc 0 ac 1

.control
save v(out) v(inn) @n.xbias_ib.xrep.nsg13_lv_pmos[ids]
op
let ib_na = @n.xbias_ib.xrep.nsg13_lv_pmos[ids] * 1e9
let out_mv = v(out) * 1000
print ib_na out_mv
ac dec 40 1 10meg
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_db   find loop_db at=1
meas ac ugf_hz    when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
