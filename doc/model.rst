=====================================================
Model and production trim of the trimmed 2T reference
=====================================================

The model predicts vout of the whole reference against temperature, supply
and trim code from block simulations at one corner. It is the 2T relation of
the design note (section 2) with the terms that the drawn cells add, and its
parameters are fitted to block runs that the model bench makes at the same
corner on the netlist that sign-off simulates (the extracted vref_core and
vref_trim beside the schematic vref_bias and vref_buf). The production
procedure uses the model to pick the trim code from vout read at two test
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
procedure (section 6), sweeps it over 0 to 70 C at 1.2 V at the chosen code, and
prints agree_mv, the largest difference between the model's curve and the
transistors' curve at that code. The figures of the model bench in the sign-off
run of this revision (`make test`, extracted core and trim) are listed below.

==========  =========  ==========  ============  ==============  ==========
Corner      Code       agree_mv    Model TC      Transistor TC   vout 27 C
            t/b        (mV)        (ppm/C)       (ppm/C)         (mV)
==========  =========  ==========  ============  ==============  ==========
typ         11/10      0.067       18.8          17.9            176.82
slow_cold   5/7        0.061       24.7          23.3            172.33
fast_hot    14/15      0.066       15.1          16.6            171.50
sf_hot      6/8        0.033       8.3           7.2             146.91
fs_hot      10/12      0.173       48.1          43.1            199.65
==========  =========  ==========  ============  ==============  ==========

The largest difference is 0.17 mV at fs_hot, at 0 C, against the row's 1 mV.
The box TCs differ by up to 5 ppm/C because a box TC of a flat curve is a
difference of a few tenths of a millivolt, which the 0.1 mV residuals move.
The model's slope sits 0.4 to 1.8 uV/K above the transistors', and the
procedure takes that out with the slope shift that it fits (section 6). The
model bench reads its own candidates with its own tester error, so at typ it
chose 11/10 where the trim bench chose 7/6.

.. figure:: datasheet_vout_temp.png

   Trimmed vout against temperature at the five corners, model as lines and
   transistors as markers. Run: sign-off run, model bench, extracted core and
   trim with the schematic bias and buffer.

4. Mismatch
===========

Each sampled unit's current is split into a factor that holds over temperature
and a threshold term that scales with 1/phi_T, from its currents at 0 and
70 C. The model then draws the 27 top and 27 bottom units of the array afresh
from those spreads 400 times (seed 1), trims every draw with the production
procedure on its own curves read with the tester's error, and keeps its output
at 27 C. The follower's offset is added in quadrature. A sigma from 100
copies is known to about 7%. The figures of the model bench in the sign-off
run of this revision are listed below.

==========  ===========  ===========  ===========  ==============  ==============  ==============  ==============
Corner      Trimmed      Core,        Follower     Top unit        Top unit        Bottom unit     Bottom unit
            vout sigma   trimmed      offset       factor sigma    threshold       factor sigma    threshold
            (mV)         (mV)         (mV)         (%)             sigma (mV)      (%)             sigma (mV)
==========  ===========  ===========  ===========  ==============  ==============  ==============  ==============
typ         1.10         0.29         1.06         0.59            1.08            1.14            2.42
slow_cold   1.09         0.29         1.05         0.78            1.17            1.14            2.31
fast_hot    1.14         0.36         1.08         0.52            1.04            1.15            2.56
sf_hot      1.12         0.35         1.06         0.36            1.02            1.15            2.47
fs_hot      1.10         0.31         1.06         1.44            1.32            1.13            2.37
==========  ===========  ===========  ===========  ==============  ==============  ==============  ==============

The threshold sigma is that of the term in the exponent (V_T/m_t for a top
unit, V_T/n_b for a bottom unit). On transistors the vref_sigma row gives
0.90 mV over 30 seeds at typ (trim bench) and the buffer_offset_sigma row
0.85 mV (offset bench), against the model's 1.10 mV and 1.06 mV. The follower's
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
same run. The band catches a slip of 4 q I for 2 q I. The figures of the model bench in
the sign-off run of this revision are listed below (model, estimated from
.noise on the extracted core and trim with the schematic bias and buffer).

==========  ===========  ===========  ===========  =============  =============
Corner      Core         Buffer       Total        Known-answer   Unit current
            (uVrms)      (uVrms)      (uVrms)      ratio          (pA)
==========  ===========  ===========  ===========  =============  =============
typ         4.0          10.1         10.9         1.04           19.8
slow_cold   13.7         10.5         17.3         1.04           0.41
fast_hot    3.3          10.2         10.7         1.04           966
sf_hot      3.9          10.8         11.4         1.05           268
fs_hot      3.7          13.2         13.7         1.04           206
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

The model that production uses is characterised once, at typ, by the block
runs of the model bench. The benches pair each corner with its own model,
which stands for a model characterised again on the process split of a lot.

At the first test temperature (5 C) the tester sets each candidate code,
waits 20 ms and reads vout. It then reads the same codes at the second test
temperature (65 C). The candidates (34 to 38 codes) are the codes that
minimise the model's box TC over 0 to 70 C when a slope shift of up to
10 uV/K either way is added to every code. That covers mismatch and model
error, and the shift of a part at another process corner against the typ
model (7.9 uV/K at slow_cold, from the readings of the sign-off run). The
measured slopes are then fitted as shift + scale x the model's slopes, every
candidate's model curve is turned to that fitted slope, keeping the model's
curvature, and the code with the least box TC is chosen. This replaces the
search for the least two-point difference, which leaves the curvature
unbalanced. Each code's own measured slope is not used for the choice,
because it carries the tester's error (design review, R19).

The tester's accuracy (default 50 uV a reading, one sigma) sets the slope
uncertainty of a code, and the procedure refuses test temperatures that read
a slope to worse than 1.5 uV/K. When the measured slopes leave the fit by more
than four times that uncertainty plus 1 uV/K (model_trusted = 0), or the
fitted shift lies outside the span (model_covered = 0), the part is read at
every code at both temperatures and trimmed by the least two-point difference
(fallback = 1). The wait of 20 ms is held by the codestep bench, whose worst
settling to 0.1 mV is 8.6 ms (slow_cold, code 0 to 128).

The trim bench reads every code at both test temperatures and adds the
tester's error to every reading (seeded normal noise of 50 uV). The procedure
asks for its candidates from those readings, the all-codes search uses all of
them, and both chosen codes are swept over 0 to 70 C without tester error. The
figures of the trim bench in the sign-off run of this revision (extracted core
and trim) are listed below.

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

The procedure reads 34 to 37 codes at each temperature instead of 256. Its
TC lies under that of the all-codes search at four corners and equals it at
fast_hot (16.746 against 16.743 ppm/C). It is 4.7 ppm/C lower at sf_hot, where
the tester's error moved the search to 12/15. The slope
shifts that it fitted are -0.5 to -1.8 uV/K, inside the span. Every corner
meets the stretch row of 60 ppm/C. The nominal code of the benches
(benches/nominal.inc) is the procedure's choice at typ, 7/6.

The procedure was also run over 30 mismatch seeds at slow_cold, sf_hot and
fs_hot (`make mismatch`, doc/mismatch.rst).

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
