======================================================
Supply-step rows, attempt 1: trim switches on the core
======================================================

The supply-step rows (supply_step_peak at most 1%, supply_step_recovery to
0.1% at most 1 ms, 10 us steps between 1.32 and 1.08 V) were first run at
revision ed9eb2a, where each bottom trim unit was switched at its gate. An off
unit then held its thick gate at vdd over a well and source at vcore, and a
step moved vout by up to 12.3% at slow_cold and came back within 0.1% after
17.0 ms (worst of code 0 and the nominal code, schematic).

Change: every trim bit joins vcore through one sg13_hv_nmos switch of
0.15 um / 0.45 um, and the units of an off bit float behind it, so no gate at
vdd faces vcore in any code (doc/attempts_core_leakage.rst, attempt 6).

Result: 1.93% and 1.68 ms at slow_cold on the same bench (schematic). The
rest came from the buffer's tail (attempt 2).

Run: step bench at slow_cold on a copy of revision ed9eb2a with
benches/step.sp added, and on the revision with the switches
(`signoff sim signoff/vref.toml step --corner slow_cold --samples 0`).
Recorded also in doc/failure_notes.rst, note 13.
