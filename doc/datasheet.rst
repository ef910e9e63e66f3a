=====================================================================
Molar-Trim: trimmed 2T voltage reference for IHP SG13G2, datasheet
=====================================================================

1. Description
==============

Molar-Trim is a trimmed voltage reference of about 177 mV for the sensor front
end and ADC of a battery-powered patch chip in IHP SG13G2. It runs from 1.08 to
1.32 V over 0 to 70 C and draws 18.6 nA at typical, or 29.6 nA while the
ADC converts at 1 kS/s. Its core is a
two-transistor reference: twelve cascoded sg13_lv_nmos units with their gates
at vss feed their subthreshold current into twelve diode-connected
sg13_hv_pmos units, and the node between them settles at the weighted
threshold difference of the two devices. Four top and four bottom trim bits
add units of weight 8, 4, 2 and 1 on either side, which sets the width ratio
and with it the temperature coefficient. A gate-tunnelling nanoampere bias
feeds a PMOS-input five-transistor OTA in unity gain, which drives the output
vout onto a 2 pF cap_cmim inside the IP for the sensor front end. A second
output, vadc, serves the ADC's sampling input: a replica-biased follower copies
vout onto it, and its enable pin adc_en raises the drive while the ADC
converts. The trim code is chosen in production from readings at two
temperatures, taken at vadc, with the help of a Python model of the reference.

The block diagram is shown below.

.. code-block:: text

    vdd ─────┬──────────────┬─────────────────┬──────────────┐
             │              │                 │              │
        ┌────┴─────┐  ┌─────┴─────┐     ┌─────┴────┐   ┌─────┴─────┐
        │vref_core │  │ vref_trim │     │vref_bias │   │ vref_buf  │
        │ 12 + 12  │  │ 8-4-2-1   │     │ gate     │──►│ hv PMOS   │── vout
        │ units,   │  │ top and   │     │ tunnel,  │ibn│ pair, hv  │   │
        │ cascoded │  │ bottom,   │     │ start-up │   │ mirror    │ ═╧═ 2 pF
        │          │  │ hv switch │     │          │   │           │
        └────┬─────┘  └─────┬─────┘     └──────────┘   └─────▲─────┘  cap_cmim
             │   vcore      │                                │
             └──────────────┴────────────────────────────────┘
                  tmod[3:0], bmod[3:0] static CMOS levels
                                                            vout
                                                  ┌──────────┴──┐
                                        adc_en ──►│  vref_adc   │── vadc
                                                  │ replica and │
                                                  │ 6 output    │
                                                  │ followers   │
                                                  └─────────────┘

vref_core and vref_trim are drawn and extracted. vref_bias, vref_buf,
vref_adc and the top level vref_top are schematic.

2. Pins
=======

The pins of vref_top are listed below.

==============  =========  ==============================================================
Pin             Type       Function
==============  =========  ==============================================================
vdd             supply     1.08 to 1.32 V
vss             ground     substrate and ground
vout            output     buffered reference for the sensor front end, 2 pF cap_cmim to vss inside the IP
vadc            output     reference for the ADC's sampling input, driven while adc_en is high
adc_en          input      1 (vdd) turns on the ADC drive, 0 (vss) holds vadc inside the follower loop
tmod3..tmod0    input      top trim bits, 1 (vdd) connects a group of 8, 4, 2 or 1 units
bmod3..bmod0    input      bottom trim bits, 1 (vdd) connects a group of 8, 4, 2 or 1 units
==============  =========  ==============================================================

3. Operating conditions
=======================

The reference is specified under the conditions listed below.

==============================  ==================  =========================================
Quantity                        Range               Note
==============================  ==================  =========================================
Supply vdd                      1.08 to 1.32 V      one regulated supply for every block
Temperature                     0 to 70 C
Load on vout                    0.2 pF              sensor front-end input, beside the internal 2 pF
Load on vadc                    0.2 pF              ADC sampling input, emptied between conversions
Conversion rate on vadc         up to 1 kS/s        20 us track time
adc_en ahead of tracking        2 ms or more        held high while the ADC converts
Trim pins and adc_en            vss or vdd          at a rail from power-up
==============================  ==================  =========================================

4. Electrical characteristics
=============================

The characteristics over the five corners are listed below: typ (tt, 1.20 V,
27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs), fast_hot (ff, 1.32 V, 70 C,
passives bcs), sf_hot (sf, 1.08 V, 70 C) and fs_hot (fs, 1.32 V, 70 C). The
trimmed rows are taken at 1.2 V. Typical is the typ corner, and minimum and
maximum are the extremes over the five corners. Every figure comes from the
sign-off run of this revision (`make test`) on the extracted vref_core and
vref_trim beside the schematic bias, buffer and ADC follower, except where the
last column says model.

==================================  ===============================  ========  ========  ========  ========  ==================
Parameter                           Condition                        Min       Typ       Max       Unit      Bench, level
==================================  ===============================  ========  ========  ========  ========  ==================
Output voltage, trimmed             27 C, 1.2 V                      146.9     177.0     200.2     mV        trim, extracted
Output voltage sigma                27 C, 1.2 V, 30 seeds, typ                 1.13                mV        trim, extracted
Output voltage sigma, model         27 C, 1.2 V, 400 draws                     1.10      1.14      mV        model
Temperature coefficient, trimmed    box, 0 to 70 C, 1.2 V            7.2       16.5      45.9      ppm/C     trim, extracted
Line sensitivity                    1.08 to 1.32 V                   0.12      0.18      0.28      %/V       line, extracted
Supply current                      whole IP, adc_en low             7.2       18.6      74.3      nA        idd, extracted
Supply current, converting          adc_en high, 1 kS/s              12.2      29.6      98.0      nA        adc, extracted
Core current                        nominal code                     0.0078    0.357     18.1      nA        leak, extracted
Bias current I_B                                                     0.132     0.493     1.04      nA        trim, extracted
Output noise                        0.1 to 10 Hz                     10.7      11.0      16.5      uVrms     model, .noise
Follower error, vout - vcore                                         0.017     0.075     0.140     mV        top, extracted
Buffer offset sigma                 30 seeds, typ                              0.85                mV        offset, extracted
Phase margin                        2 pF load, unity gain            78.5      78.6      80.9      deg       loop, extracted
Start-up to 1%                      4 codes, 10 us to 10 ms ramps    0.42      0.90      5.64      ms        startup, extracted
Settling after a code change        to 0.1 mV, 8 code steps          0.18      0.89      8.57      ms        codestep, extracted
Supply step peak                    1.32 <-> 1.08 V in 10 us         0.51      0.80      1.01      %         step, extracted
Supply step recovery                to 0.1%                          0.09      0.18      2.28      ms        step, extracted
ADC sample error                    1 kS/s, 20 us track, 0.2 pF      0.0007    0.0009    0.028     %         adc, extracted
vout movement, ADC converting       3 codes                          0.016     0.023     0.038     %         adc, extracted
ADC follower phase margin           adc_en low and high              78.5      79.2      79.4      deg       adc_loop, extracted
vadc - vout                         adc_en high                      0.059     0.068     0.084     mV        adc_dc, extracted
ADC follower offset sigma           30 seeds, typ                              1.24                mV        adc_dc, extracted
==================================  ===============================  ========  ========  ========  ========  ==================

The corner spread of the output (147 to 200 mV) is reported and not held, as
the specification asks. The supply step figures miss the project's own limits
of 1% and 1 ms at slow_cold only (section 6.3). The model agrees with the
transistors on the trimmed output against temperature within 0.033 to 0.18 mV
at the five corners (doc/model.rst).

The trimmed output against temperature at the five corners is shown below.

.. figure:: datasheet_vout_temp.png

   Trimmed vout against temperature at 1.2 V, at each corner's production
   code. Lines: model. Markers: transistors. Run: sign-off run, model bench,
   extracted core and trim with the schematic bias and buffer.

The output against supply at typ is shown below.

.. figure:: datasheet_vout_supply.png

   vout against supply at typ. Lines: model at 0, 27 and 70 C. Markers: line
   bench at 27 C. Run: sign-off run, model and line benches, extracted core
   and trim.

The output noise density is shown below.

.. figure:: datasheet_noise.png

   Output noise density at typ, 1.2 V. Run: sign-off run, model bench, model
   estimated from .noise of the extracted core and trim and the schematic bias
   and buffer.

5. Trim
=======

5.1 Code
--------

A code is 16 tcode + bcode, where tcode drives tmod3..tmod0 and bcode drives
bmod3..bmod0. The unit counts of a code are listed below.

===========  ========================  ===========================
Pins         Units on vcore            Effect
===========  ========================  ===========================
tcode        12 + tcode top units      raises vout and its slope
bcode        12 + bcode bottom units   lowers vout and its slope
===========  ========================  ===========================

One step of tcode or bcode moves vout by about 0.8 mV and its slope by about
3 uV/K near the nominal code, computed from the 2T relation with the model's
parameters at typ (doc/model.rst, section 1). The code settles to 0.1 mV within
8.6 ms of a change at slow_cold (codestep bench, sign-off run, extracted core
and trim).

5.2 Production procedure
------------------------

The procedure is model/production.py, and the one model that it uses was
characterised at typ on the nominal sample and is committed as
model/typ_model.toml (`make typmodel`). The tester holds adc_en low, so vadc
is read inside the ADC follower's loop. At the first test temperature (5 C) it
sets each candidate code, waits 20 ms and reads vadc, and it reads the same
codes at the second test temperature (65 C). The candidates (44 codes) are
the codes that the model finds flattest for any slope shift of up to
12 uV/K. The measured slopes are fitted against the model's, every
candidate's model curve is turned to the fitted slope, and the code with the
least box TC is chosen, so the curvature is taken into account. The tester's
accuracy (default 50 uV a reading) sets the slope uncertainty, and the
procedure refuses test temperatures that read a slope to worse than
1.5 uV/K. A part whose slopes do not follow the model is read at every code
and trimmed by the least two-point difference. A part whose fitted slope
shift lies outside the candidates' span, or whose code lands within one trim
step of either end of the array's slope range, is refused and gets no code
(doc/model.rst, section 6.3). The procedure fails on a missing code, a
non-numeric reading or equal test temperatures.

The readout path may carry a tester's current. With adc_en low, 100 pA drawn
from vadc moves the readings by 0.7 to 3.6 uV and their slope by at most
0.036 uV/K, about 0.2 ppm/C, at the five corners. With adc_en high the same
load moves the slope by 0.8 to 22 uV/K (4 to 130 ppm/C), so the tester must not
read with adc_en high. The readout current should stay within about 2 nA with
adc_en low: 2 nA gave a false slope of at most 0.44 uV/K and moved the chosen
code by one step at slow_cold and fs_hot, which raised the trimmed TC by 1.2
and 1.3 ppm/C (single-corner trim runs with TRIM_TESTER_LOAD=2e-9, extracted
core and trim). The path from the tester to vadc may add at most 3 pF
(section 6.5).

The codes chosen at the five corners are listed below, beside those of a
search over all 256 codes for the least two-point difference on the same
readings, each with the 100 pA load and 50 uV of tester error (trim bench,
sign-off run, extracted core and trim). No part was refused.

==========  ============  ==========  ===========  ==============  ===========
Corner      Procedure     Codes       TC           All-codes       TC
            code (t/b)    read        (ppm/C)      search (t/b)    (ppm/C)
==========  ============  ==========  ===========  ==============  ===========
typ         7/6           44          16.5         12/10           21.1
slow_cold   8/10          44          24.0         9/10            31.6
fast_hot    14/15         44          16.6         14/15           16.6
sf_hot      6/8           44          7.2          12/14           10.0
fs_hot      7/8           44          45.9         0/0             54.0
==========  ============  ==========  ===========  ==============  ===========

Over 30 mismatch seeds with the same load and tester error the procedure
gives 22.1 to 32.0 ppm/C at slow_cold, 6.6 to 39.0 ppm/C at sf_hot and 41.0
to 59.7 ppm/C at fs_hot, and it refused one sf_hot sample whose fitted slope
shift lay past its span (`make mismatch` on the cut of vref_adc before its
last revision, extracted core and trim, doc/mismatch.rst). The ADC follower's
own offset drift widens those figures, because the trim reads vadc and the
rows judge vout.

6. Application notes
====================

6.1 Loads
---------

vout is meant for a high-impedance input such as the sensor front end's, and
the benches place 0.2 pF on it beside the internal 2 pF. Its follower runs on
a few nanoamperes, so its unity-gain bandwidth is 0.6 to 4.9 kHz over the five
corners (loop bench, sign-off run, extracted core and trim with the schematic
bias and buffers). A switched capacitor or a DC load belongs on vadc instead.

The output impedances at DC and the DC load that moves each output by 0.1%
are listed below (adc_dc bench, sign-off run, nominal sample, extracted core
and trim with the schematic bias and buffers). With adc_en low, vadc is joined
to the follower loop, so its load is limited by the loop's drive and not by
its impedance, and it can source (out) more than it can sink (in).

==========  =========  ==========  ===========  ==========  ===========  ==========  ==========
Corner      vout       vout        vadc, high   vadc, high  vadc, low    vadc, low   vadc, low
            (MOhm)     0.1% (pA)   (MOhm)       0.1% (pA)   (kOhm)       out (nA)    in (nA)
==========  =========  ==========  ===========  ==========  ===========  ==========  ==========
typ         27.7       6.4         1.96         90          11           20.2        4.46
slow_cold   55.9       3.1         3.96         44          21           9.9         2.13
fast_hot    15.0       11.5        1.04         166         7            26.3        9.48
sf_hot      31.0       4.8         2.23         67          18           8.7         4.41
fs_hot      112.0      1.8         7.89         25          18           21.0        1.22
==========  =========  ==========  ===========  ==========  ===========  ==========  ==========

6.2 Supply ramp
---------------

vout comes within 1% of its final value within 5.6 ms of the end of a supply
ramp at slow_cold, the slowest corner (startup bench, sign-off run, extracted
core and trim), for ramps of 10 us to 10 ms and codes
0, 240, the nominal code and 255. The start-up at slow_cold is shown below.

.. figure:: datasheet_startup.png

   vout after supply ramps of 10 us, 1 ms and 10 ms at slow_cold, four codes.
   Run: sign-off run, startup bench, extracted core and trim with the
   schematic bias and buffer.

6.3 Supply steps
----------------

A 10 us supply step between 1.32 and 1.08 V moves vout by 0.51 to 0.80% at
four corners and by 1.01% at slow_cold, and vout is back within 0.1% after
0.09 to 0.62 ms, or 2.28 ms at slow_cold (step bench, sign-off run, extracted
core and trim with adc_en low). The step couples about 4.2 fF from vdd into the core node
through the wiring of the trim array and the on trim switches (scratch decks
from the extracted netlist, doc/attempts_supply_step/attempt_3.rst), and only
the core current of a few picoamperes removes that charge when cold. A converter that samples the reference
at slow_cold should hold off conversions for 2.5 ms after a supply step of
that size, or the supply should be ramped slower than the core's time constant
of about 1.2 ms.

6.4 Trim pins
-------------

The trim pins must sit at vss or vdd from power-up, because a pin at mid-rail
draws crossover current in its inverter. They are static inputs for fuses or
a register, and a code change while powered moves vout by up to 30 mV and
settles within 8.6 ms to 0.1 mV (codestep bench, sign-off run, extracted core
and trim).

6.5 ADC output
--------------

The ADC's controller raises adc_en at least 2 ms before the first conversion
and keeps it high while it converts at up to 1 kS/s. With adc_en high, eight
source followers outside the follower loop drive vadc, and a sampling capacitor
of 0.2 pF that is emptied between conversions is recharged within a few
microseconds, so a 20 us track time gives the settled vadc within 0.1%. vout
moves by less than 0.1% throughout, because the follower's input stage on vout
runs at a constant current in both modes. adc_en low saves the output
followers' current and joins vadc to the follower loop, where it stays valid
and can carry the DC load of a tester. The figures are in section 4. adc_en is
a static CMOS input. A level at mid-rail draws no more than the 2 I_B of
its current-starved inverters, but leaves the mode undefined.

vadc follows vout at power-up, so the first conversion after a supply ramp
must wait until vout has settled. At slow_cold, with adc_en high from
power-up, vadc was within 0.1% 12.3 ms after a 10 us ramp (code 240, the
slowest of codes 0, 240, nominal and 255), so the controller should wait
13 ms (scratch copy of the startup bench with adc_en on the supply, extracted
core and trim).

With adc_en high, every DC current on vadc counts against the loads of
section 6.1, and that includes the converter's own input leakage and the gate
current of a thin-oxide sampling switch, about 30 pA at fs_hot with its gate
at 1.32 V. The characterisation used thick-oxide (sg13_hv_nmos) track and
reset switches. With adc_en low, vadc may carry at most 3 pF besides the
converter's input: the loop's phase margin is 62 to 63 deg with 3 pF more and
41 to 43 deg with 10 pF more (scratch copies of the adc_loop bench at
slow_cold and fs_hot).

7. Layout
=========

vref_core and vref_trim are drawn by layout/vref_cells.py in common centroid,
with dummy units at both ends, substrate ties beside every NMOS column and an
own n-well for each bottom unit. Both pass the kit's DRC with no error and
match their schematics in LVS. Their sizes and device counts, dummies included,
are listed below (extracted netlists of `signoff run` of each cell's own
configuration).

===========  ==================  ===========  =========
Cell         Size (um)           Area (um2)   Devices
===========  ==================  ===========  =========
vref_core    70.36 x 168.80      11,877       42
vref_trim    85.36 x 183.36      15,652       91
===========  ==================  ===========  =========

The pin labels of the drawn cells are listed below, measured from the lower
left corner of each cell's bounding box (read from build/gds by KLayout).

===========  ===========  =========================  ==============
Cell         Pin          Layer                      Position (um)
===========  ===========  =========================  ==============
vref_core    vdd          Metal2                     35.18, 167.86
vref_core    vss          Metal1                     35.18, 168.66
vref_core    vcore        Metal2                     35.18, 9.36
vref_trim    vdd          Metal2                     42.68, 182.42
vref_trim    vss          Metal1                     42.68, 183.22
vref_trim    vcore        Metal2                     42.68, 0.65
vref_trim    tmod3..0     Metal3                     13.12 to 35.92 in steps of 7.6, 0.15
vref_trim    bmod3..0     Metal3                     43.52 to 66.32 in steps of 7.6, 0.15
===========  ===========  =========================  ==============

The layouts are shown below.

.. figure:: layout_vref_core.png

   vref_core as drawn by layout/vref_cells.py (`make layout`).

.. figure:: layout_vref_trim.png

   vref_trim as drawn by layout/vref_cells.py (`make layout`).

8. Not characterised
====================

The items listed below are not characterised in this revision.

==========================================  ========================================================
Item                                        State
==========================================  ========================================================
vref_bias, vref_buf, vref_adc and vref_top  schematic with estimated wire loads only
layout
n-well capacitance and leakage              not extracted by the kit's flow, 122 fF lumped on vcore
Supply steps at slow_cold                   peak 1.01% and recovery 2.28 ms, over the project's 1%
                                            and 1 ms (three attempts recorded)
Power-down and fast-start modes             not built
Conversions with adc_en low                 not characterised, vadc then settles with the
                                            follower loop only
vadc above 1 kS/s or with over 0.2 pF       not held (1 pF gave -0.88% at fs_hot in the review's scratch run
                                            of an earlier cut, design review R32 to R38)
Temperatures outside 0 to 70 C              not simulated
Crossings of process, supply and            held on the shortest benches (doc/crossings.rst), not
temperature outside the five corners        the trim, line or step benches
Noise in the time domain                    estimate from .noise only
==========================================  ========================================================
