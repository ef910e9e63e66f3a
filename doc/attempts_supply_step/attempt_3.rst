=============================================================
Supply-step rows, attempt 3: core-node capacitance, and cause
=============================================================

Change: a cap_cmim from vcore to vss in vref_loads of 0.5 pF and 1.0 pF, alone
and with the ibn cap raised from 0.6 to 1.0 pF, so that the charge that a step
puts on vcore is shared with more capacitance. The results are listed below
(slow_cold, extracted cells, worst of codes 0, 31, nominal 7/6 and 255 and of
both edges; phase margin at fast_hot, then slow_cold).

==========================================  ========  ==========  ========  ========  ============
Vcore and buffer loads                      Peak (%)  Recovery    Worst     Start-up  Phase margin
                                                      (ms)        code      (ms)      (deg)
==========================================  ========  ==========  ========  ========  ============
as drawn                                    1.14      2.34        31, 118   5.61      79.3, 81.4
0.5 pF cap_cmim from vcore to vss           0.87      2.97        31, 118   9.65      79.3, 81.5
1.0 pF cap_cmim from vcore to vss           0.78      3.22        31, 255   14.61     79.3, 81.5
0.5 pF on vcore, 1.0 pF from ibn to vdd     0.72      2.97        31, 118   9.67      79.3, 81.5
1.0 pF on vcore, 1.0 pF from ibn to vdd     0.62      3.21        31, 255   14.62     79.3, 81.5
==========================================  ========  ==========  ========  ========  ============

The figures of each code are listed below (peak % / recovery ms, worse edge).

==========================================  ===========  ===========  ===========  ===========
Variant                                     Code 0       Code 31      Code 118     Code 255
==========================================  ===========  ===========  ===========  ===========
as drawn                                    0.83 / 0.78  1.14 / 2.00  1.00 / 2.34  1.02 / 2.31
0.5 pF on vcore                             0.70 / 0.45  0.87 / 2.77  0.80 / 2.96  0.84 / 2.94
1.0 pF on vcore                             0.67 / 0.37  0.78 / 2.93  0.73 / 2.99  0.77 / 3.22
0.5 pF on vcore, 1.0 pF ibn cap             0.53 / 0.54  0.72 / 2.75  0.65 / 2.97  0.71 / 2.93
1.0 pF on vcore, 1.0 pF ibn cap             0.50 / 0.42  0.62 / 2.91  0.58 / 2.99  0.62 / 3.21
==========================================  ===========  ===========  ===========  ===========

Result: the peak row is met with 0.5 pF or more on vcore, but the recovery
grows to 2.97 ms or more, and start-up grows by about 9 ms a pF. No variant was
kept.

Cause, from scratch decks built from the extracted netlist of the sign-off
run (they reproduce its 1.136% and 2.336 ms exactly): on a steady supply for
bias and buffer, vcore jumps at the edge by 1.20 mV at code 255 (0.90 pF) and
0.18 mV at code 0, so the on bits couple about 1.0 fC, or 4.2 fF from vdd. Of
that, the extracted wiring of vref_trim holds about 3.0 fF (vdd beside tsrc,
bsrc and vcore 1.55 fF, trim pin lines beside vcore 0.97 fF, switch gate lines
0.50 fF), and the eight switch devices about 0.15 fF each. The admittance at
vcore at 100 Hz is 0.36, 0.55 and 0.81 nS at codes 0, 7/6 and 255, so C/g is
1.1 to 1.3 ms at every code, and a step that leaves Q/C = 1.2 mV (6.9 times the
band) takes about 1.1 ms x ln 6.9 = 2.2 ms to come back.

Analysis: to come back within 1 ms, Q/C must be under about 2.3 times the band,
so the coupled charge must fall to a third, or g must rise 2.2 times (about
25 pA of core current at code 255, a new core), or C_vcore must reach about
5.5 pF, which start-up does not allow (about 1.6 pF more at most). Netlist
emulations bound what the layout could give: with every one of the 78 wiring
couplings from vdd, the pin lines and the gate lines moved from vcore, tsrc
and bsrc to vss, which is what a perfect shield would do, the worst figures are
0.90% and 0.97 ms, a margin of 3%. With the switch drivers also on a supply
that does not follow the step they are 0.79% and 0.57 ms, but a driver rail
filtered for several milliseconds delays the switches at power-up, against the
start-up row. Neither the buffer nor the loads can meet the recovery, and the
shielded array with a filtered driver rail is a change of the drawn vref_trim
and of its start-up that this revision does not make.

Run: `signoff sim signoff/vref.toml step --corner slow_cold --samples 0` (and
startup, loop and cvcore) on copies of the project with each variant; scratch
decks from the sign-off netlist for the charge split and the emulations.
