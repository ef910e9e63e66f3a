==========================================
Attempts on core leakage, trimmed 2T reference
==========================================

The core leakage row (at most 1% of the core current at every corner) is
missed by the first cut. Each attempt below is one change to the top units'
cascodes, run on vref_core and vref_trim alone (operating point, copies of the
two cells with the cascode size substituted, schematic). The attempts are not
three attempts in the sense of an out-of-reach row: the row stays pending, and
the next design step redesigns the top side.

1. Attempts
===========

The table below gives, for each cascode, the top device's drain voltage above
vcore (cascode drop), the current that one off top unit draws from vcore at
code 0, and the core current of one top unit.

=============================  =========  ===============  ===================  ================
Cascode (per top unit)         Corner     Cascode drop     Off unit draw        Top unit current
=============================  =========  ===============  ===================  ================
sg13_lv_nmos 132/3 um (cut)    typ        91 mV            1.41 pA              20.8 pA
sg13_lv_nmos 132/3 um (cut)    slow_cold  97 mV            0.16 pA              0.59 pA
sg13_lv_nmos 132/3 um (cut)    fast_hot   88 mV            18.0 pA              1009 pA
sg13_lv_nmos 44/1 um           typ        59 mV            0.38 pA              19.1 pA
sg13_lv_nmos 44/1 um           slow_cold  60 mV            0.054 pA             0.48 pA
sg13_lv_nmos 22/0.5 um         typ        33 mV            0.16 pA              17.1 pA
sg13_lv_nmos 22/0.5 um         slow_cold  28 mV            0.025 pA             0.41 pA
sg13_hv_nmos 22/0.5 um         typ        0.7 mV           (core collapsed)     0.15 pA
=============================  =========  ===============  ===================  ================

2. Findings
===========

The draw of an off unit scales with the gate area of its cascode, so a smaller
cascode helps, but the top device then leaves saturation (4 phi_T is 103 mV at
27 C). The hv cascode has too high a threshold to pass the top current with its
gate at vss, so vcore falls to about 15 mV. At slow_cold, fifteen off units of
the cut draw about 2.4 pA against a core current of about 7 pA at code 0, so
the gate current of the top side, and not junction leakage, sets the row there.
The remedy lies in the top side itself: fewer, shorter top units with more
current per um2 of gate, or an off state that does not leave thin-oxide gate
area hanging on vcore.
