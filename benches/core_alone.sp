core_alone: vref_core alone on the supply, operating point and 0 to 70 C
* ==============================================================================
* core_alone.sp  core node and untrimmed TC of vref_core alone
* ==============================================================================
.include ../cells/vref_core.spice

* ------------------------------------------------------------------------------
* Supply and unit under test
* ------------------------------------------------------------------------------
vsup   supply  0    {vdd}
rsup   supply  vdd  10
xdut   vdd  vcore  0  vref_core

.control
save v(vcore)
op
let vcore_mv = v(vcore) * 1000
print vcore_mv

* end-point TC over 0 to 70 C, the range that the trim must null
dc temp 0 70 70
let cold = v(vcore)[0]
let hot  = v(vcore)[1]
let core_tc_ppm_per_c = abs(hot - cold) / ((hot + cold) / 2) / 70 * 1e6
print core_tc_ppm_per_c
.endc
.end
