trim_alone: vref_trim with every bit off and the core node held
* ==============================================================================
* trim_alone.sp  current drawn from the core node, all bits off
* ==============================================================================
.include ../cells/vref_trim.spice
.include fixture.inc

* ------------------------------------------------------------------------------
* Supply, pins and core node
* ------------------------------------------------------------------------------
vsup   supply  0      {vdd}
rsup   supply  vdd    10
vhold  vcore   0      0.175
xpins  vdd  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  trim_pins  code=0
xdut   vdd  vcore  0  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim

.control
save i(vhold)
op
let off_leak_fa = abs(i(vhold)) * 1e15
print off_leak_fa
.endc
.end
