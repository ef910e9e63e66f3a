==============================================
Design note: 2T core of the trimmed reference
==============================================

1. Core as drawn
================

The core is a two-transistor reference. A gate-grounded sg13_lv_nmos (the top device) feeds its
subthreshold current into a diode-connected sg13_hv_pmos (the bottom device), and vcore settles
where the two currents are equal. vref_core holds 12 top units of 22 um / 0.5 um, each under an
sg13_lv_nmos cascode of 132 um / 3 um with its gate at vss, and 12 bottom units of 5 um / 0.4 um
with the n-well at vcore, which is their source. vref_trim adds 8, 4, 2 and 1 top units of the same
structure and 8, 4, 2 and 1 bottom units. Each bit joins vcore through one sg13_hv_nmos switch,
and the units of an off bit float behind it (section 7). Every device is one finger (section 11).

The figures of core and trim together (operating point and DC temperature sweep of the two cells
alone, schematic, typ, ``make note``) are listed below. Codes are written tmod/bmod, and the TC is
the end-point slope from 0 to 70 C. The supply current includes the drain tunnelling of the
cascodes, and the core current is the channel current of the on bottom units (leak bench, typ,
schematic).

==========================  ======================  ==============================
Quantity                    Condition               Value
==========================  ======================  ==============================
V_R                         code 8/8                176.0 mV
TC, 0 to 70 C               code 0/0                +0.9 ppm/C
TC, 0 to 70 C               code 0/15               -287 ppm/C
TC, 0 to 70 C               code 15/0               +263 ppm/C
TC, 0 to 70 C               code 15/15              +0.4 ppm/C
Supply current, core+trim   all codes               4.16 to 4.44 nA
Core current                codes 0/0 and 15/15     0.232 and 0.523 nA
Supply current, core+trim   slow_cold, all codes    0.509 to 0.514 nA
Supply current, core+trim   fast_hot, all codes     44 to 59 nA
==========================  ======================  ==============================

Codes of equal top and bottom counts now give the same V_R and TC, because an off bit adds
nothing to vcore. With the array of revision ed9eb2a, code 0/0 gave +75 ppm/C against +0.5 ppm/C
for code 15/15. The plan budgets 0.2 to 0.5 nA for the core at typ, which the core current meets.
Section 8 states where the cells depart from the plan.

2. Operating point and zero-TC condition
========================================

In weak inversion the top device, with gate and bulk at vss and source at vcore, and the bottom
diode, with its well at its source, carry

.. code-block:: text

   I_top    = I_S,top    * exp(-V_T,top / (n_t phi_T) - V_R / phi_T)
   I_bottom = I_S,bottom * exp((V_R - V_T,bottom) / (n_b phi_T))

Setting the two equal gives

.. code-block:: text

   V_R = n_b/(n_b + 1) * (V_T,bottom/n_b - V_T,top/n_t + phi_T ln(I_S,top / I_S,bottom))

which is the plan's equation,
V_R = (V_T,bottom - V_T,top)/(n + 1) + n/(n + 1) phi_T ln(I_S,top/I_S,bottom),
when n_t = n_b = n. With V_T taken at a current density I_0 per square on both devices,
I_S = I_0 W/L, so the log term is the width ratio r = (W/L)top / (W/L)bottom.

The ratio sets the temperature coefficient and the device pair sets V_R. With n constant,
dV_R/dT = 0 gives

.. code-block:: text

   ln r_0 = -(q/k) * d/dT (V_T,bottom/n_b - V_T,top/n_t)
   V_R0   = n_b/(n_b + 1) * (V_T,bottom/n_b - V_T,top/n_t) extrapolated to 0 K

The kit's n changes by up to 3% over 0 to 70 C, which moves r_0 by a large factor. The ratio in
this note is therefore found from V_R(0 C) = V_R(70 C), with V_T and n taken at both temperatures.
For hvp 0.4 under lvn 0.5 this gives V_R = 161.7 mV + 13.98 mV ln r at 0 C and
160.4 mV + 17.73 mV ln r at 70 C, so ln r_0 = 0.35 and r_0 = 1.4. Note that r_0 depends
exponentially on a small slope difference. An error of 0.1 mV/K in dV_T/dT moves r_0 by a
factor of about 2, so the ratio must come from simulation and the trim must cover the rest.
The model of the whole reference (doc/model.rst) solves this balance with the terms that the
drawn cells add, with V_T and n fitted at the operating point of each corner.

3. Device thresholds
====================

V_T is the gate voltage at which the drain current is 1 nA x W/L (constant-current method, deep in
weak inversion for every device, so the exponential law holds down to the operating point), and n is
taken from the slope of ln I_D at that point. Every device is one unit (22 um for the top, 5 um for
the bottom), because the kit's lv NMOS current per um depends on the finger width far beyond the
narrow-width range. At V_GS = 0 and L = 0.5 um it is 0.25, 0.58, 2.45 and 3.47 times the 22 um
figure (1.04 nA/um) at 2, 10, 100 and 264 um. The ratio is therefore a ratio of unit counts, and the
sweeps build every device of whole fingers of the unit width. Tops are measured at V_DS = 1.0 V with
source and bulk at vss, as in the bare pair. Diodes are measured at V_DS = V_GS, PMOS wells at their
source.

The thresholds at typ are listed below (V_T in mV, magnitude for PMOS, benches/pair_sweep.py,
schematic).

==========  =======  =====  =======  =====  =======  =====  ===========
Device      V_T 0 C  n 0 C  V_T 27   n 27   V_T 70   n 70   dV_T/dT
                                                            (mV/K)
==========  =======  =====  =======  =====  =======  =====  ===========
lvn 0.5     58.4     1.233  20.8     1.229  -41.5    1.227  -1.426
lvn 1       31.6     1.214  -5.9     1.211  -68.2    1.212  -1.427
lvn 2       14.4     1.205  -23.0    1.204  -85.3    1.207  -1.424
lvn 5       -2.1     1.201  -39.4    1.201  -101.6   1.206  -1.421
lvp 5       223.3    1.202  192.7    1.210  139.6    1.220  -1.196
lvp 0.13    271.9    1.409  238.8    1.391  182.8    1.365  -1.273
hvn 0.45    464.8    1.342  431.2    1.350  372.9    1.372  -1.312
hvp 0.4     467.5    1.462  424.3    1.474  349.8    1.497  -1.681
==========  =======  =====  =======  =====  =======  =====  ===========

The name gives the device and its length in um (lvn sg13_lv_nmos, lvp sg13_lv_pmos,
hvn sg13_hv_nmos, hvp sg13_hv_pmos). These thresholds sit far below the process specification's
figures because they are taken at 1 nA per square rather than near strong inversion.

.. figure:: pair_vt.png

   V_T(T) and n of the candidate devices. Run: benches/pair_sweep.py, schematic, typ.

4. Candidate pairs
==================

Each pair was swept over 25 width ratios from 0.001 to 1000 (whole units, within 1%) with the top
drain at vdd (1.2 V), and r_0 is the ratio at which V_R(70 C) = V_R(0 C). The pair was then built at
r_0 with 12 top units (264 um) and simulated at typ, slow_cold and fast_hot. C_vcore is taken from
the admittance at vcore at 100 Hz (typ), with the bottom n-well added for PMOS at 0.24 fF/um2 of
well, since the MOS model has no well junction. The floor is the slow_cold current of the lowest
code, taken as 12/20 of the mid-code current, divided by C_vcore.

The results are listed below (V_R at 27 C, box TC at r_0 over 0 to 70 C, currents in nA at typ,
slow_cold and fast_hot, benches/pair_sweep.py, schematic).

==============  ========  =====  =====  =====  =====  =====  =====  =====  ======  =====  =====
Top             Bottom    r_0    r_0    V_R0   V_R0   Box    I typ  I sc   I fh    C_vc   Floor
                          eq.    sim.   eq.    sim.   TC                           (pF)   (pA/
                                        (mV)   (mV)   ppm/C                               pF)
==============  ========  =====  =====  =====  =====  =====  =====  =====  ======  =====  =====
lvn 0.5         lvp 5     0.175  0.111  53.3   51.7   60     47.6   1.81   1329    320    3
lvn 0.5         lvp 0.13  0.029  0.013  37.0   32.7   147    93.8   1.93   3036    7.24   160
lvn 0.5         hvn 0.45  0.22   0.248  151.3  158.1  26     1.32   0.058  58.2    1.03   34
lvn 0.5         hvp 0.4   1.47   1.92   167.4  180.2  8      0.76   0.047  26.7    0.35   81
lvn 1           lvp 5     0.141  0.100  62.1   61.3   50     37.5   1.67   951     176    6
lvn 1           lvp 0.13  0.025  0.015  47.2   44.7   124    68.4   1.59   2090    3.39   281
lvn 1           hvn 0.45  0.176  0.181  160.5  165.1  27     1.14   0.057  44.6    0.75   45
lvn 1           hvp 0.4   1.17   1.41   176.9  186.9  13     0.67   0.046  20.7    0.29   95
lvn 2           lvp 5     0.133  0.102  69.1   68.9   43     24.1   1.22   563     86.5   8
lvn 2           lvp 0.13  0.025  0.016  55.3   53.7   107    41.9   1.08   1201    1.61   404
lvn 2           hvn 0.45  0.164  0.161  167.7  171.1  29     0.85   0.052  28.4    0.50   62
lvn 2           hvp 0.4   1.10   1.17   184.3  192.4  19     0.55   0.044  14.0    0.24   109
lvn 5           lvp 5     0.133  0.110  76.6   77.2   39     12.0   0.70   252     32.0   13
lvn 5           lvp 0.13  0.026  0.019  64.0   63.3   93     19.7   0.59   520     0.67   528
lvn 5           hvn 0.45  0.164  0.149  175.5  177.7  33     0.58   0.046  14.7    0.31   88
lvn 5           hvp 0.4   1.09   1.06   192.4  197.9  30     0.42   0.041  7.9     0.20   123
lvn 0.5, casc.  hvp 0.4   1.47   3.52   167.4  176.0  23     1.97   0.229  26.0    0.32   425
==============  ========  =====  =====  =====  =====  =====  =====  =====  ======  =====  =====

The last row is the cells' own unit, with the 132 um / 3 um cascode under each top unit. The hv
pairs meet both the V_R window (0.08 to 0.20 V) and the current floor (10 pA/pF). No lv PMOS pair
reaches 80 mV, because its threshold exceeds the top's by only about 0.2 V at 1 nA per square. The
long lv PMOS also needs a bottom 9 to 10 times larger in squares than the top, which puts 30 to 320
pF on vcore.

The cells themselves, with their wire loads, give the figures below (typ, 0 to 70 C, r from the
unit counts, currents at typ, slow_cold and fast_hot, benches/pair_sweep.py, schematic). The drawn
cells carry no estimated loads, so these rows are taken without the wells of the bottom units,
which cells/vref_top.spice adds on vcore (section 12).

===============  =====  =======  ========  =====  ======  ======  =====  ========
Circuit          r      V_R      End-pt.   Box    I typ   I sc    I fh   C_vcore
                        (mV)     TC ppm/C  TC     (nA)    (nA)    (nA)   (pF)
===============  =====  =======  ========  =====  ======  ======  =====  ========
vref_core        3.52   176.0    +0.9      22     1.97    0.229   26.0   0.45
core+trim 0/0    3.52   176.0    +0.9      22     4.16    0.509   44.1   0.46
core+trim 0/15   1.56   162.8    -287      287    4.30    0.512   51.1   0.60
core+trim 8/8    3.52   176.0    +0.4      22     4.31    0.512   51.8   0.76
core+trim 15/0   7.92   189.1    +263      263    4.24    0.510   48.7   0.87
core+trim 15/15  3.52   176.0    +0.4      22     4.44    0.514   58.6   1.03
===============  =====  =======  ========  =====  ======  ======  =====  ========

The currents in this table are supply currents. The core current and C_vcore of the lowest code at
slow_cold are the figures that start-up needs, and section 10 gives them for the whole reference.

5. Width and length sweeps
==========================

The width-ratio sweep under the lvn 0.5 top is plotted below with the V_R equation beside it. The
equation follows the hv curves within about 100 ppm/C near r_0 and drifts away from them far from
it. It places r_0 within a factor 1.3 of the simulated one on every bare hv pair, and within a
factor 2.2 on the lv PMOS pairs, whose diodes run at V_R of 1.3 to 3 phi_T, where the drain term
1 - exp(-V_DS/phi_T) is not negligible.
Near r_0 of hvp 0.4, V_R rises by about 37 mV per decade of ratio and the TC by about 300 ppm/C
per e-fold of ratio.

.. figure:: pair_ratio.png

   End-point TC over 0 to 70 C against width ratio, lvn 0.5 top. Run: benches/pair_sweep.py,
   schematic, typ.

The length sweep is plotted below. A longer top lowers r_0 slightly, raises V_R0 by 10 to 30 mV from
0.5 um to 5 um and lowers the current at a given width (0.76 to 0.42 nA over hvp). It also raises
the box TC left at r_0 from 8 to 30 ppm/C over hvp. The equation agrees with the length sweep within
the same factor 1.3 for the hv bottoms.

.. figure:: pair_length.png

   Zero-TC ratio and V_R at zero TC against top length. Run: benches/pair_sweep.py, schematic, typ.

The cascode moves r_0 of the lvn 0.5 / hvp 0.4 pair from 1.92 to 3.52 at nearly the same V_R (176
against 180 mV). It takes the top's V_DS from about 1 V to 91 mV (vref_core, typ, 27 C), and the
DIBL of the 0.5 um top then changes both its current and its threshold slope. The equation,
extracted at V_DS = 1.0 V, does not see this, so the cascoded ratio is taken from the sweep.

6. Choice of pair
=================

The analysis favours the hv PMOS bottom that the cells use. Of the pairs that meet the window and
the floor, hvp 0.4 carries the least current at a given top width, puts the least capacitance on
vcore (0.20 to 0.35 pF at 264 um of top) and leaves the smallest curvature (8 ppm/C box at the 0.5
um top). Its V_R0 of 176 to 198 mV lies in the upper half of the window, and a 5 um top reaches 198
mV, so the corner spread can cross 0.20 V there. The 0.5 um top, cascoded as in the cells, keeps V_R
at 176 mV. hv NMOS is the fallback pair, with V_R0 of 158 to 178 mV near mid-window, but it carries
1.4 to 1.7 times the current and up to three times the capacitance at the same top width. The lv
PMOS diodes are rejected on V_R.

The pair used in the cells (hvp 0.4 under a cascoded lvn 0.5 at r = 3.52) is therefore kept, and its
ratio agrees with the simulated zero-TC ratio of that structure (TC +0.9 ppm/C for vref_core alone).

7. Trim array
=============

Each trim bit joins vcore through one sg13_hv_nmos switch of 0.15 um / 0.45 um. The top bit's
cascodes keep their drains at vdd, its top units sit between the cascodes and the switched net
tsrc, and its bottom units share one n-well at their switched source bsrc. The pins reach the switch
gates (ton and bon) through two thick-oxide inverters per bit. On, the switch gate is at vdd over
thick oxide, which carries no tunnelling current, and the switch drops microvolts at the bit's
current (code 0 and code 15/15 give the same V_R within 0.01 mV at slow_cold). Off, the gate is at
vss and the source at vcore, so V_GS is about -V_R on a device whose threshold is near 0.7 V, and it
passes femtoamperes. The units of an off bit float behind it. The top units' tsrc rises to about
0.24 V at slow_cold and 0.34 V at fs_hot, where their own channels stop, and bsrc falls to within
a millivolt of vss, so the off switch sits near V_GS = 0 with V_DS = V_R. Its leakage there is
under 1 fA at typ, slow_cold, fast_hot and fs_hot (scratch operating point, code 0).

The TC follows the width ratio on both sides of zero at every corner. For core and trim alone at
1.2 V over 0 to 70 C (scratch DC sweep, schematic), code 0/15 gives -218 ppm/C at fs to -285 ppm/C
at tt, and code 15/0 gives +266 ppm/C at tt to +372 ppm/C at fs.

Three earlier arrays switched the top units on their vdd side and the bottom units on their vss
side or at their gates, as the plan asked, so that no switch touched vcore. Each left the off units
on vcore, and their overlap tunnelling, junctions and wells with them. The last of them missed the
core leakage row at code 0 (9.5% at slow_cold), put 1.07 pF on vcore at code 0, and coupled supply
steps into vcore through the off bottom gates at vdd. The attempts are recorded in
doc/attempts_core_leakage.rst. The production procedure at typ picks code 7/6 on the extracted
cells (benches/nominal.inc), where the core current is 0.36 nA (leak bench, typ, extracted).

8. Departures from the plan
===========================

The cells depart from the plan in the places listed below, with the reason and the rows that they
put at risk.

========================  ====================  ======================  ===========================
Item                      Plan                  Cells (schematic)       Rows at risk
========================  ====================  ======================  ===========================
Supply current of core    0.2 to 0.5 nA         4.2 to 4.5 nA           supply current at every
and trim, typ                                                           corner (stretch, 100 nA),
                                                                        typ total target 6 nA
Supply current of core    about 18x typ         45 to 60 nA             supply current at every
and trim, fast_hot                                                      corner (stretch, 100 nA)
Top gate current,         part of the 0.3%      3.7% of the core        printed apart as gate_pct,
slow_cold                 leakage budget        current (schematic)     model agreement at 0 C
Buffer mirror             V_GS3 = V_R,          hv NMOS 20/20 um,       none found, follower error
                          lv NMOS               V_GS3 near 0.38 V       under 0.2 mV at every corner
Trim switches             top on the vdd side,  one sg13_hv_nmos per    supply-step rows (section
                          bottom on the vss     bit on vcore, thick     11), wait before a trim
                          side, none on vcore   oxide                   reading (review R17)
Buffer input pair         W at most 0.5 um      hv PMOS 4/12.5 um       none found, offset sigma
                          (lv PMOS)                                     1.04 mV at typ
========================  ====================  ======================  ===========================

The core current itself (bottom channel current, 0.23 to 0.52 nA at typ) is within the plan. The
supply current is about ten times the plan because the 27 lv cascodes have their drains at vdd and
their gates at vss, so 1.2 V lies across their drain overlap, and their tunnelling (about 0.15 nA
each at typ) is drawn from vdd. It does not reach vcore. Smaller cascodes would cut it, but they
shrink the top device's drain voltage (33 to 59 mV against 91 mV). The typ supply-current row
(40 nA) keeps its margin.

At slow_cold the top units carry about 0.43 pA each, and their source-side overlap current is 2.6
to 2.7% of the core current on the extracted cells (3.65% on the schematic). The leak bench prints
this share as gate_pct beside leak_pct, because it belongs to the top device and is present in
every 2T core of this pair. It moves V_R and its curvature at the cold end, which the trim and the
model must absorb.

The plan set the buffer mirror to V_GS3 = V_R. The tunnelling bias current falls with temperature
(0.64 to 0.26 nA over 0 to 70 C at typ), so an lv mirror sized that way dropped under 4 phi_T at
the hot end and at fs_hot, where the follower error reached 7.4 mV. The hv mirror keeps both
devices saturated with V_GS3 of 0.23 to 0.44 V over the corners, and the follower error is 0.02 to
0.15 mV.

9. Start-up at the lowest code
==============================

Start-up is slowest at code 0 and slow_cold, where the core current is least. The startup bench
ramps the supply in 10 us, 1 ms and 10 ms at codes 0, nominal and 255, counts the 1% settling of
vout from the end of each ramp, and prints the worst of the nine. The figures of code 0 at
slow_cold are listed below (cvcore and leak benches, startup bench, extracted cells with the wells
lumped on vcore).

================================  ===============  ===============
Quantity                          ed9eb2a          This revision
================================  ===============  ===============
C_vcore, code 0                   1.27 pF          0.48 pF
Core current, code 0              4.9 pA           5.1 pA
Core current per pF               3.9 pA/pF        10.7 pA/pF
Start-up of code 0, worst ramp    11.3 ms          4.4 ms
Start-up, worst code and ramp     11.3 ms          5.6 ms (240)
================================  ===============  ===============

The revision ed9eb2a column is schematic and comes from the second review. The off units of that
array kept their junctions and floating drains on vcore, and 0.7 pF of the 1.27 pF was theirs. With
the switches on vcore an off bit adds only its switch's junction, so code 0 meets the plan's
floor of 10 pA/pF. Code 0 is no longer the slowest code, because an on top bit brings the 22 fF of
each unit's junctions and wiring but little current. Code 240 (every top bit, no bottom bit) has
9.5 pA/pF on the schematic (third review, R18), and the startup bench therefore runs codes 0, 240,
nominal and 255 behind its three ramps. Its worst is 5.6 ms at code 240 after the 10 us ramp, so
the start-up row keeps a margin of 3.6x on the extracted cells. The 122 fF of
lumped well capacitance is a quarter of C_vcore at code 0, and it is overstated there (section 12).

10. Finger geometry
===================

The kit's lv NMOS carries 0.25, 0.58, 1, 2.45 and 3.47 times the current per um of a 22 um finger
at fingers of 2, 10, 22, 100 and 264 um (section 3), so the finger width is part of the design
point. Every device in the cells is written with its finger count (ng=1), and the layout draws each
as one finger of the simulated width: cascodes of 132 um / 3 um, top units of 22 um / 0.5 um,
bottom units of 5 um / 0.4 um, switches of 0.15 um / 0.45 um and inverter devices of 0.3 um / 1 um.
LVS compares the sizes device by device. With the finger counts written, ``make note`` gave the
same pair figures as before in every printed digit, because the sweep already built its devices of
whole fingers. The cells' rows of section 4 moved with the new trim array only.

11. Supply steps
================

The specification gives no figures for the ADC behind the reference. The rows below assume a
10-bit converter sampling at up to 1 kS/s, which covers the biopotential and sensor signals of a
patch, and they must be revisited if the ADC is finer or faster. A supply step, for example when
the radio of the patch starts, must not corrupt more than the conversion in progress. vout must therefore stay inside the 1% band that the start-up row takes
as settled, and it must be back within 1 LSB (0.1%) before the next conversion, 1 ms later. These
are the limits of the two project rows supply_step_peak and supply_step_recovery, which the step
bench measures on 10 us steps from 1.32 to 1.08 V and back at codes 0, 31 (the lowest V_R),
nominal and 255.

At revision ed9eb2a the off bottom units held their gates at vdd over a well and source at vcore,
and the steps moved vout by up to 12.3% at slow_cold, back within 0.1% after 17.0 ms (step bench on
a copy of that revision, schematic). The switches on vcore removed that path. The buffer's tail
then dipped because ibn trailed the supply edge, and a 0.6 pF cap_cmim from ibn to vdd with a
smaller input pair cut the peak to 0.81% at codes 0 and 254 on the schematic (doc/failure_notes.rst,
notes 13 and 14). On the extracted cells at four codes the peak is 0.60 to 0.92% at four corners
and 1.14% at slow_cold, at code 31. The recovery meets its 1 ms at every corner but slow_cold,
where code 0 takes 0.78 ms and the codes with bits on take 1.95 to 2.31 ms. The on switches hold
their gates at vdd, and a step couples about 4.2 fF from vdd into vcore at code 255, of which the
extracted wiring of vref_trim (vdd, the pin lines and the gate lines beside vcore, tsrc and bsrc)
holds about 3.0 fF and the switch devices about 0.15 fF each (scratch decks from the extracted
netlist of the sign-off run, doc/attempts_supply_step/attempt_3.rst). That charge is removed only by the 5
to 12 pA core current, with C/g of 1.1 to 1.3 ms (note 18). Three attempts are recorded in
doc/attempts_supply_step/, and the third shows that neither the buffer nor the loads can meet the
recovery. A shielded trim array with a switch-driver rail that does not follow the step is the
remaining fix, and it is not made in this revision, so both rows stand as out of reach with their
best figures.

12. Schematic and extracted
===========================

The drawn cells carry no estimated loads, and every bench of signoff/vref.toml simulates their
extracted netlists (Magic, capacitance only) beside the schematic bias and buffer. Magic's
extraction for this kit holds no n-well to substrate capacitance, and neither does the MOS model,
so the 27 bottom-unit wells (4.5 fF each as drawn) are lumped on vcore in cells/vref_top.spice for
both netlists. The figures are listed below (schematic and extracted runs of the same benches,
`signoff sim signoff/vref.toml BENCH --corner CORNER` with and without ``--schematic``).

==========================================  ==============  ==============
Quantity                                    Schematic       Extracted
==========================================  ==============  ==============
V_R of vref_core alone, typ                 175.98 mV       176.03 mV
V_R of vref_core alone, fs_hot              200.68 mV       200.71 mV
Untrimmed TC of vref_core alone, typ        0.9 ppm/C       14.7 ppm/C
Untrimmed TC of vref_core alone, slow_cold  55.8 ppm/C      36.7 ppm/C
All-codes search code at typ                15/14           3/2
Trimmed TC at that code, typ                26.7 ppm/C      18.5 ppm/C
Trimmed vout at 27 C, typ                   176.66 mV       177.22 mV
C_vcore, code 0, slow_cold                  0.472 pF        0.480 pF
C_vcore, code 0, typ                        0.535 pF        0.533 pF
C_vcore, code 255, typ                      1.039 pF        1.040 pF
Start-up, worst of nine, slow_cold          4.46 ms         4.40 ms
Gate current of the top units, slow_cold    3.65%           2.6 to 2.7%
==========================================  ==============  ==============

The extracted wiring adds 401 fF to vref_core and 607 fF to vref_trim, but most of it sits on the
cascode sources (205 fF on cas, 147 fF on tcas3), which carry the top current from vdd and do not
load vcore. vcore itself gains 47 fF in vref_core and 8 fF in vref_trim, about what the schematic
estimates were. The extracted devices carry Magic's source and drain areas and pre_layout=0, and
the top units then conduct slightly differently, which moves the untrimmed TC by up to 42 ppm/C and
the production code with it. The trimmed figures of both netlists are well inside their rows.

13. Output for the ADC
======================

vout is held by a follower that runs on 1.3 to 3 nA, so its output impedance is 15 to 112 MOhm
(datasheet, section 6.1). The converter of section 11 tracks its input for 20 us onto 0.2 pF and
empties that capacitor between conversions, so each conversion takes C_s V_R = 35 fC from the
reference. Shared with the 2.2 pF on vout, that charge alone moves vout by 9%, and the follower's
g_m / C of about 1/50 us can't restore it within the track time. Held by a capacitor alone, 0.1%
would need 200 pF. The ADC therefore gets its own output, vadc, from the cell vref_adc, and vout
keeps serving the sensor front end. The new output must give a sample within 0.1% (1 LSB) of the
settled vadc, must not move vout by more than 0.1% while the converter runs, and must keep the
average supply current at typ within the specification's 40 nA with the converter running at
1 kS/s. These are project rows in signoff/vref.toml, and signoff/crossings.toml holds the first
two at the slow hot crossings as well.

13.1 What the gate on vout may do
---------------------------------

Whatever senses vout holds gate charge on it, and vout absorbs charge only through its 2.2 pF.
0.1% of 177 mV on 2.2 pF is 0.39 fC. A follower whose tail current is raised by adc_en moves its
common source by n phi_T ln(I_on / I_off), about 0.16 V for a 1 nA to 90 nA step, and through
the tens of femtofarads between the pair's gate and its well and channel it moves several
femtocoulombs onto vout. A scratch run of that follower (adc_en raised for each conversion,
typ) moved vout by 1.7% with the pair's wells at its tail and by 0.5% with them at vdd. The
charge is fixed by the step, so a slower step moves it no less, and vout's own follower answers
it only through its 28 MOhm. The input stage of vref_adc therefore runs at a constant 4 I_R
(2 nA) in both modes.

The pair's wells sit at its tail, which follows vout. With the wells at vdd, a 10 us supply step
of 0.24 V reached vout through the gate-to-well capacitance of about 0.1 pF and moved it by 7.4
to 8.3% (step bench, three corners). The tail itself still moves when fb leaves vout or when the
tail current changes, and the pair's gate then couples about 5% of that movement onto vout. The
tail mirrors pth, which a 1.2 pF cap_cmim holds to vdd through a supply step, as the one on ibn
does for the buffer's tail (failure note 49), and the step bench gives 0.60 to 0.94% at the five
corners with adc_en low (sign-off run, every leaf cell extracted). A node that switches fast never runs beside pth or nref in the drawn cell
(section 16).

13.2 The sampling dip
---------------------

When the track switch closes, the empty capacitor pulls the output down by up to
C_s / (C_s + C_p), about 80% with no capacitor of its own on vadc. A loop that senses the output
integrates that dip onto its dominant node, by g_m1 times the integral of the dip over C_o1, and
the integral is about C_s V_R / g_mF whatever the output capacitor is. After the dip the output
follower restores vadc to a level that the loop has just moved, and the error decays only with
the loop's time constant. A two-stage follower of that kind (constant input stage, a source
follower inside the loop) left 0.12 to 0.28% at the end of the track time at typ in scratch runs.

vref_adc therefore keeps the output outside the loop. The loop holds two replica source followers
at vout (node fb). Five output followers of the same unit, on the same gate o1 and at the same
current per unit from the same sink reference, copy fb onto vadc. A sample pulls vadc down, the
output followers' current rises exponentially with the dip (50 times for 160 mV), and the final
approach runs with tau = (C_s + C_p) / g_mF, where g_mF = 10 I_R / (n phi_T). With
C_s + C_p = 0.25 pF and I_R of 0.44 to 0.61 nA, g_mF is 0.13 to 0.15 uS and tau 1.7 to 1.9 us
against the 20 us track time. The loop sees the dip only through the output followers'
gate-source capacitance on o1, which gives the charge back as vadc recovers.

13.3 Modes
----------

adc_en high turns on the output followers' switched sinks and joins the followers to vadc. adc_en
low turns those sinks off, saving 8 I_R, and joins vadc to fb through a thick-oxide switch, so
vadc stays valid and inside the loop. One sink unit stays on with adc_en low and holds the
followers' source node within n phi_T ln 5 of vadc, so that it does not step by a few hundred
millivolts onto vadc when adc_en rises. Two current-starved inverters (I_R into 0.12 pF) turn
adc_en into enb and en, which ramp over about 0.3 ms, so the switches move their charge into fb
and o1 slowly enough for the loop to follow. With plain inverters an earlier cut moved vout by
0.08 to 0.14% (adc bench, typ, fs_hot and fast_hot). The remaining disturbance of o1 is removed
by the loop with tau = C_o1 / g_m1, about 40 us with 2 I_R in each side of the pair. The
controller raises adc_en 2 ms ahead of the first conversion and keeps it high while it converts.
The starved stages have their limiters on the output side, because with the limiters on the rail
side the start-up and bias start-up transients stopped with a timestep too small at slow_cold.

With adc_en high the DC output impedance of vadc is 1/g_mF, 4.6 to 5.1 MOhm over the corners, and with
adc_en low it is 12 to 22 kOhm, because the loop takes up the load (adc_dc bench). A tester that reads
vadc with adc_en low therefore sees no error from its readout current. The loop's phase margin
with adc_en low is 61 deg with 3 pF more on vadc and 41 deg with 10 pF more (scratch copies of the
adc_loop bench at slow_cold and fs_hot, every leaf cell extracted), so a tester must reach vadc
with adc_en low through a path of at most 3 pF, or read it with adc_en high, where any
capacitance is harmless and the readout current counts against the impedance above.

13.4 Sizes
----------

The units and their currents are listed below. I_R is the follower's own reference current
(section 13.6), and a sink unit of W/L 1 mirrors the reference diode xnd of W/L 0.5, so each sink
carries 2 I_R.

===================  ==================================  ============  =========================
Part                 Devices                             Current       Reason
===================  ==================================  ============  =========================
Reference            self-cascode 2 x hv PMOS 0.5/100,   3.5 I_R       spread of 1.4 over the
                     hv PMOS 2/10 and 2 x 8/10,                        corners
                     hv NMOS 5/10 mirror, start-up
Input stage          hv PMOS 2/25, hv NMOS 20/20         4 I_R         offset, constant current
                     (each drawn as two halves),
                     tail 4 x hv PMOS 2/10, 1 pF on o1
Replica followers    2 x hv NMOS 24/3                    4 I_R         loop
Output followers     5 x hv NMOS 24/3                    2 to 10 I_R   speed
Sinks                2 + 5 x hv NMOS 10/10               as above      current mismatch
Enable               2 starved inverters                 I_R           slow switching
Mode switches        3 x hv NMOS 1/0.45                  none          femtoamps off
===================  ==================================  ============  =========================

The offset of vadc against vout adds the input stage (pair 0.64 mV and mirror 0.35 mV per device,
1.03 mV), the replicas against the output followers and their sinks. With six outputs those gave
0.67 and 0.57 mV, and with five they scale by sqrt(1/2 + 1/5) / sqrt(1/2 + 1/6) to about 0.69 and
0.58 mV, which gives 1.37 mV in all against the 2 mV row. The followers are wide (W/L 8) so that
o1 stays low enough to leave the input pair's output device in saturation with its wells at the
tail. Every follower and sink is thick oxide, so o1 and fb carry no gate current.

13.5 Figures
------------

The figures below come from the sign-off run of this revision (adc, adc_loop, adc_offset and
bias_start benches, every leaf cell extracted). Minimum and maximum are taken over the five corners.

=======================================  =====================  ========
Figure                                   Value                  Limit
=======================================  =====================  ========
Sample against settled vadc, 3 codes     0.0004 to 0.0014%      0.1%
vout movement, 3 codes                   0.022 to 0.029%        0.1%
Supply current, converting at 1 kS/s     18.7 nA at typ         40 nA
Phase margin, both modes                 77.2 to 78.2 deg       50 deg
Offset sigma, 30 seeds, typ              1.13 mV                2 mV
I_R start-up to 10%, two ramps           0.95 to 1.10 ms        5 ms
=======================================  =====================  ========

At the slow hot crossings ss_lv_hot and ss_hv_hot, where I_B is least, the sample lies within
0.0010% of the settled vadc and vout moves by at most 0.042% (doc/crossings.rst).

The sampling bench draws the converter's switches as thick-oxide sg13_hv_nmos. A thin-oxide
switch with its gate at 1.32 V tunnels about 30 pA into vadc, which at fs_hot moved the sample by
0.18% in a scratch run of an earlier cut. A DC load on vadc with adc_en high must stay within the
figures of the datasheet (section 6.1).

13.6 Reference current
----------------------

I_B of the tunnelling bias spreads 23 times over the corners and crossings, from 0.047 nA at ss,
1.08 V and 70 C to 1.06 nA at fast_hot and 1.69 nA at ff, 1.32 V and 0 C. Output followers sized
for the slow part would take the converting current at fast_hot far past 100 nA, and with
followers, tail and enable on I_B the samples at ss and 70 C sat 2 to 35% low (failure note 46).
vref_adc therefore makes its own current I_R, which depends on no threshold voltage.

The self-cascode xsc1 (linear) and xsc2 (saturated) share the gate scg and carry 2 I_R and I_R.
The pair xpt3 and xpt4 works in weak inversion at I_R each, xpt4 eight times as wide, with its
well at vdd and its source at scx, so vdd - scx = phi_T ln 8. That voltage across the linear half
fixes the self-cascode's inversion level. In the ACM model, with the self-cascode's current ratio
r = 1 + (I_1 / I_2)(S_2 / S_1) = 3, phi_T ln 8 gives a forward inversion level of about 4 in xsc2,
and I_R = i_f I_S2 with I_S2 = mu C'ox n phi_T^2 W / (2 L). I_R therefore follows mobility, oxide
capacitance and phi_T squared, and on no threshold voltage. xsc1 and xsc2 are 0.5/100 for about
0.5 nA. The bias_start bench reads I_R from a copy of xnd on the drawn net nref
(ir_sense in benches/fixture.inc): 0.44 nA at slow_cold to 0.61 nA at fast_hot, and 0.44 to
0.61 nA over the crossings, where I_B spreads from 0.047 to 1.69 nA (sign-off runs of vref.toml and
crossings.toml, every leaf cell extracted).

The loop through xna, the self-cascode, xpt4 and xnd is positive, like the bias loop. Split at
nref as the bias_loop bench splits ibn, its gain is 0.62 to 0.64 at DC and falls with frequency,
with no peak, in both modes (scratch AC runs of the schematic vref_adc at typ, slow_cold, fast_hot,
fs_hot and ss_lv_hot), 3.9 to 4.2 dB under +1. nref lies inside the drawn cell, so no bench splits
it on the extracted netlist. The loop also rests at zero current. Until nref carries I_B / 6, the
start-up copies I_B into the diode xstd, and xst3 and xst4 draw 4 I_B each from pth and scg, which
turns on xpt3 and the self-cascode. Once I_R runs, xst2 (six times xnd) takes all of I_B and pulls
start to vss, even at ff and 0 C where I_B is largest. Two rows hold it at every corner and
crossing: I_R within 10% after 10 us and 10 ms ramps (0.52 to 1.10 ms) and start under 50 mV once
I_R runs (0.4 to 18.9 mV, highest at ff_hv_cold).

14. Simulator tolerance
=======================

The sign-off runs use abstol = 1e-15 A and gmin = 1e-15 S. With both set to 1e-16 (a copy of
signoff/vref.toml as build/tol.toml, extracted cells), the figures below were run again. The last
column gives each figure's margin to its limit. Each moved by far less than a tenth of its margin.

==================  =========  ==============  ==============  ============
Figure              Corner     1e-15           1e-16           Margin
==================  =========  ==============  ==============  ============
leak_pct            slow_cold  0.228712 %      0.22871 %       0.77 %
step_peak_pct       slow_cold  0.95115 %       0.95107 %       0.049 %
step_recovery_ms    slow_cold  2.0492 ms       2.0475 ms       (missed)
settle_ms           slow_cold  4.3976 ms       4.3977 ms       15.6 ms
tc_ppm_per_c        typ        18.4804 ppm/C   18.479 ppm/C    131.5 ppm/C
==================  =========  ==============  ==============  ============

15. Reproduction
================

The figures of sections 1 to 6 and the cells' table are printed by ``python3 benches/pair_sweep.py
OUTDIR`` (``make note`` writes to build/note), which writes its own decks, runs ngspice once per
deck on one thread and draws the plots. The run takes about 12 s on one core, and it simulates the
schematic cells. Section 1 repeats the cells' figures of section 4. The corner TCs and the off-bit
node voltages of section 7 come from scratch DC sweeps and operating points of vref_core and
vref_trim alone, which are not committed benches. Core currents, leakage shares and gate currents
come from the leak bench (``signoff sim signoff/vref.toml leak --corner CORNER``), C_vcore from the
cvcore bench, and the step figures from the step bench. Bench figures at the five corners come
from the sign-off run (``make test``), on the extracted cells. The mismatch spread of the trim
search is recorded in doc/mismatch.rst.

16. Drawn bias, buffer and ADC follower
=======================================

The bias diode sits inside vref_bias, beside xmirror, so that exactly one diode holds ibn whatever
number of followers mirror from it, and the drawn bias can be judged alone. vref_buf carries its
own 2 pF load, and vref_buf and vref_adc mirror ibn only. The bias loop now lies inside one drawn
cell, whose port ibn carries the diode, xout's drain and xmirror's gate at once. The bias_loop
bench therefore drives both sides of ibn through 1 F as before and reads the diode's own
admittance from an exact copy held at ibn's voltage through ideal buffers, which moves it to the
load side: L = -(Y_bias - Y_diode) / (Y_followers + Y_diode). On the schematic at typ the bench
gives 6.75 dB, the figure of the split with the diode outside the bias. Benches read I_B from a
copy of the diode in the same way (ib_sense in benches/fixture.inc), because the devices of an
extracted cell carry no names.

Each cell is drawn by its own script with the helpers of layout/kit.py. The input pairs are drawn
as two halves a side in common centroid (ABBA), and the buffer's mirror as halves in the order
3 4 4 3, with dummies at both ends of every row but the two rows of the 100 um self-cascode halves
in vref_adc, whose ratio only sets I_R within its spread. The schematics carry the same halves, so the
extracted netlist and the schematic hold the same devices. Four drawn details came from
failures (failure notes 35, 36 and 47). In vref_adc the buses of fo and fb never run side by side and
the two gate buses of the pair are 3 um apart, because 15 fF from fo to fb moved vout by 0.13%
whenever a sample was taken. In vref_adc the reference sits in four rows above the pair: the tail
row with xpt3 between the two halves of xpt4, one row for each half of the self-cascode, and the
reference mirror with the start-up. adc_en, which switches in 10 ns, has the outermost trunk,
beside vss, and its gate bus never runs beside that of nref, because 6 fF from adc_en to pth moved
vout by 0.27% at each edge (failure note 47). In every cell ibn runs between vdd guards on its own layer, over an
n-well or a vdd plate, and the caps from ibn to vdd in vref_buf and vref_adc are 1.2 pF each,
because every femtofarad from ibn to another net divides a supply step onto the tail mirrors'
V_SG. pth has the same cap and guards in vref_adc, but its guards start at the end of the tail
row, because a vdd plate over that row couples the tail and the pair's gates to vdd (failure
note 49). Magic sends a wire's edge capacitance to the substrate unless a neighbour on the same layer
takes it, so a vdd plate underneath alone did not shield ibn.

The n-wells inside the three cells (the pairs' wells at tail, about 440 um2 in vref_buf and
776 um2 in vref_adc, and the small wells of vref_bias) are in no netlist, because Magic's
extraction for this kit holds no well capacitance and they sit on nets inside the cells, where
vref_top can't lump them (signoff/pending, well_capacitance).

17. Supply current at every code
================================

The rows of supply current at every corner read the worst of codes 0, nominal and 255, idle
(idd bench) and while the converter runs (adc bench). While converting, the IP draws most at
fast_hot and code 255, the code range that a fast part is trimmed to (14/15 at fast_hot). There
the core and the trim array take about 58 nA (operating point of the schematic cells in a scratch
deck, doc/attempts_supply_current/attempt_2.rst), which the output voltage fixes. With every
current of the ADC follower a multiple of I_B, which is 1.07 nA there, the IP drew 103.6 nA, and
the three attempts recorded in doc/attempts_supply_current/ brought it to 95.0 nA at the cost of
the drive at fs_hot, where I_B is 0.13 nA. The follower now runs on I_R (section 13.6) and takes
about 22 I_R while converting, so the drive no longer grows with I_B, and the IP draws 71.7 nA
at fast_hot and code 255 (adc bench, sign-off run, every leaf cell extracted).
