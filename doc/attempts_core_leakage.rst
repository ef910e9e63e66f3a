==============================================
Attempts on core leakage, trimmed 2T reference
==============================================

1. Row and measurement
======================

The core leakage row holds junction, trim-switch and buffer-input leakage at
vcore to at most 1% of the core current at every corner. The leak bench reads
every MOS terminal on vcore at the operating point for the codes 0 (lowest
current), nominal and 255, and prints the worst. The on top units' own
source-side gate current is printed apart as gate_pct, because it belongs to
the top device.

Every figure below was run with the leak bench as committed with the
gate-switched bottom units (`signoff sim signoff/vref.toml leak --corner
CORNER --samples 0`, schematic), on a copy of the project in which only
cells/vref_trim.spice was replaced by the version named. The worst code was
code 0 in every case.

2. Attempts
===========

The attempts are listed below with the worst leakage share at three corners.

====  ==========================================================  ========  =========  ========
No.   Trim array                                                  typ       slow_cold  fs_hot
====  ==========================================================  ========  =========  ========
1     top units switched by two lv PMOS at vdd, above their       12.0 %    68.4 %     10.3 %
      cascodes; bottom units switched by two lv NMOS at vss
2     one lv NMOS switch per top bit between cascodes and top     2.25 %    9.66 %     3.03 %
      units; three lv NMOS in series under each bottom bit
3     as 2, with each bottom unit switched at its gate by an lv   1.40 %    9.51 %     0.85 %
      inverter (gate at vss on, at vdd off)
4     as 3, with the gates of an off top bit released from vss    rejected  rejected   rejected
====  ==========================================================  ========  =========  ========

3. Findings
===========

In attempt 1 the cascodes of an off top bit floated with their 396 um2 gates
at vss and their channels held near vcore by the off top units, so each off
unit drew their gate current from vcore. In attempt 2 each off bottom stack
leaked into its floating diode (0.5 pA at typ, 14 pA at fs_hot). Attempt 3
removes both paths, and what remains at code 0 is the overlap tunnelling of the
fifteen off top units themselves (gate at vss, source at vcore, about 0.15 pA a
unit at typ and 0 C). It does not depend on channel length and moves far less
with temperature than the subthreshold core current, which is about 5 pA at
slow_cold, so the share is largest there. At the nominal code the same array gives 0.08% at typ.

Attempt 4 left the gate node of an off bit with only femtoampere paths to either
rail. The operating point at slow_cold then settled with vcore at 229 mV and
the off units carrying 51 pA, so the state of the cell was set by leakage
balances that neither the simulator nor silicon can hold. It was not kept.

The row stays pending. A top unit with more channel current per um of width
(a longer channel, whose threshold is lower in this kit, or a lower V_R) is the
remaining lever, and it changes the core's design point.
