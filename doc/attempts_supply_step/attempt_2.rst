=====================================================
Supply-step rows, attempt 2: buffer tail and ibn line
=====================================================

After attempt 1 the core and trim array alone hardly moved on a step, but the
whole reference dipped by 1.93% at slow_cold. The tail mirror's gate line ibn
is held by a diode at nanoamperes and trails a 10 us edge, so the tail current
and the output dip, and the pair's gate capacitance carries part of the dip
onto vcore.

Change: the input pair was varied from 8 um to 1 um wide (12.5 um long), and a
cap_cmim from ibn to vdd from 0.15 to 2 pF, as listed below (codes 0 and
nominal, worst of both edges, slow_cold, schematic).

==========================================  ==========  ==========  ============
Buffer                                      Peak (%)    Recovery    Offset sigma
                                                        (ms)        typ (mV)
==========================================  ==========  ==========  ============
pair 8/12.5 um, as before                   1.93        1.68        1.08
pair 8/12.5 um, 0.15 pF from ibn to vdd     1.57        1.62
pair 8/12.5 um, 2 pF from tail to vss       1.23        1.77
pair 8/12.5 um, both                        1.13        1.75
pair 4/12.5 um                              1.61        0.60        1.04
pair 2/12.5 um                              1.44        0.37        1.33
pair 1/12.5 um                              1.36        0.80        1.76
pair 4/12.5 um, 0.15 pF from ibn to vdd     1.26        0.67
pair 4/12.5 um, 0.6 pF from ibn to vdd      0.81        0.83
pair 4/12.5 um, 0.8 pF from ibn to vdd      0.71        0.89
pair 4/12.5 um, 1.0 pF from ibn to vdd      0.64        0.94
pair 4/12.5 um, 2.0 pF from ibn to vdd      0.48        1.11
==========================================  ==========  ==========  ============

Result: the pair of 4 um / 12.5 um with 0.6 pF from ibn to vdd was kept. On
the schematic both rows were met at the two codes run then. On the extracted
cells, with codes 0, 31, the nominal code and 255, slow_cold gives 1.14%
(code 31) and 2.31 ms (code 255), and the other four corners meet both rows.

Run: step, offset (30 seeds), loop and bias_loop benches on copies of the
project with each buffer, then the sign-off run of revision a1b0293 on the
extracted cells. Recorded also in doc/failure_notes.rst, notes 14 and 18.
