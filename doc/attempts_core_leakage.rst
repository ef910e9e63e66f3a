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

Attempts 1 to 4 were run with the leak bench as committed with the
gate-switched bottom units (`signoff sim signoff/vref.toml leak --corner
CORNER --samples 0`, schematic), on a copy of the project in which only
cells/vref_trim.spice was replaced by the version named. The worst code was
code 0 in every case. Attempts 5 and 6 were run the same way, each with the
leak bench written again by benches/leak_deck.py for its own array. C_vcore is
the capacitance at vcore from the admittance at 100 Hz of vref_core,
vref_trim and vref_buf with vref_bias at code 0 and slow_cold (scratch deck,
schematic), and the core current is that of the bottom diodes there.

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
5     as 3, with the gates of an off top bit steered onto that    0.122 %   0.454 %    0.366 %
      bit's floating drain by an sg13_hv_nmos, and to vss by a
      second one when the bit is on (revision ed9eb2a, its nominal
      code 187)
6     one sg13_hv_nmos switch per bit between vcore and the bit's  0.062 %   0.219 %    0.179 %
      units, top and bottom; the bottom units of a bit share one
      n-well at the switched source (nominal code 254)
====  ==========================================================  ========  =========  ========

The capacitance and the current at the lowest code are listed below for the
arrays that meet the row (code 0, slow_cold).

====  ============  ============  ==========
No.   C_vcore       Core current  Per pF
====  ============  ============  ==========
3     1.07 pF       4.90 pA       4.6 pA/pF
5     1.01 pF       5.07 pA       5.0 pA/pF
6     0.39 pF       5.08 pA       13.0 pA/pF
====  ============  ============  ==========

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

Attempt 5 removes the voltage across the overlaps of the off units. Their
gates follow the floating drain, which the off units' channels hold at vcore,
so what reaches vcore is the leakage of two thick-oxide devices at V_GS = 0.
The row is met at every corner tried. The gate and drain nodes of an off bit
then follow vcore through a channel at V_GS = 0, and their capacitance stays
on vcore, so C_vcore at code 0 is 1.01 pF and the start-up of code 0 at
slow_cold remains as slow as with attempt 3.

Attempt 6 takes the off units off vcore altogether. Each bit joins vcore
through one sg13_hv_nmos (0.15 um / 0.45 um), whose gate is thick oxide, so
the on switch draws no tunnelling current with vdd on its gate, and whose
threshold keeps it off at V_GS = -V_R. The units of an off bit float behind
it, and neither their overlap tunnelling nor their junctions and wells reach
vcore. Code 0 is then electrically the bare vref_core (V_R within 0.01 mV of
vref_core alone at slow_cold, end-point TC +0.9 ppm/C at typ against +75 ppm/C
with attempt 3), the leakage share is the same at every code, and C_vcore at
code 0 falls to 0.39 pF. The off bottom units no longer hold a gate at vdd over
vcore, which was the path of supply steps into vcore.

Attempt 6 is the array of this revision. The core leakage row is met at the
three corners above and at fast_hot and sf_hot in the sign-off run, so it
has left signoff/pending. The gate current of the on top units (gate_pct,
3.65% at slow_cold) is unchanged by every attempt, because it belongs to the
top device itself.
