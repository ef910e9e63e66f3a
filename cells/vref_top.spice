* ==============================================================================
* vref_top.spice  trimmed 2T reference with bias and output buffers
* ==============================================================================
.subckt vref_top vdd vss vout vadc adc_en tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0

* ------------------------------------------------------------------------------
* Core and trim array
* ------------------------------------------------------------------------------
xcore  vdd  vcore  vss  vref_core
xtrim  vdd  vcore  vss  tmod3 tmod2 tmod1 tmod0 bmod3 bmod2 bmod1 bmod0  vref_trim

* ------------------------------------------------------------------------------
* Bias and buffers
* ------------------------------------------------------------------------------
* vout serves the sensor front end. The ADC follower copies vout onto vadc, so
* the sampling input never loads vout or vcore.
xbias  vdd  vss  ibn  vref_bias
xbuf   vdd  vss  vcore  vout  vout  ibn  vref_buf
xadc   vdd  vss  vout  fb  fb  vadc  ibn  adc_en  vref_adc

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xloads  vcore  ibn  vout  vadc  vss  vref_loads

.ends vref_top

* ==============================================================================
* Estimated wire and well loads of vref_top
* ==============================================================================
* Benches that open a loop place the blocks of vref_top themselves and take
* their loads from here, so every bench sees the same estimates.
.subckt vref_loads vcore ibn vout vadc vss

* vref_core and vref_trim are drawn, and their extraction holds their wiring
* but no n-well to substrate capacitance. The wells of the 27 bottom units
* (4.5 fF each as drawn) are therefore lumped on vcore. An off trim bit's well
* floats behind its switch, so this overstates C_vcore at low codes.
xwwell  vcore  vss  cparasitic  c=122f  $ 27 bottom-unit wells
xwcore  vcore  vss  cparasitic  c=10f   $ core to trim array and buffer input
xwibn   ibn    vss  cparasitic  c=5f    $ bias to buffer tail mirror
xwout   vout   vss  cparasitic  c=10f   $ buffer to load and pin
xwvout  vout   vss  cparasitic  c=5f    $ ADC follower input
xwvadc  vadc   vss  cparasitic  c=10f   $ ADC follower to pin

.ends vref_loads
