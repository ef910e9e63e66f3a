=====================================================================
Molar-Trim: trimmed 2T voltage reference for IHP SG13G2, datasheet
=====================================================================

1. Description
==============

Molar-Trim is a trimmed voltage reference of about 177 mV for the sensor front
end and ADC of a battery-powered patch chip in IHP SG13G2. It runs from 1.08 to
1.32 V over 0 to 70 C and draws 7.0 nA at typical. Its core is a
two-transistor reference: twelve cascoded sg13_lv_nmos units with their gates
at vss feed their subthreshold current into twelve diode-connected
sg13_hv_pmos units, and the node between them settles at the weighted
threshold difference of the two devices. Four top and four bottom trim bits
add units of weight 8, 4, 2 and 1 on either side, which sets the width ratio
and with it the temperature coefficient. A gate-tunnelling nanoampere bias
feeds a PMOS-input five-transistor OTA in unity gain, which drives the output
onto a 2 pF cap_cmim inside the IP. The trim code is chosen in production from
readings at two temperatures with the help of a Python model of the reference.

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

vref_core and vref_trim are drawn and extracted. vref_bias, vref_buf and the
top level vref_top are schematic.

2. Pins
=======

The pins of vref_top are listed below.

==============  =========  ==============================================================
Pin             Type       Function
==============  =========  ==============================================================
vdd             supply     1.08 to 1.32 V
vss             ground     substrate and ground
vout            output     buffered reference, 2 pF cap_cmim to vss inside the IP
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
Load on vout                    0.2 pF              ADC input, beside the internal 2 pF
Trim pins                       vss or vdd          static, at a rail from power-up
==============================  ==================  =========================================

4. Electrical characteristics
=============================

The characteristics over the five corners are listed below: typ (tt, 1.20 V,
27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs), fast_hot (ff, 1.32 V, 70 C,
passives bcs), sf_hot (sf, 1.08 V, 70 C) and fs_hot (fs, 1.32 V, 70 C). The
trimmed rows are taken at 1.2 V. Typical is the typ corner, and minimum and
maximum are the extremes over the five corners. Every figure comes from the
sign-off run of this revision (`make test`) on the extracted vref_core and
vref_trim beside the schematic bias and buffer, except where the last column
says model.

==================================  ===============================  ========  ========  ========  ========  ==================
Parameter                           Condition                        Min       Typ       Max       Unit      Bench, level
==================================  ===============================  ========  ========  ========  ========  ==================
Output voltage, trimmed             27 C, 1.2 V                      146.91    176.98    199.65    mV        trim, extracted
Output voltage sigma                27 C, 1.2 V, 30 seeds, typ                 0.90                mV        trim, extracted
Output voltage sigma, model         27 C, 1.2 V, 400 draws                     1.10      1.14      mV        model
Temperature coefficient, trimmed    box, 0 to 70 C, 1.2 V            7.2       16.5      43.1      ppm/C     trim, extracted
Line sensitivity                    1.08 to 1.32 V                   0.12      0.18      0.28      %/V       line, extracted
Supply current                      whole IP                         2.11      7.04      49.2      nA        idd, extracted
Core current                        nominal code                     0.0078    0.357     18.1      nA        leak, extracted
Bias current I_B                                                     0.132     0.494     1.04      nA        trim, extracted
Output noise                        0.1 to 10 Hz                     10.7      10.9      17.3      uVrms     model, .noise
Follower error, vout - vcore                                         0.017     0.075     0.140     mV        top, extracted
Buffer offset sigma                 30 seeds, typ                              0.85                mV        offset, schematic
Phase margin                        2 pF load, unity gain            79.2      79.2      81.4      deg       loop, schematic
Start-up to 1%                      4 codes, 10 us to 10 ms ramps    0.47      0.93      5.61      ms        startup, extracted
Settling after a code change        to 0.1 mV, 8 code steps          0.17      0.89      8.57      ms        codestep, extracted
Supply step peak                    1.32 <-> 1.08 V in 10 us         0.60      0.92      1.14      %         step, extracted
Supply step recovery                to 0.1%                          0.08      0.34      2.34      ms        step, extracted
==================================  ===============================  ========  ========  ========  ========  ==================

The corner spread of the output (147 to 200 mV) is reported and not held, as
the specification asks. The supply step figures miss the project's own limits
of 1% and 1 ms at slow_cold only (section 6.3). The model agrees with the
transistors on the trimmed output against temperature within 0.033 to 0.17 mV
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

The procedure is model/production.py, and the model that it uses is
characterised once at typ. At the first test temperature (5 C) the tester sets
each candidate code, waits 20 ms and reads vout. It reads the same codes at the
second test temperature (65 C). The candidates (34 to 38 codes) are the codes
that the model finds flattest for any slope shift of up to 10 uV/K. The
measured slopes are fitted against the model's, every candidate's model curve
is turned to the fitted slope, and the code with the least box TC is chosen, so
the curvature is taken into account. The tester's accuracy (default 50 uV a
reading) sets the slope uncertainty, and the procedure refuses test
temperatures that read a slope to worse than 1.5 uV/K. A part whose slopes do
not follow the model, or lie outside the span, is read at every code and
trimmed by the least two-point difference. The procedure fails on a missing
code, a non-numeric reading or equal test temperatures.

The codes chosen at the five corners are listed below, beside those of a
search over all 256 codes for the least two-point difference on the same
readings, each with 50 uV of tester error (trim bench, sign-off run, extracted
core and trim).

==========  ============  ==========  ===========  ==============  ===========
Corner      Procedure     Codes       TC           All-codes       TC
            code (t/b)    read        (ppm/C)      search (t/b)    (ppm/C)
==========  ============  ==========  ===========  ==============  ===========
typ         7/6           36          16.5         5/4             17.4
slow_cold   5/7           37          23.3         10/12           25.2
fast_hot    15/15         36          16.7         13/13           16.7
sf_hot      6/8           37          7.2          12/15           11.9
fs_hot      10/12         34          43.1         2/3             43.3
==========  ============  ==========  ===========  ==============  ===========

Over 30 mismatch seeds with the same tester error the procedure gives 22.2 to
25.3 ppm/C at slow_cold, 6.6 to 8.3 ppm/C at sf_hot and 40.9 to 44.5 ppm/C at
fs_hot (`make mismatch`, doc/mismatch.rst).

6. Application notes
====================

6.1 Load
--------

vout is meant for a high-impedance input such as an ADC's sampling capacitor
of up to about 0.2 pF, which the benches place beside the internal 2 pF. The
output can source and sink only the follower's few nanoamperes of tail
current, so a resistive load or a switched capacitor that draws charge faster
than the buffer's unity-gain bandwidth (0.6 to 4.9 kHz over the five corners,
loop bench, sign-off run, schematic buffer) must be buffered again.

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

A 10 us supply step between 1.32 and 1.08 V moves vout by 0.60 to 0.92% at
four corners and by 1.14% at slow_cold, and vout is back within 0.1% after
0.08 to 0.56 ms, or 2.34 ms at slow_cold (step bench, sign-off run, extracted
core and trim). The step couples about 4.2 fF from vdd into the core node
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

7. Layout
=========

vref_core and vref_trim are drawn by layout/vref_cells.py in common centroid,
with dummy units at both ends, substrate ties beside every NMOS column and an
own n-well for each bottom unit. Both pass the kit's DRC with no error and
match their schematics in LVS. Their sizes are listed below.

===========  ==================  ===========  =========
Cell         Size (um)           Area (um2)   Devices
===========  ==================  ===========  =========
vref_core    70.36 x 168.80      11,877       36
vref_trim    85.36 x 183.36      15,652       85
===========  ==================  ===========  =========

The pin labels of the drawn cells, in each cell's own coordinates with the
origin at its lower left, are listed below (read from build/gds by KLayout).

===========  ===========  =========================  ==============
Cell         Pin          Layer                      Position (um)
===========  ===========  =========================  ==============
vref_core    vdd          Metal2                     36.15, 168.22
vref_core    vss          Metal1                     36.15, 169.02
vref_core    vcore        Metal2                     36.15, 9.72
vref_trim    vdd          Metal2                     43.65, 182.42
vref_trim    vss          Metal1                     43.65, 183.22
vref_trim    vcore        Metal2                     43.65, 0.65
vref_trim    tmod3..0     Metal3                     14.09 to 36.89 in steps of 7.6, 0.15
vref_trim    bmod3..0     Metal3                     44.49 to 67.29 in steps of 7.6, 0.15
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
vref_bias, vref_buf and vref_top layout     schematic with estimated wire loads only
n-well capacitance and leakage              not extracted by the kit's flow, 122 fF lumped on vcore
Supply steps at slow_cold                   peak 1.14% and recovery 2.34 ms, over the project's 1%
                                            and 1 ms (three attempts recorded)
Power-down and fast-start modes             not built
Temperatures outside 0 to 70 C              not simulated
Crossings of process, supply and            held on the shortest benches (doc/crossings.rst), not
temperature outside the five corners        the trim, line or step benches
Noise in the time domain                    estimate from .noise only
==========================================  ========================================================
