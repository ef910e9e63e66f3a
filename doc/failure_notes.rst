=========================================
Design failure notes, trimmed 2T reference
=========================================

Each note below records a failure met while the schematic was built, its
cause and the fix taken. A note whose fix is not in place says so, and its row
stands in signoff/pending.

1. Thin-oxide input pair loads the core node
============================================

The first buffer cut used a narrow, long sg13_lv_pmos input pair, as planned.
Its gate current into inp was about 0.1 pA per um2 of gate at typ and 0.7 pA
per um2 at fast_hot, and an lv pair of the size that the offset needs draws
0.25 pA at slow_cold and 5 pA at fast_hot from vcore. Against a core current of
a few picoamperes at slow_cold this is several percent. The pair is now
sg13_hv_pmos 8/12.5 um. The hv card of the kit has no gate tunnelling, so the
figure of zero input current is a model figure. The plan's rule of W at most
0.5 um for the pair is not followed, because offset and not tunnelling then
sets the pair.

2. Planned mirror ratio misses the core voltage
===============================================

The plan sized the buffer mirror at W/L 0.01 to 0.02 so that V_GS3 equals V_R.
At a 3 nA tail that W/L gives V_GS3 of about 132 mV, which matched neither the
first V_R estimate (60 mV) nor the core as built (175 mV at typ). The mirror is
now 0.75/165 um (W/L 0.0045). Its gate current (0.4% of the branch at typ,
1.6% at fast_hot) raises vout, so V_GS3 is set about 14 mV under V_R, where
the follower error stays centred over corners and over I_B within a factor
of 2.

3. Off top trim units draw from the core node
=============================================

With tmod at 0000, the fifteen top units and their lv cascodes float between
vcore and their open vdd-side switches. The cascode gates (132/3 um, gate at
vss) and the top gates tunnel from the floating channel, which is held near
vcore, so each off unit draws 1.2 to 1.4 pA from vcore at typ and 0.16 pA at
slow_cold. At code 0 this is about 9% of the core current at typ, against the
1% limit of core leakage. This fault is not fixed. Smaller lv cascodes cut
the draw 4 to 9 times but shrink the top device's drain voltage to 33 to 59 mV,
and an hv cascode with its gate at vss can't pass the top current, so vcore
collapses to 15 mV. The attempts are recorded in doc/attempts_core_leakage.rst.

4. Cascode drain tunnelling sets the core's supply current
==========================================================

The core's twelve lv cascodes have their drains at vdd and their gates at vss,
so 1.2 V lies across their drain overlap. Their tunnelling current is about
1.8 nA at typ, against a core current of about 0.22 nA at code 0. The supply
current row at typ keeps wide margin, so this is not fixed in the first cut.
It is the main share of the core's supply current at typ and slow_cold.

5. Bias start-up timed from the start of the ramp
=================================================

The first bias start-up measurement counted from t = 0. For the 10 ms ramp no
bias can settle before its supply does, so the figure was the ramp time and
said nothing about the start-up. Settling is now counted from the end of each
ramp (model/post.py, bias_start), and the settled value comes from the
operating point, so a record that stays at its stuck value fails.

6. Seed option after the corner header is ignored
=================================================

A mismatch run whose deck set `.option seed=N` after the corner header kept
the header's seed, so every sample drew the same devices. A sample's seed must
be the first one that the deck sets. The benches leave the seed to the
sign-off header.

7. Loop break loads the buffer output
=====================================

The loop bench first closed the DC loop through 1 GH. At 1 Hz that is 6 MOhm,
far below the output resistance of a nanoampere OTA, so gain_db read near
0 dB instead of about 40 dB. Phase margin was not affected. The break is now
1e18 H.
