codestep: settling of vout after a trim code change on a powered part
* ==============================================================================
* codestep.sp  vout settling after trim code steps while powered
* ==============================================================================
.include ../cells/vref_top.spice
.include fixture.inc

* ------------------------------------------------------------------------------
* Code-stepping trim pins
* ------------------------------------------------------------------------------
* Each pin is a CMOS level from a 10 kOhm driver that follows the supply, as
* trim_pins gives, and moves from its bit of code before to its bit of code
* after as edge rises from 0 to 1. code is 16 * tcode + bcode. The drivers
* follow the source ahead of the 10 Ohm supply resistor: behind it, the eight
* copies' drivers fed their own gate charge back into vdd at the edge, and the
* transient stopped there at fs_hot with "timestep too small" on vdd.
* ngspice expands each parameter of a B-source line on its own, without
* brackets around the whole brace, so every brace below holds one parameter.
.subckt code_pins vdd edge tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0 before=0 after=0
.param bit7a = {floor(before/128) - 2*floor(before/256)}
.param bit6a = {floor(before/64)  - 2*floor(before/128)}
.param bit5a = {floor(before/32)  - 2*floor(before/64)}
.param bit4a = {floor(before/16)  - 2*floor(before/32)}
.param bit3a = {floor(before/8)   - 2*floor(before/16)}
.param bit2a = {floor(before/4)   - 2*floor(before/8)}
.param bit1a = {floor(before/2)   - 2*floor(before/4)}
.param bit0a = {before            - 2*floor(before/2)}
.param bit7b = {floor(after/128)  - 2*floor(after/256)}
.param bit6b = {floor(after/64)   - 2*floor(after/128)}
.param bit5b = {floor(after/32)   - 2*floor(after/64)}
.param bit4b = {floor(after/16)   - 2*floor(after/32)}
.param bit3b = {floor(after/8)    - 2*floor(after/16)}
.param bit2b = {floor(after/4)    - 2*floor(after/8)}
.param bit1b = {floor(after/2)    - 2*floor(after/4)}
.param bit0b = {after             - 2*floor(after/2)}
btmod3  drive7  0  v = v(vdd) * ({bit7a} * (1 - v(edge)) + {bit7b} * v(edge))
btmod2  drive6  0  v = v(vdd) * ({bit6a} * (1 - v(edge)) + {bit6b} * v(edge))
btmod1  drive5  0  v = v(vdd) * ({bit5a} * (1 - v(edge)) + {bit5b} * v(edge))
btmod0  drive4  0  v = v(vdd) * ({bit4a} * (1 - v(edge)) + {bit4b} * v(edge))
bbmod3  drive3  0  v = v(vdd) * ({bit3a} * (1 - v(edge)) + {bit3b} * v(edge))
bbmod2  drive2  0  v = v(vdd) * ({bit2a} * (1 - v(edge)) + {bit2b} * v(edge))
bbmod1  drive1  0  v = v(vdd) * ({bit1a} * (1 - v(edge)) + {bit1b} * v(edge))
bbmod0  drive0  0  v = v(vdd) * ({bit0a} * (1 - v(edge)) + {bit0b} * v(edge))
rtmod3  drive7  tmod3  10k
rtmod2  drive6  tmod2  10k
rtmod1  drive5  tmod1  10k
rtmod0  drive4  tmod0  10k
rbmod3  drive3  bmod3  10k
rbmod2  drive2  bmod2  10k
rbmod1  drive1  bmod1  10k
rbmod0  drive0  bmod0  10k
.ends code_pins

* ------------------------------------------------------------------------------
* Supply and code edge
* ------------------------------------------------------------------------------
* No operating point is solved at the full supply: eight copies of the drawn
* cells fail gmin and source stepping there at slow_cold and fs_hot, and the
* transient fallback then stops. The supply rises from zero in 10 us, every
* copy settles at its first code for 30 ms, and its pins move to the second
* code in 1 us from 30 ms. The settled output at the first code is the mean
* over the millisecond before the edge, at the second code the mean over the
* last millisecond of the record, 40 ms after the edge.
vsup   supply  0    pwl(0 0 10u {vdd})
rsup   supply  vdd  10
vedge  edge    0    pwl(0 0 30m 0 30.001m 1)

* ------------------------------------------------------------------------------
* Units under test
* ------------------------------------------------------------------------------
* Every switch on and off (0 and 255), the largest V_R change (15 and 240),
* a single bit on after the longest time floating (8 and 128), and the two
* steps of design review finding R17 (0 to 15, and 7 to 8 for a small final
* change).
xpins_0to255   supply  edge  t3_0to255 t2_0to255 t1_0to255 t0_0to255 b3_0to255 b2_0to255 b1_0to255 b0_0to255  code_pins  before=0 after=255
x0to255  vdd  0  vout_0to255  vadc_0to255  adc_low  t3_0to255 t2_0to255 t1_0to255 t0_0to255 b3_0to255 b2_0to255 b1_0to255 b0_0to255  vref_top
x0to255_ib  vdd  x0to255.ibn  ib_sense
cadc_0to255    vout_0to255   0  0.2p
xadcin_0to255  vadc_0to255  0  vdd  adc_input
xpins_255to0   supply  edge  t3_255to0 t2_255to0 t1_255to0 t0_255to0 b3_255to0 b2_255to0 b1_255to0 b0_255to0  code_pins  before=255 after=0
x255to0  vdd  0  vout_255to0  vadc_255to0  adc_low  t3_255to0 t2_255to0 t1_255to0 t0_255to0 b3_255to0 b2_255to0 b1_255to0 b0_255to0  vref_top
x255to0_ib  vdd  x255to0.ibn  ib_sense
cadc_255to0    vout_255to0   0  0.2p
xadcin_255to0  vadc_255to0  0  vdd  adc_input
xpins_15to240  supply  edge  t3_15to240 t2_15to240 t1_15to240 t0_15to240 b3_15to240 b2_15to240 b1_15to240 b0_15to240  code_pins  before=15 after=240
x15to240  vdd  0  vout_15to240  vadc_15to240  adc_low  t3_15to240 t2_15to240 t1_15to240 t0_15to240 b3_15to240 b2_15to240 b1_15to240 b0_15to240  vref_top
x15to240_ib  vdd  x15to240.ibn  ib_sense
cadc_15to240   vout_15to240  0  0.2p
xadcin_15to240  vadc_15to240  0  vdd  adc_input
xpins_240to15  supply  edge  t3_240to15 t2_240to15 t1_240to15 t0_240to15 b3_240to15 b2_240to15 b1_240to15 b0_240to15  code_pins  before=240 after=15
x240to15  vdd  0  vout_240to15  vadc_240to15  adc_low  t3_240to15 t2_240to15 t1_240to15 t0_240to15 b3_240to15 b2_240to15 b1_240to15 b0_240to15  vref_top
x240to15_ib  vdd  x240to15.ibn  ib_sense
cadc_240to15   vout_240to15  0  0.2p
xadcin_240to15  vadc_240to15  0  vdd  adc_input
xpins_0to8     supply  edge  t3_0to8 t2_0to8 t1_0to8 t0_0to8 b3_0to8 b2_0to8 b1_0to8 b0_0to8  code_pins  before=0 after=8
x0to8  vdd  0  vout_0to8  vadc_0to8  adc_low  t3_0to8 t2_0to8 t1_0to8 t0_0to8 b3_0to8 b2_0to8 b1_0to8 b0_0to8  vref_top
x0to8_ib  vdd  x0to8.ibn  ib_sense
cadc_0to8      vout_0to8     0  0.2p
xadcin_0to8  vadc_0to8  0  vdd  adc_input
xpins_0to128   supply  edge  t3_0to128 t2_0to128 t1_0to128 t0_0to128 b3_0to128 b2_0to128 b1_0to128 b0_0to128  code_pins  before=0 after=128
x0to128  vdd  0  vout_0to128  vadc_0to128  adc_low  t3_0to128 t2_0to128 t1_0to128 t0_0to128 b3_0to128 b2_0to128 b1_0to128 b0_0to128  vref_top
x0to128_ib  vdd  x0to128.ibn  ib_sense
cadc_0to128    vout_0to128   0  0.2p
xadcin_0to128  vadc_0to128  0  vdd  adc_input
xpins_0to15    supply  edge  t3_0to15 t2_0to15 t1_0to15 t0_0to15 b3_0to15 b2_0to15 b1_0to15 b0_0to15  code_pins  before=0 after=15
x0to15  vdd  0  vout_0to15  vadc_0to15  adc_low  t3_0to15 t2_0to15 t1_0to15 t0_0to15 b3_0to15 b2_0to15 b1_0to15 b0_0to15  vref_top
x0to15_ib  vdd  x0to15.ibn  ib_sense
cadc_0to15     vout_0to15    0  0.2p
xadcin_0to15  vadc_0to15  0  vdd  adc_input
xpins_7to8     supply  edge  t3_7to8 t2_7to8 t1_7to8 t0_7to8 b3_7to8 b2_7to8 b1_7to8 b0_7to8  code_pins  before=7 after=8
x7to8  vdd  0  vout_7to8  vadc_7to8  adc_low  t3_7to8 t2_7to8 t1_7to8 t0_7to8 b3_7to8 b2_7to8 b1_7to8 b0_7to8  vref_top
x7to8_ib  vdd  x7to8.ibn  ib_sense
cadc_7to8      vout_7to8     0  0.2p
xadcin_7to8  vadc_7to8  0  vdd  adc_input

* adc_en low from the ADC controller, shared by every copy
radc_low  adc_low  0  10k

.control
save v(vout_0to255) v(vout_255to0) v(vout_15to240) v(vout_240to15) v(vout_0to8) v(vout_0to128) v(vout_0to15) v(vout_7to8)
+ @n.x0to255_ib.xrep.nsg13_lv_pmos[ids]
+ @n.x255to0_ib.xrep.nsg13_lv_pmos[ids]
+ @n.x15to240_ib.xrep.nsg13_lv_pmos[ids]
+ @n.x240to15_ib.xrep.nsg13_lv_pmos[ids]
+ @n.x0to8_ib.xrep.nsg13_lv_pmos[ids]
+ @n.x0to128_ib.xrep.nsg13_lv_pmos[ids]
+ @n.x0to15_ib.xrep.nsg13_lv_pmos[ids]
+ @n.x7to8_ib.xrep.nsg13_lv_pmos[ids]

* power-up, 30 ms at the first code, then 40 ms at the second, twice the
* production wait. Steps grow to 200 us where every output is still.
tran 20u 70m 0 200u
set wr_singlescale
set wr_vecnames
wrdata codestep_0to255.dat   v(vout_0to255)
wrdata codestep_255to0.dat   v(vout_255to0)
wrdata codestep_15to240.dat  v(vout_15to240)
wrdata codestep_240to15.dat  v(vout_240to15)
wrdata codestep_0to8.dat     v(vout_0to8)
wrdata codestep_0to128.dat   v(vout_0to128)
wrdata codestep_0to15.dat    v(vout_0to15)
wrdata codestep_7to8.dat     v(vout_7to8)

* settled outputs before the edge and at the end of the record
meas tran before_0to255   avg v(vout_0to255) from=29m to=30m
meas tran after_0to255    avg v(vout_0to255) from=69m to=70m
meas tran before_255to0   avg v(vout_255to0) from=29m to=30m
meas tran after_255to0    avg v(vout_255to0) from=69m to=70m
meas tran before_15to240  avg v(vout_15to240) from=29m to=30m
meas tran after_15to240   avg v(vout_15to240) from=69m to=70m
meas tran before_240to15  avg v(vout_240to15) from=29m to=30m
meas tran after_240to15   avg v(vout_240to15) from=69m to=70m
meas tran before_0to8     avg v(vout_0to8) from=29m to=30m
meas tran after_0to8      avg v(vout_0to8) from=69m to=70m
meas tran before_0to128   avg v(vout_0to128) from=29m to=30m
meas tran after_0to128    avg v(vout_0to128) from=69m to=70m
meas tran before_0to15    avg v(vout_0to15) from=29m to=30m
meas tran after_0to15     avg v(vout_0to15) from=69m to=70m
meas tran before_7to8     avg v(vout_7to8) from=29m to=30m
meas tran after_7to8      avg v(vout_7to8) from=69m to=70m
let before_0to255_mv   = before_0to255 * 1000
let after_0to255_mv    = after_0to255 * 1000
let before_255to0_mv   = before_255to0 * 1000
let after_255to0_mv    = after_255to0 * 1000
let before_15to240_mv  = before_15to240 * 1000
let after_15to240_mv   = after_15to240 * 1000
let before_240to15_mv  = before_240to15 * 1000
let after_240to15_mv   = after_240to15 * 1000
let before_0to8_mv     = before_0to8 * 1000
let after_0to8_mv      = after_0to8 * 1000
let before_0to128_mv   = before_0to128 * 1000
let after_0to128_mv    = after_0to128 * 1000
let before_0to15_mv    = before_0to15 * 1000
let after_0to15_mv     = after_0to15 * 1000
let before_7to8_mv     = before_7to8 * 1000
let after_7to8_mv      = after_7to8 * 1000
print before_0to255_mv before_255to0_mv before_15to240_mv before_240to15_mv
print before_0to8_mv before_0to128_mv before_0to15_mv before_7to8_mv
print after_0to255_mv after_255to0_mv after_15to240_mv after_240to15_mv
print after_0to8_mv after_0to128_mv after_0to15_mv after_7to8_mv

* bias at the end of the record
meas tran ib_end_0to255 find @n.x0to255_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_0to255 * 1e9
print ib_na
meas tran ib_end_255to0 find @n.x255to0_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_255to0 * 1e9
print ib_na
meas tran ib_end_15to240 find @n.x15to240_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_15to240 * 1e9
print ib_na
meas tran ib_end_240to15 find @n.x240to15_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_240to15 * 1e9
print ib_na
meas tran ib_end_0to8 find @n.x0to8_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_0to8 * 1e9
print ib_na
meas tran ib_end_0to128 find @n.x0to128_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_0to128 * 1e9
print ib_na
meas tran ib_end_0to15 find @n.x0to15_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_0to15 * 1e9
print ib_na
meas tran ib_end_7to8 find @n.x7to8_ib.xrep.nsg13_lv_pmos[ids] at=70m
let ib_na = ib_end_7to8 * 1e9
print ib_na
.endc
.end
