=====================================================================
Molar-Trim: trimmed 2T voltage reference for IHP SG13G2, datasheet
=====================================================================

1. Description
==============

Molar-Trim is a trimmed voltage reference of about 177 mV for the sensor front
end and ADC of a battery-powered patch chip in IHP SG13G2. It runs from 1.08 to
1.32 V over 0 to 70 C and draws 14.4 nA at typical, or 18.7 nA while the
ADC converts at 1 kS/s. Its core is a
two-transistor reference: twelve cascoded sg13_lv_nmos units with their gates
at vss feed their subthreshold current into twelve diode-connected
sg13_hv_pmos units, and the node between them settles at the weighted
threshold difference of the two devices. Four top and four bottom trim bits
add units of weight 8, 4, 2 and 1 on either side, which sets the width ratio
and with it the temperature coefficient. A gate-tunnelling nanoampere bias
feeds a PMOS-input five-transistor OTA in unity gain, which drives the output
vout onto a 2 pF cap_cmim inside the IP for the sensor front end. A second
output, vadc, serves the ADC's sampling input: a replica-biased follower,
which runs on a reference current of its own, copies vout onto it, and its
enable pin adc_en raises the drive while the ADC converts. The trim code is chosen in production from readings at two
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
                                                  │ own I_R,    │
                                                  │ replica and │
                                                  │ 5 output    │
                                                  │ followers   │
                                                  └─────────────┘

Every leaf cell (vref_core, vref_trim, vref_bias with the bias diode,
vref_buf with its 2 pF load, and vref_adc) is drawn and extracted. The top
level vref_top, which places them, is schematic, with estimated wiring between
the cells.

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
sign-off run of this revision (`make test`) with every leaf cell extracted,
except where the last column says model.

==================================  ===============================  ========  ========  ========  ========  ==================
Parameter                           Condition                        Min       Typ       Max       Unit      Bench, level
==================================  ===============================  ========  ========  ========  ========  ==================
Output voltage, trimmed             27 C, 1.2 V                      146.9     177.0     200.4     mV        trim, extracted
Output voltage sigma                27 C, 1.2 V, 30 seeds, typ                 1.33                mV        trim, extracted
Output voltage sigma, model         27 C, 1.2 V, 400 draws                     1.02      1.06      mV        model
Temperature coefficient, trimmed    box, 0 to 70 C, 1.2 V            7.2       16.5      47.2      ppm/C     trim, extracted
Line sensitivity                    1.08 to 1.32 V                   0.12      0.18      0.28      %/V       line, extracted
Supply current                      adc_en low, nominal code         8.4       14.4      58.3      nA        idd, extracted
Supply current, worst code          adc_en low, codes 0, nom., 255   8.4       14.6      66.6      nA        idd, extracted
Supply current, converting          1 kS/s, nominal code             12.1      18.7      63.4      nA        adc, extracted
Supply current, converting          1 kS/s, worst code               12.1      18.9      71.7      nA        adc, extracted
Bias current I_B                                                     0.127     0.484     1.003     nA        trim, extracted
ADC reference current I_R                                            0.443     0.509     0.613     nA        bias_start, extracted
I_R start-up to 10%                 10 us and 10 ms ramps            0.95      0.97      1.10      ms        bias_start, extracted
Output noise                        0.1 to 10 Hz                     10.8      11.1      16.5      uVrms     model, .noise
Follower error, vout - vcore                                         0.017     0.075     0.140     mV        top, extracted
Buffer offset sigma                 30 seeds, typ                              1.26                mV        offset, extracted
Phase margin                        2 pF load, unity gain            77.8      77.8      80.1      deg       loop, extracted
Start-up to 1%                      4 codes, 10 us to 10 ms ramps    0.26      0.41      5.68      ms        startup, extracted
Settling after a code change        to 0.1 mV, 8 steps of codestep   0.26      0.92      8.07      ms        codestep, extracted
Supply step peak                    1.32 <-> 1.08 V in 10 us         0.60      0.76      0.94      %         step, extracted
Supply step recovery                to 0.1%                          0.10      0.20      2.39      ms        step, extracted
ADC sample error                    1 kS/s, 20 us track, 0.2 pF      0.0004    0.0005    0.0014    %         adc, extracted
vout movement, ADC converting       3 codes                          0.022     0.026     0.029     %         adc, extracted
ADC follower phase margin           adc_en low and high              77.2      77.6      78.2      deg       adc_loop, extracted
vadc - vout                         adc_en high                      0.058     0.061     0.079     mV        adc_offset, extracted
ADC follower offset sigma           30 seeds, typ                              1.13                mV        adc_offset, extracted
vadc movement, 2 nA drawn           adc_en low                       0.0110    0.0135    0.0267    %         adc_offset, extracted
vadc movement, 0.5 nA sourced       adc_en low                       0.0032    0.0043    0.0074    %         adc_offset, extracted
==================================  ===============================  ========  ========  ========  ========  ==================

The corner spread of the output (147 to 200 mV) is reported and not held, as
the specification asks. The supply-step recovery misses the project's own
limit of 1 ms at slow_cold only (section 6.3). The model agrees with the transistors on the trimmed output against
temperature within 0.033 to 0.18 mV at the five corners (doc/model.rst).

The trimmed output against temperature at the five corners is shown below.

.. figure:: datasheet_vout_temp.png

   Trimmed vout against temperature at 1.2 V, at each corner's production
   code. Lines: model. Markers: transistors. Run: sign-off run, model bench,
   every leaf cell extracted.

The output against supply at typ is shown below.

.. figure:: datasheet_vout_supply.png

   vout against supply at typ. Lines: model at 0, 27 and 70 C. Markers: line
   bench at 27 C. Run: sign-off run, model and line benches, every leaf cell
   extracted.

The output noise density is shown below.

.. figure:: datasheet_noise.png

   Output noise density at typ, 1.2 V. Run: sign-off run, model bench, model
   estimated from .noise of the extracted leaf cells.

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
parameters at typ (doc/model.rst, section 1). The eight code steps of the
codestep bench (0 to 255, 255 to 0, 15 to 240, 240 to 15, 0 to 8, 0 to 128,
0 to 15 and 7 to 8) settle to 0.1 mV within 0.26 to 8.07 ms, slowest at
slow_cold (codestep bench, sign-off run, every leaf cell extracted). Other
changes were not simulated on the bench, and a change from code 0 to 240 at
slow_cold settles more slowly than 8.1 ms.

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

The readout path may carry a tester's current with adc_en low, within 2 nA
drawn from vadc or 0.5 nA sourced into it. The follower loop sources far more
than it sinks, because its two replica sinks carry 2 I_R each (about 1 nA at
every corner), so the limit is stated by direction. Two rows hold vadc within
0.1% with 2 nA drawn and with 0.5 nA sourced at every corner (adc_offset
bench, section 4), each at its own temperature, and the same bench moved vadc
by at most 0.026% and 0.007% at the crossings of doc/crossings.rst. A slow
part is also read at 65 C, where 2 nA drawn moves vadc by 0.018% and 0.5 nA
sourced by 0.006% (ss, 1.2 V, 65 C, code 10/11, the adc_offset bench at that
scratch corner, every leaf cell extracted), and the table below gives the
trimmed TC with each load. With adc_en high the readout current flows through
vadc's output impedance of about 5 MOhm (section 6.1), where 2 nA drops vadc
by about 10 mV, so the tester must not read with adc_en high. The trim bench
was run at the five corners with each current (`make readout`, every leaf cell
extracted), as listed below. Every part was trimmed and none was refused.

==========  ===================  ===========  ==================  ===========
Corner      2 nA drawn, code     TC (ppm/C)   0.5 nA sourced,     TC (ppm/C)
            (t/b)                             code (t/b)
==========  ===================  ===========  ==================  ===========
typ         5/4                  17.3         7/6                 16.5
slow_cold   8/10                 24.0         8/10                24.0
fast_hot    14/15                16.6         14/15               16.6
sf_hot      6/8                  7.3          6/8                 7.3
fs_hot      11/12                47.2         7/8                 45.9
==========  ===================  ===========  ==================  ===========

The path from the tester to vadc may add at most 3 pF (section 6.5).

The codes chosen at the five corners are listed below, beside those of a
search over all 256 codes for the least two-point difference on the same
readings, each with the 100 pA load and 50 uV of tester error (trim bench,
sign-off run, every leaf cell extracted). No part was refused.

==========  ============  ==========  ===========  ==============  ===========
Corner      Procedure     Codes       TC           All-codes       TC
            code (t/b)    read        (ppm/C)      search (t/b)    (ppm/C)
==========  ============  ==========  ===========  ==============  ===========
typ         7/6           44          16.5         15/13           19.6
slow_cold   8/10          44          24.0         9/10            31.6
fast_hot    14/15         44          16.6         13/13           16.7
sf_hot      6/8           44          7.2          11/14           12.9
fs_hot      11/12         44          47.2         0/0             54.0
==========  ============  ==========  ===========  ==============  ===========

Over 30 mismatch seeds with the same load and tester error the procedure
gives 22.1 to 32.0 ppm/C at slow_cold, 6.6 to 39.0 ppm/C at sf_hot and 41.0
to 59.7 ppm/C at fs_hot, and it refused one sf_hot sample whose fitted slope
shift lay past its span (`make mismatch` on an earlier cut of vref_adc whose
follower ran on I_B, extracted core and trim, doc/mismatch.rst). The ADC follower's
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
are listed below (adc_dc bench, `signoff sim signoff/vref.toml adc_dc --corner
CORNER --samples 0` of this revision, every leaf cell extracted; no row reads
the bench, so CI does not run it). With adc_en low, vadc is joined
to the follower loop, so its load is limited by the loop's drive and not by
its impedance, and it can source (out) more than it can sink (in).

==========  =========  ==========  ===========  ==========  ===========  ==========  ==========
Corner      vout       vout        vadc, high   vadc, high  vadc, low    vadc, low   vadc, low
            (MOhm)     0.1% (pA)   (MOhm)       0.1% (pA)   (kOhm)       out (nA)    in (nA)
==========  =========  ==========  ===========  ==========  ===========  ==========  ==========
typ         28.2       6.3         4.86         36          13           18.3        2.11
slow_cold   56.4       3.1         5.07         34          22           9.9         1.84
fast_hot    15.7       11.1        4.64         37          12           19.0        2.53
sf_hot      32.3       4.6         4.78         31          22           6.5         2.45
fs_hot      117.7      1.7         4.87         41          12           25.1        2.41
==========  =========  ==========  ===========  ==========  ===========  ==========  ==========

6.2 Supply ramp
---------------

vout comes within 1% of its final value within 5.7 ms of the end of a supply
ramp at slow_cold, the slowest corner (startup bench, sign-off run, every leaf
cell extracted), for ramps of 10 us to 10 ms and codes
0, 240, the nominal code and 255. The start-up at slow_cold is shown below.

.. figure:: datasheet_startup.png

   vout after supply ramps of 10 us, 1 ms and 10 ms at slow_cold, four codes.
   Run: sign-off run, startup bench, every leaf cell extracted.

6.3 Supply steps
----------------

A 10 us supply step between 1.32 and 1.08 V moves vout by 0.60 to 0.94% at
the five corners, and vout is back within 0.1% after 0.10 to 0.65 ms, or
2.39 ms at slow_cold (step bench, sign-off run, every leaf cell extracted,
adc_en low). The step couples about 4.2 fF from vdd into the core node through
the wiring of the trim array and the on trim switches (scratch decks from the
extracted netlist, doc/attempts_supply_step/attempt_3.rst), and only the core
current of a few picoamperes removes that charge when cold. A converter that
samples the reference at slow_cold should hold off conversions for 2.5 ms after
a supply step of that size, or the supply should be ramped slower than the
core's time constant of about 1.2 ms.

6.4 Trim pins
-------------

The trim pins must sit at vss or vdd from power-up, because a pin at mid-rail
draws crossover current in its inverter. They are static inputs for fuses or
a register. A code change while powered moves vout by up to 30 mV, and each
of the eight code steps of the codestep bench settles within 8.1 ms to 0.1 mV
(section 5.1, which also gives a slower change).

6.5 ADC output
--------------

The ADC's controller raises adc_en at least 2 ms before the first conversion
and keeps it high while it converts at up to 1 kS/s. With adc_en high, five
source followers outside the follower loop drive vadc, and a sampling capacitor
of 0.2 pF that is emptied between conversions is recharged within a few
microseconds, so a 20 us track time gives the settled vadc within 0.1%. The
follower runs on its own reference current I_R, 0.44 to 0.61 nA over the
corners and crossings, and not on the bias current I_B, which falls to
0.05 nA on a slow part at 70 C, so the drive and the enable keep their speed
there: at ss and 70 C a sample lies within 0.001% of the settled vadc
(doc/crossings.rst). vout
moves by less than 0.1% throughout, because the follower's input stage on vout
runs at a constant current in both modes. adc_en low saves the output
followers' current and joins vadc to the follower loop, where it stays valid
and can carry the DC load of a tester. The figures are in section 4. adc_en is
a static CMOS input. A level at mid-rail draws no more than the I_R of its
current-starved inverters, but leaves the mode undefined.

vadc follows vout at power-up, so the first conversion after a supply ramp
must wait until vout has settled. At slow_cold, with adc_en high from
power-up, vadc was within 0.1% 12.3 ms after a 10 us ramp (code 240, the
slowest of codes 0, 240, nominal and 255), so the controller should wait
13 ms on a cold part (scratch copy of the startup bench with adc_en on the
supply, every leaf cell extracted). That wait was not run to 0.1% at the
other corners, and it fails on a slow part at 70 C. In a run of a copy at
ss, 1.08 V and 70 C (code 13/15, adc_en high from power-up, every leaf cell
extracted) vadc was still more than 0.1% under its final value 13 ms after a
10 us ramp, because I_B settles more slowly there after the start-up kick (the
bias start-up row at ss_lv_hot and ss_hv_hot, doc/crossings.rst). A
controller must therefore wait longer on such a part, and no wait for it has
been run in the project.

With adc_en high, every DC current on vadc counts against the loads of
section 6.1, and that includes the converter's own input leakage and the gate
current of a thin-oxide sampling switch, about 30 pA at fs_hot with its gate
at 1.32 V. The characterisation used thick-oxide (sg13_hv_nmos) track and
reset switches. With adc_en low, vadc may carry at most 3 pF besides the
converter's input: the loop's phase margin is 61 deg with 3 pF more and
41 deg with 10 pF more (scratch copies of the adc_loop bench at slow_cold and
fs_hot, every leaf cell extracted).

7. Layout
=========

Every leaf cell is drawn by a klayout.db script of its own (layout/vref_cells.py
for vref_core and vref_trim, layout/vref_bias.py, layout/vref_buf.py and
layout/vref_adc.py), with the kit-device helpers of layout/kit.py. Matched
devices sit in common centroid or interdigitated with dummies at both ends of
every row, each NMOS column or row has substrate ties, each PMOS row its own
tied n-well, and every cap_cmim is the kit's PCell with its bottom plate on
vss or vdd. Every cell passes the kit's DRC with no error, matches its
schematic in LVS, and passes the project's own measurement of LU.b and the
wide-metal spacing. The cells are listed below (figures of the sign-off run's
own configurations and of build/gds read by KLayout; devices counted in the
extracted netlists, dummies included).

===========  ==================  ===========  ==================================  =========
Cell         Size (um)           Area (um2)   Devices                             Wiring
===========  ==================  ===========  ==================================  =========
vref_core    70.36 x 168.80      11,877       42 MOS, 6 of them dummies           402 fF
vref_trim    85.36 x 183.36      15,652       91 MOS, 6 of them dummies           607 fF
vref_bias    120.58 x 41.29      4,979        17 MOS, 6 dummies, 3 cap_cmim       107 fF
vref_buf     201.89 x 38.71      7,815        20 MOS, 6 dummies, 2 cap_cmim       240 fF
vref_adc     178.99 x 148.59     26,596       64 MOS, 14 dummies, 5 cap_cmim      1080 fF
===========  ==================  ===========  ==================================  =========

The pin labels are listed below, measured from the lower left corner of each
cell's bounding box (build/gds read by KLayout). The leaf cells are placed and
wired by vref_top, which is not drawn yet, so these are the positions that its
assembly will join. In vref_core, vref_bias, vref_buf and vref_adc every pin
is on metal that reaches the cell's bounding box, and its label is placed at
that edge. In vref_trim the vcore and vdd buses end 0.50 and 0.75 um inside.

===========  ===========  =========  ==============================================
Cell         Pin          Layer      Position (um)
===========  ===========  =========  ==============================================
vref_core    vdd          Metal2     35.18, 167.86
vref_core    vss          Metal1     35.18, 168.66
vref_core    vcore        Metal3     35.18, 0.10
vref_trim    vdd          Metal2     42.68, 182.42
vref_trim    vss          Metal1     42.68, 183.22
vref_trim    vcore        Metal2     42.68, 0.65
vref_trim    tmod3..0     Metal3     13.12 to 35.92 in steps of 7.6, 0.15
vref_trim    bmod3..0     Metal3     43.52 to 66.32 in steps of 7.6, 0.15
vref_bias    vdd          Metal3     30.40, 41.19
vref_bias    vss          Metal3     29.70, 0.10
vref_bias    ibn          Metal5     77.80, 41.19
vref_buf     vdd          Metal5     0.10, 19.86
vref_buf     vss          Metal5     165.19, 0.10
vref_buf     inp          Metal3     77.66, 0.10
vref_buf     inn          Metal3     96.93, 0.10
vref_buf     out          Metal3     162.89, 0.10
vref_buf     ibn          Metal3     33.09, 38.61
vref_adc     vdd          Metal3     1.39, 148.49
vref_adc     vss          Metal3     0.79, 0.10
vref_adc     inp          Metal3     52.51, 148.49
vref_adc     inn          Metal3     103.87, 148.49
vref_adc     fb           Metal3     3.79, 0.10
vref_adc     out          Metal4     0.10, 58.12
vref_adc     ibn          Metal3     143.59, 148.49
vref_adc     adc_en       Metal3     0.19, 148.49
===========  ===========  =========  ==============================================

vref_adc also carries the label nref on Metal3 at 4.39, 55.01, inside the cell,
on the net that the benches' copy of the reference diode reads. It is not a
pin, and no net outside the cell joins it.

The layouts are shown below (`make layout`).

.. figure:: layout_vref_core.png

   vref_core.

.. figure:: layout_vref_trim.png

   vref_trim.

.. figure:: layout_vref_bias.png

   vref_bias.

.. figure:: layout_vref_buf.png

   vref_buf.

.. figure:: layout_vref_adc.png

   vref_adc.

8. Not characterised
====================

The items listed below are not characterised in this revision.

==========================================  ========================================================
Item                                        State
==========================================  ========================================================
vref_top layout                             not drawn; the wiring between the leaf cells is
                                            estimated
n-well capacitance and leakage              not extracted by the kit's flow, 122 fF lumped on vcore;
                                            the wells inside vref_bias, vref_buf and vref_adc
                                            are in no netlist
Supply-step recovery at slow_cold           2.39 ms, over the project's 1 ms (three attempts
                                            recorded); the peak is met
Power-down and fast-start modes             not built
Conversions with adc_en low                 not characterised, vadc then settles with the
                                            follower loop only
Power-up wait for vadc on a slow part       longer than the 13 ms of section 6.5, not run
at 70 C
vadc above 1 kS/s or with over 0.2 pF       not held (1 pF gave -0.88% at fs_hot in the review's scratch run
                                            of an earlier cut, design review R32 to R38)
Temperatures outside 0 to 70 C              not simulated
Crossings of process, supply and            held on the shortest benches, and at ss and 70 C on the
temperature outside the five corners        sampling bench, but for the bias start-up at ss and
                                            70 C, 18.7 ms (doc/crossings.rst); the trim, line and
                                            step benches were not run there
Noise in the time domain                    estimate from .noise only
==========================================  ========================================================
