=====================================
Design review, trimmed 2T reference
=====================================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation,
with no simulation. Each finding below has the case that failed, its
severity, the fix taken or the reason for none, the run that covers it, and
what that run showed. Runs are schematic, from `signoff run
signoff/vref.toml` (make test), at the five locked corners unless stated.
Findings R1 to R11 come from the first review of the plan. C1 and C2 come from
a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 24 9 25 16 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
     - Result
   * - R1
     - Follower offset from the mirror's diode voltage: V_GS3 of 40 to 55 mV
       against V_DS4 of about 150 mV puts vout 4 to 10 mV under vcore, and
       V_GS3 follows ln I_B.
     - blocks
     - Mirror first sized for V_GS3 = V_R. That mirror failed once I_B fell
       with temperature (7.4 mV at fs_hot), so it is now an hv NMOS 20/20 um
       with V_GS3 near 0.38 V, both devices saturated everywhere.
     - top (follow_mv, vgs3_mv), line, trim sweep
     - follow_mv 0.02 to 0.15 mV at the five corners (limits 2 and 5 mV),
       line sensitivity 0.15 to 0.28 %/V.
   * - R2
     - The device pair, not the ratio, sets V_R at zero TC; a long lv PMOS
       diode puts it near 30 to 70 mV.
     - blocks if confirmed
     - Confirmed for lv PMOS (32 to 77 mV). The hv PMOS diode under a
       cascoded lv NMOS top was chosen (176 mV).
     - benches/pair_sweep.py (design note, sections 3 to 6)
     - Every hv pair meets the 0.08 to 0.20 V window and the current floor
       in the sweep; no lv PMOS pair exceeds 77 mV.
   * - R3
     - Gate tunnelling of on-state trim switches into vcore.
     - blocks
     - No switch touches vcore. Top bits switch between cascode and units,
       bottom units switch at their thick-oxide gates.
     - leak (three codes), line
     - Switch paths carry femtoamperes. The leak row is missed at code 0 by
       the off top units' own overlap tunnelling (C3 below).
   * - R4
     - Off-state leakage of lv NMOS bottom switches at 70 C fast, 5 to 74%.
     - blocks
     - Bottom units switched at the gate, off at V_SG of about V_R - vdd.
       Stacks of two and three lv NMOS were tried first (21 and 14 pA a bit
       at fs_hot).
     - leak at fast_hot and fs_hot, trim at ff and fs
     - leak_pct 0.22% (fast_hot) and 0.85% (fs_hot); trimmed TC 26.5 and
       95.7 ppm/C.
   * - R5
     - Leakage limit holds cold, where tunnelling stays and the core current
       falls 14 times; the buffer input adds picoamperes.
     - blocks
     - Buffer pair is sg13_hv_pmos (no tunnelling in the kit's hv card).
       The top side still misses at slow_cold.
     - leak at slow_cold
     - 9.5% at code 0 (pending). gate_pct, the on top units' own gate
       current, is 5.2% there and is printed apart.
   * - R6
     - Core-current floor and extreme trim codes untested.
     - blocks
     - startup and leak run codes 0, nominal and 255 and print the worst.
     - startup, leak at every corner
     - settle_ms 0.25 to 4.4 ms (limit 20 ms). The core current at code 0
       and slow_cold is 4.9 pA on 1.27 pF, under the plan's floor of
       10 pA/pF, and the row still holds.
   * - R7
     - V_R window against top width.
     - costs area
     - Window 0.08 to 0.20 V kept; V_R is 147 to 195 mV trimmed over the
       corners.
     - pair_sweep.py, trim
     - Top is 264 um of 0.5 um channel in vref_core, C_vcore 1.0 to 1.3 pF.
   * - R8
     - Sub-100 nA lost away from 27 C.
     - costs the product class
     - Tunnelling bias with I_B spread 7.9 times over the corners. Stretch
       row of 100 nA at every corner added.
     - idd at every corner
     - 2.3 to 64.8 nA, worst at fast_hot, where the core's cascodes and top
       carry most of it.
   * - R9
     - DC benches can pass with the bias dead.
     - false pass
     - Every bench prints ib_na and fails under a tenth of the value in
       model/expected_ib.toml, taken from the bias block's own runs.
     - model/post.py guard on every bench; tests/test_measure.py
     - ib_ratio 0.95 to 1.29 in every run. The planted fault that removes
       the start-up is not built yet (pending, faults).
   * - R10
     - Hot, low-V_R case (sf) not run.
     - costs margin
     - sf_hot is a locked corner.
     - top, offset, trim at sf_hot
     - follow_mv 0.15 mV, trimmed TC 10.3 ppm/C, V_R 147 mV.
   * - R11
     - Probe name of the core node.
     - minor
     - Benches probe v(xdut.vcore).
     - top at typ
     - vcore_mv 175.95 printed beside vout_mv 176.03.
   * - C1
     - Start-up benches pass when the bias never starts: the guard skipped
       ramp benches, the final value was the stuck one, and a constant vout
       counted as settled.
     - false pass
     - The guard runs on every bench, ramp benches too, against the
       expected I_B per corner from separate bias runs. startup and
       bias_start settle against the value of the operating point, counted
       from the end of each ramp, and a record that never reaches it fails.
     - startup, bias_start; tests/test_measure.py (stuck and constant
       records)
     - bias_start 0.44 to 2.26 ms, startup 0.25 to 4.4 ms, with ib_ratio
       near 1 at the end of every ramp.
   * - C2
     - No bench is assigned the extracted core and trim array together, so a
       drawn core with more capacitance could miss start-up while the row
       stays green.
     - false pass
     - Not built yet. Once drawn, the trim, line and startup benches take
       both extracted netlists with the schematic bias and buffer, and fail
       if either is missing.
     - none yet
     - Listed in signoff/pending (extracted_benches, layout_vref_core,
       layout_vref_trim).
   * - C3
     - Off top units tunnel from vcore through their overlap, 0.15 pA each,
       against a core current of 5 pA at slow_cold (found in simulation).
     - blocks core leakage
     - Not fixed. It needs more channel current per um of top width.
     - leak at every corner
     - 1.40% at typ and 9.5% at slow_cold at code 0; 0.25% at the nominal
       code at typ (doc/attempts_core_leakage.rst).
