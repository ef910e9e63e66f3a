==========================================
Design failure notes, trimmed 2T reference
==========================================

Each note below records a failure met while the schematic was built, with its
cause and the fix taken. A note whose fix is not in place says so, and its row
stands in signoff/pending. Figures of notes 1 to 12 are schematic, later notes
say whether they come from the schematic, the extracted cells or the model,
and each note names the run that made them. Runs called scratch were block decks outside the repository and are
not committed.

1. Thin-oxide input pair loads the core node
============================================

The first buffer cut used a narrow, long sg13_lv_pmos input pair, as planned.
An lv pair of the size that the offset needs draws 0.25 pA at slow_cold and
5 pA at fast_hot from vcore, several percent of the core current at
slow_cold. The pair is sg13_hv_pmos 8/12.5 um. The kit's hv card has no gate
tunnelling, so the input current of zero is a model figure. The plan's rule of
W at most 0.5 um for the pair is not followed, because offset and not
tunnelling then sets the pair.

Run: scratch buffer bench, vref_buf alone with its inputs driven and a bench current sink on ibn, every corner.

2. Mirror sized for V_GS3 = V_R drifts with the bias current
============================================================

The buffer mirror was first an lv NMOS sized so that V_GS3 equals V_R at the
nominal tail (0.75/165 um). The bias current of the tunnelling generator
falls with temperature (0.64 nA at 0 C to 0.26 nA at 70 C at typ) and is
0.14 nA at fs_hot. V_GS3 then fell from 186 mV to 107 mV over 5 to 65 C at typ,
and to 63 mV at fs_hot, under 4 phi_T, so the follower error reached -1.4 mV at
65 C and 7.4 mV at fs_hot (function row, limit 5 mV). Its curvature set the
trimmed TC (405 ppm/C at slow_cold). The mirror is now sg13_hv_nmos 20/20 um
with V_GS3 near 0.38 V, so both devices stay saturated everywhere and only their
output conductance sees the V_DS difference. The follower error is under
0.2 mV at every corner and the loop gain rose from 40 to about 59 dB.

Run: sign-off run before the change (top and trim benches), and top at every corner after it (`signoff sim signoff/vref.toml top --corner CORNER`).

3. Off top trim units draw from the core node
=============================================

The first trim array switched each top bit with two lv PMOS at vdd, above its
cascodes. An off bit left its cascodes floating, and their 396 um2 gates at vss
tunnelled from a channel held near vcore by the off top units, so code 0 had
12% leakage at typ, C_vcore reached 4.4 pF, and no code had a negative TC. The
switch is now one lv NMOS between the cascodes, whose drains stay at vdd, and
the top units. The leakage attempts are recorded in
doc/attempts_core_leakage.rst.

Run: leak bench on copies of the project with each trim array (doc/attempts_core_leakage.rst).

4. Off bottom stacks leak into their diodes
===========================================

Each bottom bit was switched by stacked lv NMOS at vss. Off, the lowest device
sits at V_GS = 0 and the stack leaked 21 pA (two high) or 14 pA (three high) a
bit at fs_hot into the floating diode, 2.2% of the core current at code 0. Each
bottom unit is now switched at its gate by an lv inverter. On, the gate sits at
vss and the unit is a diode like those of vref_core. Off, the gate is at vdd and
the hv PMOS sits at V_SG of about V_R - vdd.

Run: leak bench at fs_hot and typ on copies of the project with each bottom switch.

5. Off top units tunnel at their overlap
========================================

With 3 and 4 fixed, code 0 still has 1.40% leakage at typ and 9.5% at
slow_cold. The fifteen off top units keep their gates at vss and their sources
at vcore, and each tunnels about 0.15 pA at typ through its overlap, nearly
independent of channel length, while the core current at slow_cold is about
5 pA. This fault is not fixed. It needs more channel current per um of top
width.

Run: leak bench in the sign-off run, and a scratch operating point of single top units at slow_cold and typ for the length dependence.

6. Leakage bench read the wrong PSP terminal
============================================

PSP names the channel terminals by potential, so for a device whose netlist
drain sits below its source, ide is the current at the netlist source. The
first leak bench read ise for every unit and missed the current of off top
units, whose floating drains sit just below vcore. It reported 0.07% at typ for
code 0, a case that lowered V_R by 1 mV at 0 C. The bench now picks ide or ise by
the node voltages, and a test checks the choice in both orders.

Run: scratch operating point of vref_core and vref_trim alone at 0 C (with and without the off top units), against the leak bench at typ and 0 C (`signoff sim signoff/vref.toml leak --corner typ --at temp=0`), and a scratch deck of single devices with reversed drain and source.

7. Cascode drain tunnelling sets the core's supply current
==========================================================

The 27 lv cascodes have their drains at vdd and their gates at vss, so 1.2 V
lies across their drain overlap, and they draw about 0.15 nA each from vdd at
typ. Core and trim take 4.2 to 4.5 nA at typ against a core current of 0.23 to
0.52 nA. The current does not reach vcore and the typ supply-current row keeps
its margin, so this is not fixed in the first cut.

Run: cells table of the design note (benches/pair_sweep.py) and the idd bench.

8. Bias start-up timed from the start of the ramp
=================================================

The first bias start-up measurement counted from t = 0. For the 10 ms ramp no
bias can settle before its supply does, so the figure was the ramp time and
said nothing about the start-up. Settling is now counted from the end of each
ramp, and the settled value comes from the operating point, so a record that
stays at a stuck value fails.

Run: bias_start bench.

9. Seed option after the corner header is ignored
=================================================

A mismatch run whose deck set `.option seed=N` after the corner header kept
the header's seed, so every sample drew the same devices. The benches leave the
seed to the sign-off header.

Run: scratch buffer mismatch bench, 30 seeds.

10. Loop break loads the buffer output
======================================

The loop bench first closed the DC loop through 1 GH. At 1 Hz that is 6 MOhm,
far below the output resistance of a nanoampere OTA, so gain_db read near
0 dB instead of about 40 dB. Phase margin was not affected. The break is now
1e18 H.

Run: loop bench at typ, against a scratch buffer bench at 0.01 Hz.

11. Thick-oxide cascode starves the top device
==============================================

An sg13_hv_nmos cascode with its gate at vss was tried to take tunnelling off
the top side. Its threshold is so high that it can't pass the top current with
its gate at vss and its source near vcore, so the cascode node fell onto vcore
and vcore collapsed to about 15 mV at typ. The cascodes stay sg13_lv_nmos
132/3 um.

Run: scratch operating point of vref_core and vref_trim alone with the cascode
substituted, typ, slow_cold and fast_hot.

12. Bias loop relaxes in bursts
===============================

The first cut of the tunnelling bias had no compensation. Above the pole of the
2.7 pF tunnel node its loop is positive with a gain near 2, and I_B relaxed in
bursts instead of settling. A 2 pF cap_cmim on shift and 1 pF on level hold
those nodes until the pole has passed, and I_B now settles within 2.3 ms of
either ramp at every corner. No ac loop-margin run of the bias exists yet, so
its stability is shown by the settling transients only.

Run: scratch transient of vref_bias on the buffer load, 10 us and 10 ms ramps,
every corner; bias_start bench after the fix.

13. Supply steps reach vcore through the off bottom units
=========================================================

With each bottom unit switched at its gate, an off unit held its thick gate at
vdd over a well and source at vcore. A supply step of 1.32 to 1.08 V in 10 us
then moved vout by up to 12.3% at slow_cold (worst of code 0 and the nominal
code), and vout came back within 0.1% only after 17.0 ms. Every bit now joins vcore through one sg13_hv_nmos
switch, and the units of an off bit float behind it, so no gate at vdd faces
vcore (doc/attempts_core_leakage.rst, attempt 6). The same step then gave 1.93%
and 1.68 ms, set by the buffer (note 14).

Run: step bench at slow_cold on a copy of the project at revision ed9eb2a with
benches/step.sp added, and on this revision before the change of note 14
(`signoff sim signoff/vref.toml step --corner slow_cold --samples 0`, schematic).

14. The buffer tail dips on a supply step
=========================================

After note 13 the core and trim array alone did not move on a supply step, but
the whole reference still dipped by 1.93% at slow_cold. The tail mirror's gate
line ibn is held by a diode at nanoamperes, so it trails a 10 us supply edge,
V_SG of the tail mirror changes for tens of microseconds, and the tail current
and the output dip. The input pair's gate capacitance to its tail and well then
carries part of that dip onto vcore, where only the core current can remove it.
A 0.6 pF cap_cmim from ibn to vdd keeps V_SG of the mirror still, and the pair
was halved to 4 um / 12.5 um, since the mirror and not the pair sets the offset
(offset sigma 1.04 mV against 1.08 mV over 30 seeds at typ). The attempts are
listed below (code 0 and nominal, worst of both edges, slow_cold).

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

A larger cap on ibn lowers the peak but slows the recovery, because the bias
then takes longer to follow the new supply, so 0.6 pF balances the two rows. The
tail cap to vss was not kept, because it adds a pole near the buffer's unity
gain. The bias loop margin rose from 6.46 to 6.56 dB at typ with the ibn cap.

Run: step, offset (30 seeds), loop and bias_loop benches on copies of the
project with each buffer (`signoff sim signoff/vref.toml BENCH --corner CORNER`,
schematic).

15. The leakage bench read devices by name
==========================================

The leak bench was a deck written from the cells, and it probed every device on
vcore by its instance name (xt301 and so on). Magic renumbers the devices of an
extracted cell (X0, X1 and so on) and may swap drain and source, so the deck
could not run on the drawn cells. The bench is now a command bench
(benches/leak.py) that writes its deck at run time from the netlist that signoff
simulates. It finds the devices on vcore, and the trim switches and the units
behind them, by their wiring alone, and decides the state of a bit from its
switch's gate voltage.

Run: `signoff sim signoff/vref.toml leak --corner slow_cold` on the extracted
cells (0.224% worst code), and tests/test_leak_deck.py with a renumbered case.

16. The drawn core's V_R leaves the window at fs_hot
====================================================

The first row of the vref_core configuration held V_R of the core alone inside
the plan's window of 80 to 200 mV. At fs_hot it gave 200.7 mV, extracted, and
200.68 mV on the schematic, because the window is the plan's target for V_R at
zero TC and the fs corner raises the threshold difference. The design note
already gave the spread of V_R0 as reaching the window's top edge. The window
is a target and not a limit of the specification, so the configuration's own
row now holds the untrimmed end-point TC of the core alone to half the trim
range (130 ppm/C), which is what the trim array needs of the core.

Run: `signoff run signoff/vref_core.toml`, and the same bench with `--schematic`.

17. A dead bias is an error, not a caught fault
===============================================

The first planted circuit fault wired the gate of the bias start-up clear
device to vss, so the kick stayed on. The bias_start bench then never settled,
and its post-processing stopped with an error, which signoff does not count as
a caught fault ("no item went from pass to fail"). Removing the kick entirely
did not help either. ngspice still finds the live operating point, so the loop,
top and offset benches pass, and only the ramp benches fail, again by error.
The planted circuit fault is now a slip in the buffer's output mirror (gate on
its own drain), which the top bench measures at every corner (follower error
110 to 121 mV against 5 mV).

Run: `signoff run signoff/vref.toml --only faults` on a copy with the first
fault listed (420 s), and `signoff sim signoff/vref.toml top` at typ and sf_hot
on a patched copy.

18. Codes with switches on recover slowly from a supply step
=============================================================

On the extracted cells the step bench runs codes 0, 31 (the lowest V_R), the
nominal code 3/2 and 255. At slow_cold code 0 comes back within 0.1% in
0.78 ms, but the codes with bits on take 1.95 to 2.31 ms (row limit 1 ms), and
code 31 peaks at 1.14% (row limit 1%). The on trim switches hold their thick
gates at vdd, so a step moves their channel charge into vcore (about 0.17 fF a
switch, from the difference of the peaks of code 0 and the nominal code), and
only the core current of 5 to 12 pA can remove it. The rest of the peak is vdd
reaching vcore through the buffer pair, a nearly fixed voltage that is largest
in percent where V_R is lowest. The switches are of minimum size already. This
fault is not fixed, and both rows stand in signoff/pending with their figures.

A later split of the charge (doc/attempts_supply_step/attempt_3.rst) found that
the on bits couple about 4.2 fF from vdd at code 255, of which the extracted
wiring of vref_trim holds about 3.0 fF (vdd, the pin lines and the switch gate
lines beside vcore, tsrc and bsrc) and the eight switch devices about 0.15 fF
each. Extra capacitance on vcore lowers the peak but lengthens the recovery,
and the rows are recorded as out of reach for this revision.

Run: step bench at every corner on the extracted cells
(`signoff sim signoff/vref.toml step --samples 0`).

19. Schematic units did not stand for the extracted ones
=========================================================

The first model took its top and bottom units as the cells write them
(w=22u l=0.5u ng=1). Against the whole reference on the extracted cells at
fs_hot, code 14/15, it was 0.67 mV low at 0 C. Magic writes every device with
its drawn junctions and pre_layout=0, and pre_layout=0 alone raises the current
of a top unit by 2.7% (0 C, fs). The model now copies the unit devices from the
netlist that is simulated, taking for each kind the parameters that most of the
core's units share, and the difference at 0 C fell to 0.06 mV with the same
fits.

Run: scratch unit decks at fs_hot with both device lines, and the core and
trim alone on the schematic and on the extracted netlists (DC sweep of
temperature, code 14/15).

20. Overlap tunnelling bends the top unit's current at the cold end
===================================================================

With one exponential fitted to the top unit's source current, the model was
0.71 mV low at 0 C at fs_hot, and the top's fitted source slope factor fell from
1.07 at 70 C to 0.94 at 0 C. The source overlap of each top unit draws its
tunnelling current from vcore (6% of the channel current at 0 C, fs_hot), and
that current hardly follows V_R. The block run now holds a third top unit with
drain and source both on the forced node, which carries no channel current, so
half of its gate current is the source-overlap current. The model fits the
channel current alone and subtracts the overlap current as its own term, and
the difference at 0 C fell to 0.18 mV.

Run: scratch unit decks at all five corners against the trim bench's sweep of
the sign-off run of revision a1b0293.

21. Follower sweeps fall back to transient operating points
===========================================================

The model's block run of the three followers with their own bias copies swept
the forced input from 80 to 300 mV at 0 to 70 C. At slow_cold 27 of the points
failed gmin and source stepping and ended in a transient operating point,
which a self-biased bias may leave in a wrong state. With the iteration limits
itl1 and itl2 raised to 500 one point of 888 still falls back. The run now
accepts a finished transient operating point there, and the model bench fails
when the lowest bias current of the run is under a tenth of the corner's
expected I_B, as every other bench does.

Run: scratch array decks at slow_cold with and without the raised limits.

22. A planted fault in one trim bit was trimmed around
======================================================

The first planted model fault drew the eight bottom units of bit 3 at 2.5 um.
At slow_cold the production procedure then chose code 2/3 instead of a code
with bmod3 on, because the part's slopes moved by 6.4 uV/K, and at that code the
model agreed within 0.06 mV. The fault now draws every bottom unit of vref_trim
at 2.5 um, so every code that the trim can use at a corner with a ratio under
one carries it, and agree_mv rose to 2.8 mV at slow_cold and 2.7 mV at typ.

Run: model bench on patched copies of the project
(`signoff sim signoff/vref.toml model --corner CORNER --samples 0`).

23. Tester error chose the trim code
====================================

The first production procedure turned every candidate's model curve to that
code's own measured slope. With readings free of error it gave 41.9 ppm/C at
fs_hot, but the fourth review (design review, R19) showed that with 50 uV of
tester error a code whose two readings happen to err in its favour wins: over
200 seeds at fs_hot the TC reached 53.6 ppm/C, against 47.3 ppm/C with one
slope fitted over all the candidates. The procedure now turns every candidate
to the fitted slope (shift and scale against the model's), and the trim and
model benches read every code with seeded tester error of 50 uV.

Run: the review's synthetic parts built from the model of the sign-off run;
then trim and model at every corner (`make test`), 43.1 ppm/C at fs_hot.

24. Mismatch followers at a false operating point
=================================================

The model bench's mismatch run first held forty units and forty followers with
their own bias in one deck at 0, 27 and 70 C. At slow_cold the operating point
at 70 C fell back to a transient one, and all forty followers sat 12 to 18 mV
off, while only 27 C was checked (design review, R24). The followers now run at
27 C alone in a deck of their own with raised iteration limits, the units at 0
and 70 C in another, and the bench fails on any follower more than 5 mV off.

Run: model bench at slow_cold (`signoff sim signoff/vref.toml model --corner
slow_cold --samples 0`), before and after.

25. The noise known answer read high at the hot corners
=======================================================

The known-answer check fed one bottom unit with 20 pA and compared its white
density with sqrt(2 q I)/g. At fast_hot it read 1.66 and at sf_hot 1.32,
inside the first band of 0.5 to 2, which also passed a slip of 4 q I for
2 q I. At 70 C the unit's own junction leakage is comparable with 20 pA and
makes noise of its own. The check now runs at the unit's operating current
from the model (0.41 pA at slow_cold to 966 pA at fast_hot), where it reads
1.04 to 1.05 at every corner, and its band is 0.8 to 1.25.

Run: scratch runs of model/noise.py known_answer at 20 pA, 200 pA and 1 nA at
the five corners, then model at every corner (`make test`).

26. A raised tail on vout kicks vout
====================================

The first ADC follower was a five-transistor follower from vout whose tail
adc_en raised from 1 nA to 90 nA for each conversion. The tail step moved the
pair's common source by about 0.3 V, and through the gate-to-well and
gate-to-source capacitance of the pair it put 6 fC onto vout, 1.7% on 2.2 pF.
With the pair's wells at vdd, and a pair of 10/1 um, vout still moved by 0.5%.
The charge is fixed by the step, so a slower step moves it no less, and vout's
own follower answers it only through 28 MOhm. The input stage of vref_adc now
runs at a constant current in both modes (design note, section 13.1).

Run: scratch decks of vref_top with the first cuts of the follower and the
ADC input, typ, extracted core and trim.

27. A loop that senses vadc integrates every sample
===================================================

The second cut kept the input stage at a constant 2 nA and drove vadc with
source followers inside the loop, switched in units by adc_en. Each sample
pulled vadc down, the loop integrated that dip onto its dominant node, and
after the followers had recharged the sampling capacitor vadc overshot by the
amount the loop had moved. The sample at the end of the 20 us track was off by
0.12 to 0.28% at typ. A thin-oxide sg13_lv_nmos follower of 2/2 um also ran at
a gate-source voltage below zero at fs_hot, which left the input stage's
output at 0.19 V and its gain low (6.4 mV offset), and followers of 2 um and
15 um width drew 3.5 times different currents at the same gate voltage. The
output followers are now thick oxide, identical units, and outside the loop,
copying a replica that the loop holds at vout (design note, section 13.2).

Run: scratch decks of vref_top with those cuts at typ, slow_cold and fs_hot,
extracted core and trim.

28. A flipped follower could not source the sample
==================================================

A flipped voltage follower for vadc gave a low DC output impedance, but it
sources no more than its bias current, and at fs_hot its 4.3 nA needed 9 us to
recharge the sampling capacitor, after which its local loop rang. The sample
was off by 2.15% at fs_hot and 0.14% at typ. The plain source followers of
vref_adc source a current that grows exponentially with the dip, and vadc is
held inside the loop when a DC load must be carried (adc_en low).

Run: scratch decks of vref_top with the flipped follower at typ, slow_cold and
fs_hot, extracted core and trim.

29. The converter's thin-oxide switch loaded vadc
=================================================

With the replica-biased follower, the first sampling bench used sg13_lv_nmos
track and reset switches. The track switch's gate at 1.32 V tunnelled about
30 pA into vadc, which the output followers' 10 MOhm at fs_hot turned into a
0.36 mV shift, 0.18% of the sample. The bench now draws the converter's
switches as thick oxide, and the datasheet gives the DC load that vadc may
carry with adc_en high (33 pA at fs_hot for 0.1%).

Run: scratch sampling deck at fs_hot with both switch types, extracted core
and trim.

30. The ADC follower's wells at vdd carried supply steps onto vout
==================================================================

The replica-biased follower first had its input pair's wells at vdd, so that
no tail movement reached vout. A 10 us supply step of 0.24 V then reached vout
through the pair's gate-to-well capacitance of about 0.1 pF and moved it by
7.4 to 8.3% at three corners, against 0.92% without the follower. With the
wells at the tail the step gave 1.23% at typ, because the tail current dipped
while ibn trailed the supply and the followers' drains at vdd coupled the step
into o1. A second 0.6 pF cap_cmim from ibn to vdd brings the step to 0.80% at
typ and 1.01% at slow_cold in the sign-off run, below the 0.92% and 1.14% of
the revision before the follower. lv NMOS cascodes biased from vss on the
followers' drains took another 0.05% off at typ, but their bias left the
start-up operating point at fs_hot to the transient fallback, with vout at
zero in every copy, and they were taken out again.

Run: step bench at typ, slow_cold and fs_hot (`signoff sim signoff/vref.toml
step`), and scratch copies of its deck with the cell's variants.

31. Starved inverters with their limiters at the rails stopped the start-up runs
================================================================================

The slow enable first had each starved inverter's current limiter between the
rail and its switch. The start-up and bias start-up benches at slow_cold then
stopped with a timestep too small on the ramped supply, at 0.6 ms and 5.3 ms,
while plain inverters ran through. With the switch at the rail and the limiter
at the output both benches run, and the adc bench gives the same vout
movement at typ (0.033%).

Run: startup and bias_start at slow_cold, and scratch copies of their decks
with each variant of the enable.

32. A drawn bias cell leaves no device to probe for I_B
=======================================================

Every bench read I_B as the drain current of xout inside vref_bias, by name.
Magic numbers the devices of an extracted cell (X0, X1 and so on), so that
name is gone once the bias is drawn, and a number would move with every
layout change. The benches now place a copy of the bias diode beside each
reference (ib_sense in benches/fixture.inc), held at the voltages of vdd and
ibn through ideal buffers, and read its drain current. The first cut of that
copy drew its current from the bench's supply, and the idd bench read
19.06 nA at typ against 18.57 nA with the copy on a buffered rail, the
difference being I_B. The copy now sits on a buffered copy of vdd, so it
loads neither ibn nor the measured supply. At typ it reads 0.492 nA, where
xout carried 0.494 nA, because xout also feeds the mirror gates' tunnelling.

Run: idd and bias_op at typ (`signoff sim signoff/vref.toml BENCH --corner
typ --samples 0`), before and after the buffered rail.

33. The bias loop can't be opened at ibn once the diode is inside the bias
===========================================================================

The bias_loop bench split ibn between vref_bias and the followers, with the
diode on the followers' side, and read L = -Y_bias / Y_buf. With the diode
moved into vref_bias the whole loop lies inside one drawn cell, and the split
at ibn leaves the diode on the bias side, so the same formula no longer gives
the loop gain. The bench now reads the diode's admittance from an exact copy
held at ibn's voltage and moves it to the load side,
L = -(Y_bias - Y_diode) / (Y_followers + Y_diode). On the schematic at typ it
reads a margin of 6.75 dB, the figure of the split with the diode outside.

Run: bias_loop at typ (`signoff sim signoff/vref.toml bias_loop --corner typ
--samples 0`).

34. Circuit faults in a drawn cell's schematic no longer reached the benches
=============================================================================

The planted faults of the buffer (mirror gate on its own drain) and of the
ADC follower (one output sink left out) patched only cells/vref_buf.spice and
cells/vref_adc.spice. Once both cells are drawn, every bench of
signoff/vref.toml simulates their extracted layouts, so a slip in the
schematic alone changes no figure and only LVS of the cell would see it. Each
patch now makes the same slip in the schematic and in the layout script,
LVS-consistent as the trim fault already was, and its entry rebuilds the
layout (`make layout`) before the row is run again.

Run: the patched copies of vref_buf drawn and checked with `signoff run
signoff/vref_buf.toml --only lvs,drc` (DRC and LVS pass on the patched pair),
and the faults item of the sign-off run.

35. The drawn ADC follower moved vout when a sample was taken
==============================================================

With vref_adc extracted, vout dipped 0.13% at typ (0.15% at fast_hot) at the
start of each track phase, against 0.024% on the schematic (adc bench, limit
0.1%). The sample's dip on fo reached fb, the replica output inside the loop,
through 15 fF between their buses, which ran side by side over the sink and
follower rows and in the channel. fb is the pair's inn, and the loop's
correction moved the pair's tail and, through the pair's gate, vout. Scratch
copies of the extracted netlist located it: without the fb-fo coupling vout
moved 0.019%, without the inp-tail and inp-mir couplings 0.120%. The buses are
now ordered so that fo never runs beside fb (vdd or bias buses between them),
the trunks are reordered, and the pair's two gate buses are 3 um apart. The
adc bench gives 0.027% at typ.

Run: adc at typ (`signoff sim signoff/vref.toml adc --corner typ --samples
0`), and scratch copies of its run folder with single coupling capacitors
taken out of cells.spice.

36. Wiring to ibn doubled the supply-step peak once the followers were drawn
=============================================================================

With the three leaf cells extracted the step bench read 2.18% at typ and
2.20% at slow_cold, against 0.80% and 1.01% before (limit 1%). Each extracted
cell took part (with one cell swapped back to its schematic the peak fell to
1.96% for the bias, 1.67% for the buffer and 1.45% for the ADC follower). The
tail mirrors' V_SG is held through a step by 1.2 pF from ibn to vdd, and
every capacitance from ibn to another net divides the step onto V_SG. The
extraction holds about 45 fF of it, mostly wiring over the substrate, against
7 fF estimated on the schematics. Taking those capacitors out of a scratch
copy of the netlist gave 0.77%; scaling them to 30% with the two ibn caps
doubled gave 0.81%. ibn is now routed over vdd in every cell and the caps
from ibn to vdd in vref_buf and vref_adc are 1.2 pF each.

Run: step at typ and slow_cold (`signoff sim signoff/vref.toml step --corner
CORNER --samples 0`), and scratch copies of the typ run folder.

37. ngspice's short fallback left the drawn bias in a false state
==================================================================

With every leaf cell extracted, decks with several copies of the IP (the
start-up bench with twelve, the step bench with four, the adc bench with
three) failed gmin and source stepping at slow_cold or fs_hot, and ngspice
fell back to a transient operating point of 10 us. After that time the start-up
kick of the drawn bias, whose start node now couples more strongly to vdd, still
held ibn low, so every bias read I_B near 110 nA, vout sat 22 mV low at fs_hot,
and the following transients relaxed out of that state: the first sign-off run
read a sample error of 0.19% at fs_hot (limit 0.1%), a code step whose copies
did not start settled at slow_cold, and block runs of the model at 50 to 70 C
at slow_cold with I_B at 54 nA, so the model's core balance did not converge.
The guard did not catch the high I_B, because it looks for a bias that did not
start. .nodeset guesses for every bias node did not help, and ngspice's
power-up fallback with ramped sources returned a stale or zero solution for a
second operating point in the same run. The fallback now runs for 20 ms with
every source at its value (`optran 1 1 1 10u 20m 0` in the [spice] init of
vref.toml and crossings.toml), which gave the right state for both operating
points of the step bench at fs_hot. The start-up bench solves no operating
point at the full supply, and the step bench reads its settled outputs from
the transient.

Run: the sign-off run of this revision's first cut, and scratch copies of the
step and start-up run folders at fs_hot and slow_cold with each setting.

38. ADC sinks of 3 I_B spoilt the samples at fs_hot
====================================================

To bring the converting supply current at fast_hot and code 255 under 100 nA,
the ADC follower's sinks were cut from 4 I_B to 3 I_B a unit. The current fell
to 93.7 nA, but at fs_hot, where I_B is 0.13 nA, the samples sat 0.11 to 0.19%
under the settled vadc (limit 0.1%), because the output followers no longer
held vadc against the converter's sampling load. The sinks are back at 4 I_B
(0.036% at fs_hot), and the attempt is recorded in
doc/attempts_supply_current/attempt_1.rst.

Run: the first sign-off run of the drawn cells, and adc at fs_hot with each
sink size (`signoff sim signoff/vref.toml adc --corner fs_hot --samples 0`).

39. The code-step bench found no operating point at slow_cold and fs_hot
=========================================================================

The codestep bench holds eight copies of the IP. With every leaf cell drawn,
its operating points failed gmin and source stepping at slow_cold and fs_hot,
and the 20 ms transient fallback of note 37 stopped with "timestep too small"
on vdd, at slow_cold for the operating point at the new codes and at fs_hot
for the transient's own. The bench gave no figure at those two corners, and
0.89, 0.19 and 0.35 ms at typ, fast_hot and sf_hot (limit 20 ms).

The bench now solves no operating point at the full supply. The supply rises
from zero in 10 us, every copy settles for 30 ms at its first code, the code
changes at 30 ms, and the record runs 40 ms past the edge. The settled output
at the first code is the mean over the millisecond before the edge, at the
second code the mean over the last millisecond, and model/post.py fails a copy
that moves by more than the 0.1 mV band in the 5 ms before the edge, or by
more than half of it over the last 10 ms. The first such run still stopped
at fs_hot with "timestep too small" on vdd, at the code edge itself: the pin
drivers followed vdd behind the 10 Ohm supply resistor, so the gate charge of
the switches of eight copies fed back into the node that the drivers follow.
They now follow the source ahead of the resistor (as do the trim pins of the
start-up bench). The row reads 8.05 ms at slow_cold and 1.61 ms at fs_hot.

Run: codestep at slow_cold and fs_hot (`signoff sim signoff/vref.toml codestep
--corner slow_cold --samples 0`, every leaf cell extracted), before and after
each change.

40. The model's block runs lost the bias loop at many sweep points
===================================================================

The model bench sweeps the forced core node with vref_trim, and with the
follower and its own bias at each of the three supplies, in one deck. With
every leaf cell extracted, gmin and source stepping failed at many points of
the sweeps at slow_cold (31 transient fallbacks of 20 ms), and the bench ran
for more than 18 minutes at that corner. One bias with its follower solves
directly at every temperature, and so do two copies at some pairs of supplies
and not at others. With the slow_cold models at 70 C, one of the block runs'
temperatures, a single bias solved directly at 8% under the current that the
20 ms fallback left in a deck of two copies, so that fallback had not finished
settling either. The fallbacks that remain in the sign-off benches (the adc
and step benches at fs_hot) gave I_B within 0.2% of fallbacks five and ten
times longer in a scratch copy of the step bench's operating point.

Each follower now runs in a deck of its own, the array in another. The bias
does not see the core node, so at each temperature one operating point solves
the closed loop with the core node at 0.15 V, and a source through 1 Ohm then
holds ibn at that voltage for the sweep. The source carries at most 0.23% of
I_B at any point (a fail limit of 1%), the follower offsets agree with the
earlier runs within 8 uV and I_B within 0.5%, and the block runs take 11 s.
model/blocks.py checks the holding current at every point.

A fallback of 200 ms in steps of up to 1 ms, which settled a deck of two
copies to 0.05% of the single copy's operating point, was tried for every
bench and taken back: it stopped with "timestep too small" on vdd at fs_hot in
the step and adc benches, whose operating points fall back there. Those keep
the 20 ms fallback, which gave I_B within 0.2% of longer ones at fs_hot.

Run: the model bench at slow_cold before and after (`signoff sim
signoff/vref.toml model --corner slow_cold --samples 0`, every leaf cell
extracted), scratch decks of one to three bias copies at 0 to 70 C, and step
and adc at fs_hot with the longer fallback.

41. Transient benches stepped no further than their print step
================================================================

ngspice takes the print step of a tran line as the largest time step unless a
largest step is given, so the adc bench (0.5 us over 11 ms) took at least
22,000 steps and the start-up bench (20 us over 40 ms, twelve copies) 2,000,
and the two ran for 236 and 566 s at slow_cold. Every transient bench now
gives a largest step: 2 us for the adc bench, 100 us for the step and bias
start-up benches, and 200 us for the start-up, code-step, idd and top benches.
At slow_cold the sample error moved from 0.0012% to 0.0014%, the step peak
from 0.926% to 0.934% and its recovery from 2.386 to 2.380 ms, and the
start-up time was 5.67 ms against 5.6 ms before. A larger step also raises
ngspice's smallest step (1e-11 of the largest), which is why the code-step
and start-up benches' pin drivers had to leave the supply node (note 39). A
looser reltol of 1e-3 for the start-up transient stopped it with "timestep
too small" and was not kept.

Run: adc, step and startup at slow_cold with each setting (`signoff sim
signoff/vref.toml BENCH --corner slow_cold --samples 0`, every leaf cell
extracted).

42. Four ADC output units left little margin at fs_hot
======================================================

To bring the converting supply current at fast_hot under 100 nA, the ADC
follower's tail was cut from 8 to 4 I_B, its replicas from two to one and its
output units from six to four (doc/attempts_supply_current/attempt_2.rst).
On the schematics the samples at fs_hot met 0.1% with 0.047%, but with every
leaf cell extracted they sat 0.084% under the settled vadc, because the
extracted load on fo slows the final approach that the output current sets.
A fifth output unit and sink gave 0.056% there and 90.5 nA at fast_hot. With
one replica, though, a tester's 2 nA drawn from vadc with adc_en low moved
vadc by 1.2 mV at 65 C at slow_cold, where I_B is near 0.06 nA, so the slope
read by the production trim moved by 19 uV/K and the part was trimmed to
112 ppm/C (`make readout`). The two replicas are back: 95.0 nA at fast_hot,
0.038% at fs_hot, and 33 ppm/C at slow_cold with 2 nA drawn.

Run: adc at fast_hot and fs_hot with four and with five output units
(`signoff sim signoff/vref.toml adc --corner fs_hot --samples 0`, every leaf
cell extracted).

43. The bias start-up bench's operating point found the state with no current
==============================================================================

After the ports of vref_bias were carried to the cell's edge, the operating
point of the bias start-up bench at fs_hot, two copies of the IP at the full
supply, converged to the self-biased loop's state with no current (I_B of
4e-5 nA), and the bias guard failed the run, although both ramps started the
bias to 0.131 nA. The bench took its settled current from that operating
point. It now solves none at the full supply, reads the settled current as the
mean over the last 2 ms of each record, and fails a record that moves by more
than 1% over its last 5 ms. The start-up times move with the reference, because
the fast ramp's current dips to about 10.6% under its final value near 1.5 ms
at slow_cold, so the crossing of the 10% band comes before or after the dip
with a reference 0.1% higher or lower: 1.68 ms at slow_cold and 0.93 ms at
fs_hot (limit 5 ms).

Run: the first sign-off run of this revision (bias_start at fs_hot), then
bias_start at fs_hot and slow_cold with the fix (`signoff sim
signoff/vref.toml bias_start --corner fs_hot --samples 0`, every leaf cell
extracted).

44. A singular matrix stopped the trim session at fast_hot
===========================================================

In the sign-off run after the ADC follower's change, the trim and model benches
stopped at fast_hot on code 143 at 5 C, where ngspice warned of a singular
matrix at a floating source node of the trim array (xdut.xtrim.tsrc0) and the
session took the warning as an error. ngspice goes on from that warning by
gmin stepping, and the same operating point solved from the start gave no
warning. The session now counts the warning, solves such a point again with
raised iteration limits as it does a point that fell back to a transient one,
and still fails on any error that ngspice prints. The trim bench prints the
count (2 at fast_hot, with one point solved again) beside the points solved
again.

Run: the sign-off run of this revision, then trim and model at fast_hot
(`signoff sim signoff/vref.toml trim --corner fast_hot --samples 0`, every
leaf cell extracted).

45. The layouts of the planted faults failed when built side by side
=====================================================================

In the same run the build of the ADC sink fault stopped with a missing
/tmp/bondpad_code_pre.py: the kit's PCell library writes its preprocessed
modules under fixed names in the temporary directory and removes them, and
signoff builds the planted faults side by side, so one KLayout removed the file
that another was reading. The run before had built the same faults without
the clash. `make layout` now gives each build a temporary directory of its own
(TMPDIR), and three builds started at once in one folder all finished.

Run: the sign-off run of this revision, then three `make layout` started
together.

46. The ADC output starved on slow parts at 70 C
================================================

At ss and 70 C, I_B settles near 0.05 nA, and every current of vref_adc was a
multiple of it. The five output followers ran on about 0.9 nA in all, so a
sample's final approach, with a time constant of (C_s + C_p) n phi_T / I_out,
took about 11 us, and each starved enable inverter swung its 0.12 pF with
0.09 nA, about 1.4 ms a stage. With adc_en raised 2 ms ahead, the first sample
at ss, 1.08 V and 70 C sat 35% under the settled vadc and the later ones 2.4 to
2.7% under. No bench saw it, because the sampling bench
ran only at the five locked corners, where slow transistors are cold, and its
largest step of 2 us cut the final approach short: on the follower of that
revision at fs_hot it read 0.038% with 2 us and 0.079% with 0.2 us.

Output sinks scaled up for the slow part would have taken the converting
current at fast_hot, where I_B is 1.06 nA, far past 100 nA. vref_adc now runs
on a current of its own, I_R, from a self-cascode reference whose current
follows mobility, oxide and phi_T squared (design note, section 13.6). A first
cut kept the input stage's tail at 4 I_B. On the schematic vref_adc at
ss_lv_hot it gave 0.058% on the first sample and vadc 0.39 mV under vout,
because the loop, still on 0.2 nA, had not recovered from adc_en when the
first conversion came. With the tail at 4 I_R the same run gave 0.007%. Every
current of the follower now comes from I_R, and ibn only starts the reference.
The crossings configuration holds the sampling bench at ss_lv_hot and
ss_hv_hot, and the bench's largest step is 0.2 us. Each sample is now judged
against vout at its own time plus vadc's settled offset from vout, because an
operating point that ngspice found by its transient fallback left vout
drifting by 0.03% over the record, which is the reference's own movement and
is held by the quiet measure.

Run: adc at ss_lv_hot before the change and with each cut (`signoff sim
signoff/crossings.toml adc --corner ss_lv_hot --samples 0`, every leaf cell
extracted before, vref_adc schematic for the cuts), adc at fs_hot of the
previous revision with both steps.

47. adc_en beside the reference's gate moved vout at each edge
==============================================================

In the first drawing of the new vref_adc, the Metal3 trunk of adc_en ran beside
that of pth up to the top edge, 6 fF between them. Each 10 ns edge of adc_en
moved pth by some millivolts, the tail current with it, and the pair coupled
the tail's step onto vout, so the quiet measure read 0.27% at slow_cold and
0.29% at ss_lv_hot. The trunk of adc_en is now the outermost in the channel,
beside vss, and the limiters' gate bus on nref no longer runs beside that of
adc_en, which took the coupling to pth below 0.05 fF and that to nref from
1.2 to 0.16 fF. The quiet measure then read 0.025% at slow_cold and 0.051% at
ss_lv_hot.

Run: adc at slow_cold and ss_lv_hot with each layout (`signoff sim
signoff/vref.toml adc --corner slow_cold --samples 0`, every leaf cell
extracted), couplings read from the extracted netlist of `signoff run
signoff/vref_adc.toml`.

48. The bias settles slowly on slow parts at 70 C
=================================================

The bias start-up bench at the two slow hot crossings, added with the ADC
output's rows, found I_B within 10% of its final value only 18.7 ms after the
fast ramp at ss_lv_hot and 14.9 ms at ss_hv_hot, over the 5 ms of the row.
There I_B settles near 0.05 nA, and after the start-up kick it overshoots to
about 0.12 nA and decays with a time constant of about 10 ms, which the 25 ms
record also left still moving. The record now runs 60 ms. vref_bias is
unchanged, the row stands in signoff/pending, and I_R of the ADC follower
starts within 0.73 ms at both crossings.

Run: bias_start at ss_lv_hot and ss_hv_hot (`signoff sim
signoff/crossings.toml bias_start --corner ss_lv_hot --samples 0`, every leaf
cell extracted). With the 25 ms record the previous revision was also still
moving there (2.6% over the last 5 ms).

49. The tail's gate lagged supply steps in the drawn cell
=========================================================

The first sign-off run of the new vref_adc read the supply-step peak at 0.91% at
typ, 0.95% at fast_hot and 1.04% at sf_hot (limit 1%), against 0.65, 0.62 and
0.74% before. The tail now mirrors pth, and the drawn cell's wiring couples pth
to vss and start by some 20 fF, so pth lagged a 10 us step of 0.24 V, the tail
current moved with it, and the pair coupled the tail's movement onto vout. An
ideal 1.2 pF from pth to vdd, added in a scratch copy of the step bench, gave
0.71% at typ and 0.80% at sf_hot. Drawn as the ibn cap is, with its vdd guards
over the whole tail row, it gave 1.08% at sf_hot, because the guard plate
tripled the tail's coupling to vdd (7.6 to 22.9 fF). The cap xcpth is now
drawn with its guards from the end of the tail row only, and the step bench
gives 0.60 to 0.94% at the five corners, 0.94% at slow_cold as before.

Run: step at the five corners (`signoff sim signoff/vref.toml step --corner
sf_hot --samples 0`, every leaf cell extracted), with scratch copies of the
deck that add the ideal cap, couplings read from the extracted netlists.

50. The ADC follower's own bench settled on a false bias state
==============================================================

In the CI run of d5cc438, vref_adc.toml read the follower error of the drawn
vref_adc alone at 1.10 mV at slow_cold, against 0.06 to 0.08 mV at the other
corners. The operating point had failed gmin and source stepping, and ngspice's
transient fallback left the schematic bias of that bench at 37 nA instead of
0.22 nA. The row of 2 mV held, so nothing failed. The bench now raises the
Newton iteration limits (itl1 and itl2 of 500) before its operating point, as
the trim bench does on a retry, and gmin stepping then finds the point at every
corner: 0.058 mV at slow_cold. The bench also runs the bias guard now, like
every bench of vref.toml, and the guard fails a run whose I_B is over ten times
its expected value as well as under a tenth, so the false state of 37 nA stops
the run instead of passing.

Run: `signoff run signoff/vref_adc.toml` before and after, every leaf cell
extracted; the deck of slow_cold alone in a scratch folder with each setting;
the same configuration with the guard, with and without the raised limits.
