* ==============================================================================
* fixture.inc  trim pin drivers for the testbenches
* ==============================================================================

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
* Each pin is a CMOS level from a 10 kOhm driver that follows the supply, so a
* pin sits at its rail from power-up as the product requires. code is
* 16 * tcode + bcode.
.subckt trim_pins vdd tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0 code=0
etmod3  drive7  0  vdd  0  {floor(code/128) - 2*floor(code/256)}
etmod2  drive6  0  vdd  0  {floor(code/64)  - 2*floor(code/128)}
etmod1  drive5  0  vdd  0  {floor(code/32)  - 2*floor(code/64)}
etmod0  drive4  0  vdd  0  {floor(code/16)  - 2*floor(code/32)}
ebmod3  drive3  0  vdd  0  {floor(code/8)   - 2*floor(code/16)}
ebmod2  drive2  0  vdd  0  {floor(code/4)   - 2*floor(code/8)}
ebmod1  drive1  0  vdd  0  {floor(code/2)   - 2*floor(code/4)}
ebmod0  drive0  0  vdd  0  {code            - 2*floor(code/2)}
rtmod3  drive7  tmod3  10k
rtmod2  drive6  tmod2  10k
rtmod1  drive5  tmod1  10k
rtmod0  drive4  tmod0  10k
rbmod3  drive3  bmod3  10k
rbmod2  drive2  bmod2  10k
rbmod1  drive1  bmod1  10k
rbmod0  drive0  bmod0  10k
.ends trim_pins
