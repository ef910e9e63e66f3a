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
a second reading of the plan and the specification. R12 to R15 come from a
review of the as-built schematic at revision ed9eb2a, whose failing cases were
run on a copy of the project. R16 to R18 come from a third review, of the
switches on vcore, the per-bit wells and the buffer changes that followed R13
and R15, by a reviewer who had no part in them, working from the
specification, the plan and the cells, with runs on a copy of the schematic. R19 to R27
come from a fourth review, of the model and the production procedure, by a
reviewer who had no part in them, working from the specification, the model
document and its code, with synthetic parts and the readings of the sign-off
run. R28 to R31 come from a review of the as-built IP at bcb0ada, read as a
user's designer would, whose failing cases were run on a copy. R32 to R38 come
from a review of the new ADC output (vref_adc, in an earlier cut with the input
pair's wells at vdd and eight output followers) by a reviewer who had no part
in it, working from the specification, the design note and the cells, with
runs on a copy. R43 to R47 come from a review of the as-built IP and of the
plan beyond the specification, by a reviewer who had no part in them, by hand
calculation and hold-out runs on a copy. R48 comes from runs of the extracted IP at
crossings outside the locked corners, and R49 and R50 from a reading of the
documents against runs of a copy. Runs of R12 to R38 are on the
extracted vref_core and vref_trim with the schematic bias and buffers, and
runs of R43 onwards on every leaf cell extracted, unless stated.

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
     - ib_ratio 0.95 to 1.29 in every run. A copy without the start-up
       kick still finds the live operating point, so the op benches pass,
       and the ramp benches stop with the guard's error, which signoff
       does not count as a catch (failure note 17). The planted circuit
       fault is a buffer mirror slip instead.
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
     - Both cells are drawn. vref.toml gives them layout keys, so every
       bench simulates their extracted netlists, and a missing GDS fails
       the run.
     - every bench of vref.toml
     - Runs name the layout netlists of vref_core and vref_trim (report
       of `signoff run signoff/vref.toml`).
   * - C3
     - Off top units tunnel from vcore through their overlap, 0.15 pA each,
       against a core current of 5 pA at slow_cold (found in simulation).
     - blocks core leakage
     - Fixed with R15 below.
     - leak at every corner
     - See R15.
   * - R12
     - Start-up at slow_cold was shown only after a 100 us ramp, which
       couples vcore up. Code 0 had 3.9 pA per pF of C_vcore, and a 10 ms
       ramp gave 11.3 ms to 1%, 1.8x from the 20 ms row before extraction.
     - blocks start-up
     - The startup bench runs ramps of 10 us, 1 ms and 10 ms at codes 0,
       nominal and 255, counted from each ramp's end, and prints the
       worst. The thick-oxide trim switches take the off units off vcore,
       so C_vcore at code 0 fell from 1.07 to 0.40 pF (schematic).
     - startup at every corner; cvcore at slow_cold (design note,
       sections 10 and 12)
     - See the design note, section 12, and the README results.
   * - R13
     - A 1.32 to 1.08 V supply step in 10 us moved vout by 11% at code 0
       and slow_cold, back within 0.1% only after 16 ms, through the off
       bottom units' gates at vdd.
     - quality, no row before
     - The off bottom gates at vdd are gone (R15). The remaining path was
       the buffer's tail on the trailing ibn line: 0.6 pF from ibn to vdd
       and a 4 um / 12.5 um pair. Two project rows hold vout within 1%
       and back within 0.1% in 1 ms, from an assumed 10-bit, 1 kS/s ADC.
     - step at every corner, codes 0 and nominal (doc/failure_notes.rst,
       notes 13 and 14)
     - See the README results (step rows).
   * - R14
     - The cells gave no finger count, while the kit's lv NMOS current per
       um grows 3.5x from 22 to 264 um of finger, so a layout with other
       fingers would move V_R and the cascode voltage.
     - layout carries the design wrongly
     - Every device of the cells is written with ng=1, and the layout
       draws each as one finger of the simulated width (132 um cascodes,
       22 um tops, 5 um bottoms). LVS compares the sizes.
     - `make note` rerun; LVS of vref_core and vref_trim
     - No figure of the pair sweep moved. The cells' rows moved with the
       new array only (design note, section 4). LVS matches 36 and 85
       devices.
   * - R15
     - Core leakage at code 0, 9.51% at slow_cold and 1.40% at typ, from
       the overlap tunnelling of the fifteen off top units.
     - blocks core leakage
     - Attempt 5 steered the off gates onto their floating drains (met,
       but C_vcore stayed at 1.01 pF). Attempt 6, kept, joins each bit to
       vcore through one sg13_hv_nmos switch, so off units float off
       vcore.
     - leak at every corner and crossing (doc/attempts_core_leakage.rst)
     - Row met at every corner (README results); 0.062, 0.219 and 0.179%
       at typ, slow_cold and fs_hot on the schematic.
   * - R16
     - The supply-step peak is set by vdd reaching vcore through the buffer
       pair, a nearly fixed voltage that is largest in percent at the
       lowest V_R. At sf and 0 C every code missed 1% (1.19% at code 31),
       and the bench ran only codes 0 and nominal.
     - false pass of a project row
     - The step bench runs codes 0, 31, nominal and 255. The row is
       missed at slow_cold on the extracted cells (1.14% at code 31). Three
       attempts are recorded in doc/attempts_supply_step/, the third of
       which found that the trim array's wiring carries most of the
       coupling, and the row carries out_of_reach.
     - step at every corner, four codes
     - 0.60 to 0.92% at four corners, 1.14% at slow_cold (pending, out of
       reach in this revision).
   * - R17
     - A code change while powered shares a floating bit net's charge with
       vcore: 0 to 15 moves vout by 21.7 mV at slow_cold, and 7 to 8 by
       16 mV for a final change of 0.7 mV, settling to 0.1 mV in up to
       9 ms. The trim bench reads each code from an operating point.
     - minor, costs test time
     - The production procedure waits 20 ms after every code change before
       a reading (model/production.py), and a project row holds vout
       within 0.1 mV of its new value by then.
     - codestep at every corner, eight code steps
     - 0.17 to 1.07 ms at four corners and 8.57 ms at slow_cold (0 to 128),
       extracted (limit 20 ms).
   * - R18
     - Code 240 (every top bit, no bottom bit), not code 0, has the least
       current per pF, 9.5 pA/pF at slow_cold, and took 5.34 ms after a
       10 us ramp, while the startup bench ran codes 0, nominal and 255.
     - costs margin
     - The startup bench runs code 240 too.
     - startup at every corner, four codes and three ramps
     - 5.6 ms at code 240 after the 10 us ramp, slow_cold, extracted
       (limit 20 ms).

   * - R19
     - The procedure turned every candidate's model curve to its own
       measured slope, so tester noise chose the code. With 50 uV readings
       over 200 seeds at fs_hot the TC reached 47.1 mean and 53.6 most
       against 45.1 and 47.3 with one fitted slope, and 59.7 over mismatch
       draws.
     - costs margin (stretch row)
     - Every candidate is turned to the slope fitted over all read codes
       (shift and scale). The trim and model benches and the model's
       mismatch draws add seeded tester error of 50 uV to every reading.
     - trim and model at every corner; tests/test_production.py (noisy
       readings stay within 2 ppm/C of the best code)
     - Trimmed TC with tester error 7.2 to 43.1 ppm/C at the five corners;
       over 30 seeds 40.9 to 44.5 ppm/C at fs_hot (doc/mismatch.rst).
   * - R20
     - One model serves every part in production, but the benches paired
       each corner with its own model. With the typ model, slow_cold and
       sf_hot parts shifted by 7.9 and 7.7 uV/K, outside the 6 uV/K span,
       and got 29.1 and 13.0 ppm/C.
     - costs margin
     - The span is 10 uV/K (34 to 37 candidates). A part outside it is read
       at every code (R21). doc/model.rst, section 6, names the model that
       production uses.
     - trim at every corner (codes_read, model_covered)
     - 34 to 37 codes read, model_covered = 1 at every corner, shifts of
       -0.47 to -1.80 uV/K (trim bench).
   * - R21
     - The fallback took the least two-point difference among the
       candidates only, 62.0 ppm/C at fs_hot for a part with half-strength
       bottom trim units, against 50.0 from all codes.
     - costs margin (stretch row)
     - A part that does not follow the model, or lies outside the span, is
       read at every code and trimmed by the all-codes search.
     - tests/test_production.py; the planted model fault at typ
     - The faulted copy falls back and reads 256 codes (model bench, typ);
       agree_mv 5.08 mV catches the fault.
   * - R22
     - trim() took other test temperatures but kept the model's slopes and
       the pivot of 5 and 65 C, so at 5 and 45 C fs_hot chose 63.8 ppm/C and
       called it trusted.
     - false pass
     - The model's slopes and the pivot are taken at the test temperatures
       given.
     - tests/test_production.py
     - Passes.
   * - R23
     - Nothing held the test temperatures apart for the tester's accuracy:
       30 and 40 C gave 54.5 ppm/C mean at fs_hot, all trusted.
     - minor
     - The procedure refuses a slope uncertainty over 1.5 uV/K, about half a
       trim step (1.18 uV/K at 5 and 65 C with 50 uV).
     - tests/test_production.py
     - Passes.
   * - R24
     - At slow_cold the forty followers of the mismatch run all sat 12 to
       18 mV off at 70 C, after a transient operating point, and only 27 C
       was checked.
     - minor, hidden
     - The followers run at 27 C alone in their own deck with raised
       iteration limits, 100 copies, and the bench fails on any follower
       over 5 mV off. The units run at 0 and 70 C in another deck.
     - model at every corner
     - No follower over 5 mV off at any corner; follower offset sigma 1.05
       to 1.08 mV.
   * - R25
     - The model's slope sits 0.26 to 2.4 uV/K above the transistors' at
       every code and corner, so a third of the span went to model error.
     - minor
     - Not fixed. The fitted shift takes it out for every part, and the
       span was widened (R20).
     - trim and model at every corner (slope_shift_uv_per_k)
     - Shifts of -0.47 to -1.80 uV/K at the five corners (trim bench).
   * - R26
     - The model's slope allowance of 0.3 uV/K lay under fast_hot's own
       residual of 0.315 uV/K, so a fine tester fell back on good parts.
     - minor
     - 1.0 uV/K, three times the largest residual of the sign-off run.
     - tests/test_production.py
     - Passes.
   * - R27
     - The known-answer band of 0.5 to 2 passed a slip of 4 q I for 2 q I,
       and fast_hot read 1.66 at 20 pA.
     - minor
     - At 20 pA and 70 C the unit's junction leakage carries noise of its
       own. The check now runs at the unit's operating current from the
       model, with a band of 0.8 to 1.25.
     - model at every corner; tests/test_noise.py
     - 1.04 to 1.05 at the five corners, at 0.41 pA (slow_cold) to 966 pA
       (fast_hot) a unit.
   * - R28
     - An ADC input at 1 kS/s that tracks vout for 20 us onto 0.2 pF and
       empties it between conversions read -7.26% at typ and -7.42% at
       slow_cold, and 1 nA of DC load moved vout by -29 and -73 mV: the
       buffer's 1.3 to 3 nA give vout 28 to 56 MOhm.
     - blocks the ADC's use of the reference
     - A new output vadc for the ADC from vref_adc: a constant-current input
       stage on vout holds two replica source followers at vout inside its
       loop, and six identical followers outside the loop copy them onto
       vadc while adc_en is high. adc_en low turns them off and joins vadc
       to the loop, which then carries a tester's DC load. The converter
       raises adc_en 2 ms ahead (design note, section 13). Project rows
       adc_sample, adc_quiet, adc_supply_current, adc_phase_margin,
       adc_offset_sigma and adc_follow, a planted fault (an output sink unit
       left out, caught by adc_follow), and the impedance of each output at
       each corner in the datasheet.
     - adc, adc_loop and adc_dc at the five corners, adc_dc over 30 seeds at
       typ, and the fault (sign-off run)
     - Sample within 0.0007 to 0.028% of the settled vadc and vout moved by
       at most 0.038%, codes 0, nominal and 255; 29.6 nA at typ while
       converting; phase margin 78.5 to 79.4 deg; offset sigma 1.24 mV;
       the fault is caught (faults 3 of 3). vadc carries 25 to 166 pA for
       0.1% with adc_en high, and 8.7 to 26 nA out and 1.2 to 9.5 nA in
       with adc_en low, against 1.8 to 11.5 pA on vout.
   * - R32
     - A 10 us supply step between 1.32 and 1.08 V moved vout by 7.77% at
       slow_cold, 8.32% at typ and 7.41% at fs_hot, against 1.13% with the
       follower removed: the input pair's wells at vdd couple the step into
       vout.
     - major
     - Wells at the tail, and a second 0.6 pF from ibn to vdd keeps the
       tail current through the step (failure note 30).
     - step, startup and bias_start at the five corners (sign-off run)
     - 0.80% and 0.18 ms at typ, 1.01% and 2.28 ms at slow_cold, against
       0.92% and 2.34 ms at bcb0ada. Start-up 5.64 ms and bias start-up
       1.69 ms at slow_cold.
   * - R33
     - The datasheet's supply current (7.0 nA), step figures and
       description predate the follower: 13.9 nA at typ and 64 nA at
       fast_hot with adc_en low.
     - moderate
     - Datasheet and README rewritten from this revision's sign-off run,
       with the supply current in both modes.
     - sign-off run
     - See the README results.
   * - R34
     - With adc_en high at fast_hot the IP drew 101.85 nA static and
       101.88 nA converting, over the product's sub-100 nA class, which the
       every-corner row did not see because idd holds adc_en low.
     - moderate
     - Six output followers instead of eight, and a stretch row
       adc_supply_current_every_corner on the adc bench.
     - adc at the five corners
     - 99.2 nA at fast_hot while converting; the samples stay within
       0.032% at every corner.
   * - R35
     - With adc_en low, extra capacitance on vadc (a tester's probe) cut the
       loop's phase margin to 57 deg at +1 pF, 42 deg at +3 pF and 4.3 deg
       at +100 pF (slow_cold).
     - moderate, production
     - 1 pF on o1 makes that node more dominant. The datasheet limits vadc
       to 3 pF with adc_en low and names adc_en high, where any capacitance
       is harmless, as the readout for a tester whose path is larger.
     - scratch copies of adc_loop with 1, 3 and 10 pF more on vadc, at
       slow_cold and fs_hot
     - 72 to 74 deg at +1 pF, 62 to 63 deg at +3 pF, 41 to 43 deg at
       +10 pF.
   * - R36
     - With adc_en low the loop sinks little: 4.42, 2.20 and 1.22 nA into
       vadc moved it by 0.1% at typ, slow_cold and fs_hot, while the
       datasheet gave only the current drawn out.
     - minor
     - adc_dc measures both directions, and the datasheet gives both.
     - adc_dc at the five corners
     - See the datasheet, section 6.1.
   * - R37
     - A thin-oxide track switch (sg13_lv_nmos 1/0.13 um) leaked enough at
       fs_hot to pull the idle vadc down 0.45% and put the samples 0.61%
       off.
     - minor
     - The datasheet counts the converter's input leakage and gate current
       against vadc's DC load with adc_en high, and the sampling bench draws
       thick-oxide switches.
     - adc at the five corners
     - Samples within 0.0046 to 0.032% of the settled vadc.
   * - R38
     - With adc_en high from power-up, vadc came within 0.1% only 12.2 ms
       after a 10 us ramp at slow_cold (code 240).
     - minor
     - The datasheet gives the wait after power-up before the first
       conversion.
     - scratch copy of startup at slow_cold with adc_en on the fast ramp's
       supply
     - With the final cell, vadc within 1% after 4.2 to 5.8 ms and within
       0.1% after 9.3 to 12.3 ms over codes 0, 240, nominal and 255; it
       follows vout, whose core sets the time. The datasheet asks for a
       13 ms wait.
   * - R29
     - A constant 100 pA readout current on vout during the two test
       readings gave trimmed TCs of 235.6, 292.3 and 297.1 ppm/C at typ,
       slow_cold and fs_hot, with model_trusted = 1 and the code at the end
       of the range, because vout's 28 to 56 MOhm rise with temperature.
     - blocks production
     - The tester reads vadc with adc_en low, where the ADC follower's loop
       takes up the load (7 to 21 kOhm). The procedure refuses a part whose
       fitted slope shift lies outside its span or whose code lands within
       one trim step of either end of the slope range, and prints the
       refusal instead of a code (doc/model.rst, section 6.3), in place of
       the all-codes fallback that R20 and R21 gave such a part. The
       datasheet gives the readout path's current and capacitance.
     - trim at the five corners with 100 pA on vadc (sign-off run);
       tests/test_production.py (refused parts)
     - 16.5, 24.0, 16.6, 7.2 and 45.9 ppm/C, no part refused. The load moved
       the measured slope by -0.004 to -0.036 uV/K with adc_en low, against
       -0.79 to -22.4 uV/K with adc_en high.
   * - R30
     - benches/trim.py characterised its model from the very corner and
       sample that it trimmed, and the trim and model benches chose 7/6 and
       11/10 at typ.
     - major, production realism
     - One model, characterised at typ on the nominal sample by `make
       typmodel` and committed as model/typ_model.toml, trims every corner
       and seed. The tester's error is seeded by sample, code and
       temperature, so the model bench reads what the trim bench reads and
       chooses the same code. Each corner's own model still answers
       model_agreement.
     - trim and model at the five corners (sign-off run); `make mismatch`,
       30 seeds at slow_cold, sf_hot and fs_hot (doc/mismatch.rst)
     - The same code in both benches at every corner (7/6, 8/10, 14/15, 6/8,
       7/8); agree_mv 0.033 to 0.176 mV. Over the seeds 22.1 to 32.0, 6.6
       to 39.0 and 41.0 to 59.7 ppm/C, and one sf_hot sample refused (shift
       +12.1 uV/K against a span of 12 uV/K).
   * - R31
     - The datasheet gave the pin positions in raw cell coordinates, though
       the cells' boxes start at (0.97, 0.36) and (0.97, 0), and device
       counts without the six dummies of each cell. It labelled the offset,
       phase margin and UGF figures schematic, as did benches/nominal.inc,
       although those runs held the extracted core and trim. The README gave
       the CI time as 19 minutes against 25 measured. .ci/run installed with
       pip, which Debian's own python3 refuses (PEP 668). The rule tests
       passed with the Metal2, Metal3 or Metal5 wide spacing at 0.3 um in
       place of 0.6 um. The model imported no scipy, which the
       specification names.
     - minor, and the set-up blocks CI on a fresh Debian machine
     - Pins measured from each cell's lower left corner, device counts from
       the extracted netlists, and the labels and the generator's header
       say extracted core and trim. The Makefile builds build/venv from the
       pinned requirements.txt and puts it first on PATH, and .ci/run
       installs python3-venv and runs no pip. Known answers for M2.f, M3.f
       and M5.f (two 11 um lines over 12 um at 0.55 and 0.65 um). The model
       fits, interpolates and integrates with scipy.
     - signoff run of vref_core.toml and vref_trim.toml; build/gds read by
       KLayout; top, loop, offset and trim at typ; make venv from scratch,
       make unit with an empty HOME and from Debian's Python 3.13;
       tests/test_rules.py on a copy with each of the three rules at 0.3 um
     - 42 and 91 extracted devices. Every bench run holds both cells
       extracted by Magic, and the trim bench chose code 118 again, from
       which model/nominal.py reprints benches/nominal.inc unchanged. The
       post script ran under build/venv/bin/python3, and the unit tests pass
       on Python 3.11 and 3.13. Each new 0.55 um case fails on the copy.
   * - R43
     - Three followers on one ibn put three bias diodes in parallel, because
       the diode xm6 sat in vref_buf; each tail then copies a third of the
       xout current, and a drawn vref_bias could not be judged alone.
     - moderate
     - The diode is in vref_bias (xdiode, beside xmirror), and vref_buf and
       vref_adc mirror ibn only. The bias_loop bench reads the diode's
       admittance from an exact copy and moves it to the load side, since
       the loop no longer leaves the cell. Benches read I_B from a copy of
       the diode (ib_sense), because extracted devices carry no names.
     - bias_loop and bias_start at every corner in the sign-off run, the
       bias cell alone in signoff/vref_bias.toml
     - The bias loop margin is 6.86 / 8.09 / 5.70 / 5.11 / 5.29 dB at typ /
       slow_cold / fast_hot / sf_hot / fs_hot, beside 6.75 / 7.67 / 5.84 /
       5.24 / 5.44 dB with the diode in vref_buf, and bias start-up takes
       1.14 / 0.82 / 0.51 / 0.61 / 1.11 ms beside 1.01 / 1.69 / 0.53 /
       0.51 / 1.82 ms (limit 5 ms). The bias alone holds I_B at 0.131 to
       1.023 nA. The sign-off run of b00f019 gave 6.86 / 8.07 / 5.69 / 5.10
       / 5.28 dB and 1.21 / 1.67 / 0.55 / 0.43 / 0.93 ms, the start-up now
       against the settled current of each record (failure note 43).
   * - R44
     - The every-corner supply-current rows read the nominal code only, and
       the IP drew 106.3 nA at fast_hot and code 255 while converting.
     - moderate
     - Both rows read the worst of codes 0, nominal and 255 (idd_worst_na).
       The ADC follower's tail is 4 I_B instead of 8, and five output units
       drive vadc instead of six (attempt 2 of doc/attempts_supply_current/,
       drawn). Design note, sections 13 and 17.
     - adc and idd at every corner in the sign-off run, adc_offset_sigma over
       30 seeds, `make readout`
     - Worst code converting 95.0 nA at fast_hot, met. Sinks of 3 I_B
       (attempt 1) spoilt the samples at fs_hot, a sink reference that falls
       less between corners (attempt 3) left the first sample at fs_hot
       0.125% off on the schematics, four output units left the extracted
       samples there 0.084% off, and one replica let a tester's 2 nA move the
       trim of a slow_cold part to 112 ppm/C (failure note 42). The sample at
       fs_hot is 0.038% (limit 0.1%).
   * - R45
     - CI cost 206 core-minutes, which a two-core machine can't finish
       within its 120-minute limit.
     - major for landings on a small machine
     - The mismatch samples of the trim bench read only the procedure's
       candidates and vout at 27 C, and the all-codes search runs on the
       nominal sample. adc_offset_sigma and adc_follow read a short
       operating-point bench (adc_offset), which also replaces adc_dc at the
       crossings. The start-up, step, bias start-up and code-step benches
       solve no operating point at the full supply or read their settled
       values from their records, every transient bench gives ngspice a
       largest step (failure notes 39, 41 and 43), and the model's followers
       run one bias a deck with ibn held for the sweep (failure note 40).
     - `time bash .ci/run` on a clean clone
     - Met. On a clean clone of 3d04cca with an empty HOME the run took
       14 min 37 s on 8 cores and 68 CPU-minutes (user 66 min 42 s, sys
       59 s), against 169 CPU-minutes on a1a1826, and ended with exit
       status 0. The ci_cpu_budget row has left signoff/pending.
   * - R46
     - A tester that sources 2 nA into vadc with adc_en low overrode the
       loop's sinks at fs_hot, and the procedure refused the part.
     - moderate, production
     - The limit is stated by direction: 2 nA drawn from vadc and 0.2 nA
       sourced into it. Two rows hold vadc within 0.1% with 2 nA drawn and
       0.5 nA sourced at every corner (adc_offset bench), and the trim bench
       was run at the five corners with each current (`make readout`).
     - adc_offset at every corner and the crossings in the sign-off run;
       `make readout`; trim at slow_cold with 0.2 nA sourced
     - vadc moved 0.009 to 0.035% with 2 nA drawn and 0.002 to 0.007% with
       0.5 nA sourced. Every trim run that finished chose a code and none
       refused the part. With 0.5 nA sourced at slow_cold the run did not
       finish within 30 minutes, because at the 65 C reading the replica
       sinks carry only about 0.5 nA, so the sourced limit is 0.2 nA, which
       gave 24.0 ppm/C there (datasheet, section 5.2).
   * - R47
     - `make` printed 13 benches and left out the ADC output's, and the
       README's mismatch figures came from the revision before the one typ
       model.
     - minor
     - The Makefile takes its bench list from vref.toml, and the README
       quotes the run of doc/mismatch.rst.
     - `make -n` lists every bench of vref.toml
     - `make` runs 21 benches, the ADC output's among them; the README
       quotes 22.1 to 32.0, 6.6 to 39.0 and 41.0 to 59.7 ppm/C.
   * - R48
     - At ss and 70 C ADC samples sat 2.4 to 84% low, with the
       followers on I_B.
     - major
     - Follower on its own reference I_R.
     - adc at ss_lv_hot and ss_hv_hot, 0.2 us steps
     - Samples within 0.001%, converting at most 71.7 nA.
   * - R49
     - Settling of 8.1 ms holds for the codestep bench's eight steps, and
       0 to 240 at slow_cold is slower.
     - minor
     - Datasheet and README name the eight steps and that case.
     - words only
     - 65 C readout stated from the new run.
   * - R50
     - The 13 ms power-up wait fails at ss and 70 C, and current, offset and
       crossings figures were the old follower's.
     - minor
     - Wait narrowed, failing case stated, figures restated.
     - CI run of d5cc438
     - Every limit still met.

2. Found sound
==============

The third review found the following sound on the changed design (schematic).
The on switch keeps 49 mV of overdrive at slow_cold and drops 0.72 uV on bit
3, 14 uV with its threshold 5 sigma high, and at most 204 uV at fast_hot,
which moves V_R by about 1 ppm/C. An off switch leaks 0.14 to 0.40 fA at its
junctions at the hot fast corners. The floating nets of an off bit sit 63 to
190 mV above vcore (tsrc) and within 1 mV of vss (bsrc), and no junction is
forward biased, also after a bit turns off and over a 10 us power-down. C_vcore
is at most 0.88 pF, at code 255. Bias start-up over six ramps from 10 us to
10 ms took at most 2.10 ms, power cycling left vout within 1% 4.1 ms after the
ramp, the buffer pair stays in weak inversion with 116 mV of headroom on its
mirror at sf_hot, the offset sigma over 30 seeds is 0.98 to 1.00 mV at the
five corners, and the 0.1 to 10 Hz output noise from .noise is 10.8 uVrms at
typ with the 4 um pair against 8.8 uVrms with 8 um. The review did not rerun
the trim bench, the crossings or the extracted netlists, and it ran code
changes cold only.
