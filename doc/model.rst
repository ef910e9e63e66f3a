=====================================================
Model and production trim of the trimmed 2T reference
=====================================================

The model predicts vout of the whole reference against temperature, supply
and trim code from block simulations at one corner. It is the 2T relation of
the design note (section 2) with the terms that the drawn cells add, and its
parameters are fitted to block runs that the model bench makes at the same
corner on the netlist that sign-off simulates (the extracted vref_core and
vref_trim beside the schematic vref_bias and vref_buf). The production
procedure uses one such model, characterised at typ and committed as a
parameter file, to pick the trim code from vadc read at two test
temperatures. The code is in model/ (vref.py for the equations, blocks.py
for the block runs, production.py for the procedure, mismatch.py for the
mismatch propagation, noise.py for the noise estimate) and the bench in benches/model.py.

1. Equations
============

At the core node the current of the top units, less their source-overlap
tunnelling, equals the current of the bottom units, the leakage of the off
trim switches and the follower's input current:

.. code-block:: text

   N_t (I_ch(V) - I_gs(V)) = N_b I_b(V) + N_off/8 I_off(V) + I_in(V)

   I_ch = I_0 S_t exp(-(V + V_Tt) / (m_t phi_T) + s_1 dv + s_2 dv^2)
   I_b  = I_0 S_b exp((V - V_Tb) / (n_b phi_T))

N_t and N_b are the unit counts of the code (12 core units plus 8, 4, 2 and 1
for each bit on), N_off the number of off bits, S the squares W/L of one unit,
I_0 = 1 nA per square as in the design note, and dv = vdd - 1.2 V. V_Tt is the
top's threshold seen from its source (the source voltage at which it carries
I_0 per square is -V_Tt), and m_t its source slope factor, which is 1 in the
weak-inversion limit. s_1 and s_2 carry the supply through the cascode's drain
voltage onto the top's drain. Without the small terms the balance is the 2T
relation, which is the model's first guess:

.. code-block:: text

   V_R = n_b m_t / (n_b + m_t) (V_Tb/n_b - V_Tt/m_t + phi_T (ln(N_t S_t / N_b S_b) + s_1 dv + s_2 dv^2))

The full balance is then solved by Newton steps. The follower adds its offset,
vout = V_R + O(T, vdd) + E(T, vdd) (V_R - V_c), where V_c is the centre of the
fit window. Every parameter is fitted at each of eight block temperatures and
then as a cubic in temperature, and the follower terms are quadratic in the
supply through the three block supplies.

The parameters and their values at 27 C, typ, are listed below (model bench of
the sign-off run of this revision, extracted core and trim).

==================  ==========================================  ==============
Parameter           Meaning                                     typ, 27 C
==================  ==========================================  ==============
V_Tt                top threshold seen from its source          40.4 mV
m_t                 top source slope factor                     1.083
V_Tb                bottom diode threshold at I_0 per square    427.3 mV
n_b                 bottom slope factor                         1.502
s_1, s_2            top current against supply                  fitted
I_gs                source-overlap current of one top unit      fitted
I_off               eight off trim switches                     fitted
I_in                follower input current                      fitted
O, E                follower offset and its slope against V_R   fitted
==================  ==========================================  ==============

2. Block runs
=============

The block runs are listed below. The unit devices are copied from the netlist
under test, taking for every kind the parameters that most of vref_core's
units share, so the units carry the extracted junctions and pre_layout=0 and a
single odd unit is not followed (doc/failure_notes.rst, note 19).

=============  ==================================================================  ==================
Run            Content                                                             Gives
=============  ==================================================================  ==================
units          one top unit under its cascode at 1.08, 1.2 and 1.32 V, one         V_Tt, m_t, s_1,
               bottom unit, and one top unit with drain and source on the node     s_2, V_Tb, n_b,
               (no channel current, so half its gate current is I_gs), node        I_gs
               swept 80 to 300 mV, 0 to 70 C in 10 C steps
array          vref_trim at code 0 on the forced node, and three followers with    I_off, I_in, O, E,
               their own bias at the three supplies, same sweep                    I_B(T)
mismatch       100 top units and 100 bottom units at 0 and 70 C, and 100           unit spreads,
               followers with their own bias at 27 C in a deck of their own,       follower offset
               each its own instance, the corner's MOS mismatch sections, seed 1   sigma
noise          .noise of vref_top at the chosen code (vcore), of vref_bias and     noise density,
               vref_buf in unity gain on their load (vout), and of one bottom      known answer
               unit fed with its operating current
=============  ==================================================================  ==================

The fits use a window of 30 mV either side of the node voltage at which equal
counts of top and bottom units balance, which holds every code's V_R at every
temperature.

3. Agreement
============

The model bench trims the whole reference on transistors with the production
procedure and the committed typ model (section 6), exactly as the trim bench
does, sweeps vout over 0 to 70 C at 1.2 V at the chosen code, and prints
agree_mv, the largest difference between the curve of the corner's own model
and the transistors' curve at that code. The tester's error of a reading is
drawn from a generator seeded by the sample, the code and the temperature, so
the model bench, which reads only the candidates, gets the readings of the
trim bench and chooses the same code. Both benches print code, tcode and
bcode. The figures of the model bench in the sign-off run of this revision
(`make test`, every leaf cell extracted) are listed below.

==========  =========  ==========  ============  ==============  ==========
Corner      Code       agree_mv    Model TC      Transistor TC   vout 27 C
            t/b        (mV)        (ppm/C)       (ppm/C)         (mV)
==========  =========  ==========  ============  ==============  ==========
typ         7/6        0.067       20.0          16.5            176.98
slow_cold   8/10       0.062       26.9          24.0            172.59
fast_hot    14/15      0.066       15.1          16.6            171.50
sf_hot      6/8        0.034       8.3           7.2             146.91
fs_hot      11/12      0.177       54.9          47.2            200.36
==========  =========  ==========  ============  ==============  ==========

The largest difference is 0.18 mV at fs_hot, against the row's 1 mV. The box
TCs differ by up to 7.7 ppm/C because a box TC of a flat curve is a difference
of a few tenths of a millivolt, which the 0.1 mV residuals move. The trim bench chose the same code at every
corner from the same readings (section 6).

.. figure:: datasheet_vout_temp.png

   Trimmed vout against temperature at the five corners, model as lines and
   transistors as markers. Run: sign-off run, model bench, every leaf cell
   extracted.

4. Mismatch
===========

Each sampled unit's current is split into a factor that holds over temperature
and a threshold term that scales with 1/phi_T, from its currents at 0 and
70 C. The model then draws the 27 top and 27 bottom units of the array afresh
from those spreads 400 times (seed 1), trims every draw with the production
procedure and the committed typ model on its curves read with the tester's
error, and keeps its output at 27 C. A refused draw would be counted
(model_refused_draws) and left out, and none was refused. The follower's
offset is added in quadrature. A sigma from 100 copies is known to about 7%.
The figures of the model bench runs of section 3 are listed below.

==========  ===========  ===========  ===========  ==============  ==============  ==============  ==============
Corner      Trimmed      Core,        Follower     Top unit        Top unit        Bottom unit     Bottom unit
            vout sigma   trimmed      offset       factor sigma    threshold       factor sigma    threshold
            (mV)         (mV)         (mV)         (%)             sigma (mV)      (%)             sigma (mV)
==========  ===========  ===========  ===========  ==============  ==============  ==============  ==============
typ         1.10         0.30         1.06         0.59            1.08            1.14            2.42
slow_cold   1.11         0.34         1.05         0.78            1.17            1.14            2.31
fast_hot    1.14         0.38         1.08         0.52            1.04            1.15            2.56
sf_hot      1.12         0.36         1.06         0.36            1.02            1.15            2.47
fs_hot      1.10         0.29         1.06         1.44            1.32            1.13            2.37
==========  ===========  ===========  ===========  ==============  ==============  ==============  ==============

The threshold sigma is that of the term in the exponent (V_T/m_t for a top
unit, V_T/n_b for a bottom unit). On transistors the vref_sigma row gave
0.90 mV over 30 seeds at typ (trim bench, sign-off run before the committed
typ model and the readings at vadc) and the buffer_offset_sigma row 0.85 mV
(offset bench), against the model's 1.10 mV and 1.06 mV. The follower's
offset sets the output's spread, and the trim removes most of the core's. The
model's follower sigma lies 25% above the offset bench's, about twice the
statistical uncertainty of the two estimates together, so it is the
conservative of the two.

5. Noise
========

The output noise is an estimate from .noise, because ngspice has no periodic
noise and its devices are silent in transient. The density at vcore of the
whole reference at the chosen code and the density at vout of the follower
with its bias, input held at V_R, are combined as
S_out = A^2 S_core + S_buffer, where A is the follower's low-frequency gain,
and S_out is integrated from 0.1 to 10 Hz in log-log. A known-answer check
precedes it: one bottom unit fed with its operating current at the corner (from
the model) must show the shot-noise density sqrt(2 q I)/g at the frequencies
where its spectrum is flat, within 0.8 to 1.25 times, with g from an .ac of the
same run. The band catches a slip of 4 q I for 2 q I. The figures of the
model bench runs of section 3, at each corner's production code, are listed
below (model, estimated from .noise on the extracted core and trim with the
schematic bias and buffer).

==========  ===========  ===========  ===========  =============  =============
Corner      Core         Buffer       Total        Known-answer   Unit current
            (uVrms)      (uVrms)      (uVrms)      ratio          (pA)
==========  ===========  ===========  ===========  =============  =============
typ         4.4          10.1         11.0         1.04           19.8
slow_cold   12.7         10.5         16.5         1.03           0.41
fast_hot    3.3          10.2         10.7         1.04           966
sf_hot      3.9          10.8         11.4         1.05           268
fs_hot      4.0          13.2         13.8         1.04           209
==========  ===========  ===========  ===========  =============  =============

Every corner meets the stretch row (50 uVrms). The buffer's flicker noise
leads except at slow_cold, where the core's white noise over its low
conductance does. The bias contributes under 1e-4 of the output noise power
at every corner, because the tail current's noise is common to both branches
of the input pair.

.. figure:: datasheet_noise.png

   Output noise density at typ. Run: sign-off run, model bench, .noise
   estimate on the extracted core and trim with the schematic bias and buffer.

6. Production trim
==================

6.1 Production model
--------------------

Production uses one model for every part. It is characterised once at typ on
the nominal sample (no mismatch) by the block runs of section 2, and its
parameters at each block temperature are committed at full precision in
model/typ_model.toml. The file is written by `make typmodel`, which runs the
typmodel bench of signoff/vref.toml (benches/typ_model.py) and copies its
output. signoff run skips that bench, because no row reads it, so the file
must be written again whenever a drawn cell, the block runs or the PDK
change. A model loaded from the file gives exactly the curves of the
characterised one, and a missing or garbled file stops the bench with its
name and fault. The trim and model benches take the procedure's candidates
and slopes from this file at every corner and seed. Each corner's own model,
characterised by the model bench, serves the agreement row only (section 3).

6.2 Readings
------------

At the first test temperature (5 C) the tester sets each candidate code,
waits 20 ms and reads vadc with adc_en low while it draws its readout current
from vadc. It then reads the same codes at the second test temperature
(65 C). With adc_en low vref_adc keeps vadc inside its loop, so the loop gain
takes up the readout current. With adc_en high its output followers work
open loop, and 100 pA drops vadc by about 0.48 mV through their output
impedance (section 6.4). The trim
sets the TC of vout, which the rows judge unloaded with adc_en low.

The candidates (44 codes for the typ model) are the codes that minimise the
model's box TC over 0 to 70 C when a slope shift of up to 12 uV/K either way
is added to every code. That covers mismatch, model error and the process
corners against the typ model. The nominal parts at slow_cold and sf_hot
shift by +7.7 uV/K against it, and a first mismatch run at slow_cold, stopped
after nine samples, reached +9.6 uV/K, so the span was widened from 10 to
12 uV/K at the cost of eight more candidates. The measured slopes are then fitted as
shift + scale x the model's slopes, every candidate's model curve is turned
to that fitted slope, keeping the model's curvature, and the code with the
least box TC is chosen. Each code's own measured slope is not used for the
choice, because it carries the tester's error (design review, R19).

The tester's accuracy (default 50 uV a reading, one sigma) sets the slope
uncertainty of a code, and the procedure refuses test temperatures that read
a slope to worse than 1.5 uV/K. When the measured slopes leave the fit by
more than four times that uncertainty plus 1 uV/K (model_trusted = 0), the
part is read at every code at both temperatures and trimmed by the least
two-point difference (fallback = 1). The wait of 20 ms is held by the
codestep bench, whose worst settling to 0.1 mV over its eight code steps is
8.1 ms (slow_cold).

6.3 Refused parts
-----------------

A part is refused, and no code is fused, in either of two cases:

* the fitted slope shift lies outside the 12 uV/K either way that the
  candidates cover (model_covered = 0), so the best code may not be among
  them and the model can't check the readings;
* the code found, by the candidates or by the all-codes fallback, has a model
  slope within one trim step of the largest or the smallest slope of any
  code.

One trim step is the spread of the model's slopes between the test
temperatures divided by the 30 one-LSB moves from code 0/15 to code 15/0,
3.08 uV/K for the typ model, which is the step of about 3 uV/K that a code
change makes near the middle of the range. A code that close to the end of
the array's reach leaves the part less than one step of correction in reserve,
so the part may need more than the array has, and a false slope from a tester
load or a fault drives the choice exactly there (design review, R29). For the
typ model the rule refuses codes 0/14, 0/15, 14/0 and 15/0. A rule on tcode or
bcode at 0 or 15 would refuse good parts, because codes such as 0/1 or 14/15
give ratios near the middle of the range.

A refused part prints refused = 1, its reason on standard error, and no code,
tc_ppm_per_c or vref_mv, so the rows that read those figures find no value
and fail at that corner. The bench still exits 0 with its other figures,
among them the all-codes search and, for a code refused at the end of the
range, refused_code. A refused part at a corner is a failure of that corner.

6.4 Results
-----------

The trim bench reads every code at both test temperatures at vadc with 100 pA
drawn from it and adds the tester's error to every reading (seeded normal
noise of 50 uV). The procedure asks for its candidates from those readings,
the all-codes search uses all of them, and both chosen codes are swept over
0 to 70 C at vout without tester error. The figures of the trim bench in the
sign-off run of this revision (`make test`, every leaf cell extracted) are
listed below. No part was refused.

==========  ============  ===========  ==========  ==============  ==========  ==========
Corner      Procedure     Slope        TC          All-codes       TC          vout 27 C
            code (t/b)    shift        (ppm/C)     search (t/b)    (ppm/C)     (mV)
                          (uV/K)
==========  ============  ===========  ==========  ==============  ==========  ==========
typ         7/6           -1.18        16.5        15/13           19.6        176.98
slow_cold   8/10          +7.70        24.0        9/10            31.6        172.59
fast_hot    14/15         +3.38        16.6        13/13           16.7        171.50
sf_hot      6/8           +7.48        7.2         11/14           12.9        146.91
fs_hot      11/12         +5.71        47.2        0/0             54.0        200.36
==========  ============  ===========  ==========  ==============  ==========  ==========

The procedure reads 44 codes at each temperature instead of 256. Its TC lies
under that of the all-codes search at every corner, by 0.1 ppm/C at fast_hot.
Every corner meets the TC row (150 ppm/C) and its stretch (60 ppm/C). The
slope shifts against the typ model reach +7.7 uV/K at slow_cold and +7.5 uV/K
at sf_hot, inside the span of 12 uV/K. The model bench
read the same 88 values and chose the same code at every corner.

The same runs read the chosen code at vadc unloaded and with 100 pA in both
modes of adc_en, as listed below. The false slope is the change of the
measured slope that the load makes.

==========  ==============  ==============  ==============  ===========  ===========
Corner      Load drop       False slope,    False slope,    vadc TC,     vadc - vout
            5 / 65 C,       adc_en low      adc_en high     adc_en high  at 27 C
            adc_en low      (uV/K)          (uV/K)          (ppm/C)      (mV)
            (uV)
==========  ==============  ==============  ==============  ===========  ===========
typ         1.34 / 1.40     -0.001          +0.097          16.3         -0.061
slow_cold   1.27 / 1.79     -0.009          +0.089          23.9         -0.059
fast_hot    0.94 / 1.39     -0.008          +0.125          17.1         -0.060
sf_hot      1.43 / 1.67     -0.004          +0.098          7.5          -0.054
fs_hot      1.23 / 1.41     -0.003          +0.101          47.0         -0.065
==========  ==============  ==============  ==============  ===========  ===========

With adc_en low 100 pA moves the measured slope by at most 0.009 uV/K, under
a three-hundredth of a trim step. The trim bench was also run with 2 nA drawn
from vadc and with 0.5 nA sourced into it at the five corners (`make readout`,
every leaf cell extracted, datasheet section 5.2). With 2 nA drawn typ moved from 7/6 to 5/4 (17.3 ppm/C
against 16.5), with 0.5 nA sourced fs_hot moved from 11/12 to 7/8 (45.9 ppm/C
against 47.2), and the other corners kept their codes with both loads. The
readout path therefore allows 2 nA drawn with adc_en low. With adc_en high
100 pA drops vadc by 0.47 to 0.50 mV at both test temperatures and writes
+0.09 to +0.13 uV/K, because the output followers' impedance of about 5 MOhm
changes little with temperature, but 2 nA would drop vadc by about 10 mV, so
the tester reads with adc_en low.

An operating point that fails gmin and source stepping falls back to a
transient one, which can leave the bias in a false state. A first mismatch
run at slow_cold, on an earlier vref_adc and stopped after 27 samples, had 47
of 15,665 operating points in five samples fall back, one of them with vout
at 271 mV and I_B at 25 nA at a sweep temperature. The trim and model benches
therefore solve such a point again with raised Newton iteration limits (itl1
and itl2 of 500), and fail when it falls back again. With those limits the
256 readings at 5 C of the worst sample converged without a fallback. Raised
limits on every point would double the bench's time, so they are used on
the retry only, and fallback_ops counts the points solved again.

The procedure was also run over 30 mismatch seeds at slow_cold, sf_hot and
fs_hot (`make mismatch`, doc/mismatch.rst). One of the 90 samples was refused
(sf_hot, shift +12.1 uV/K), and the trimmed TC of the others reached 59.7 ppm/C
at fs_hot.

7. Planted fault
================

tests/faults/trim_bottom_units_narrow.patch draws every bottom unit of
vref_trim at 2.5 um instead of 5 um, in the schematic and the layout script
alike, so LVS still matches. The model takes every unit equal to the core's and
can't follow it, and signoff must find model_agreement missed. On a patched
copy the model bench at typ found the part's slopes off the model's, read all
256 codes and gave 5.1 mV. The fault first planted, in bit 3 only, was trimmed
around (doc/failure_notes.rst, note 22).

8. What the model leaves out
============================

The model holds no well capacitance or junction leakage of the n-wells, which
neither the MOS model nor the extraction gives (signoff/pending,
well_capacitance). It describes DC behaviour only, so start-up, code steps and
supply steps are taken from their benches. The top units of an on bit reach
vcore through their switch, whose drop of microvolts is left out, and the units
of a bit are taken equal to the core's, which is what the planted fault
exploits.
