===========================================================
Supply current at fast_hot while converting, attempt 3
===========================================================

The replica and output sinks of the ADC follower mirror I_B, which falls 7.8
times from fast_hot (1.07 nA) to fs_hot (0.138 nA). The output drive must stay
near 3.7 nA at fs_hot for the sample to settle in 20 us, so at fast_hot it
carries 28.4 nA. This attempt kept the six output units and two replicas of
the checkout and fed their sink reference from a current that falls less
between the two corners.

Change
======

The sink reference diode xnd carries I_R instead of I_B. I_R is the sum of
0.4 I_B and three quarters of a small cascoded 2T branch, one fifth of a core
unit, whose current falls only 3.4 times from fast_hot to fs_hot. The input
tail went from 8 I_B to 4 I_B, as in attempt 2, because the new reference
alone could not reach 100 nA. The devices that changed are listed below.

======  ===================================  ==========================================
Device  Size                                 Reason
======  ===================================  ==========================================
xt5-8   removed                              tail 8 I_B to 4 I_B, 4.3 nA saved
xr1     lv PMOS 1/10 to 1/25                 I_B share of I_R, 0.4 I_B
xcp     lv PMOS 2/10, diode on cref          load of the 2T branch
xcc     lv NMOS 26.4/3, gate at vss          cascode, one fifth of a core unit
xct     lv NMOS 4.4/0.5, gate at vss         2T top, one fifth of a core unit
xcb     hv PMOS 1/0.4, diode, well at csrc   2T bottom, one fifth of a core unit
xcm     lv PMOS 1.5/10 from cref into nref   2T share of I_R
======  ===================================  ==========================================

Without the cascode the branch's top sees 0.8 V on its drain and its current
fell 5 times from fast_hot to fs_hot, which gave too little at fs_hot. I_R per
sink unit at the operating point of the schematic cells (the scratch deck
of attempt 2, not kept in the repository) was 3.13 nA at
fast_hot, 0.64 nA at fs_hot (0.62 nA in the checkout) and 0.41 nA at
slow_cold (0.99 nA in the checkout).

Result
======

The figures below come from the schematics of every leaf cell, not from the
extracted layouts. The baseline is the unchanged checkout run with the same
command.

==========  ==========  =========================  =================  ==========
Corner      Design      Current, nA                Sample error, %    Quiet, %
                        code 0 / nominal / 255     worst code
==========  ==========  =========================  =================  ==========
fast_hot    baseline    101.5 / 107.7 / 116.0      0.0022             0.039
fs_hot      baseline    26.9 / 28.2 / 30.0         0.053              0.019
fast_hot    attempt 3   83.9 / 90.0 / 98.3         0.0009             0.030
fs_hot      attempt 3   26.6 / 27.9 / 29.7         0.125              0.023
==========  ==========  =========================  =================  ==========

The commands were `signoff sim signoff/vref.toml adc --corner <corner>
--samples 0 --schematic --out /tmp/current_runs/base_<corner>` and the same
with `--out /tmp/current_runs/a3_<corner>`, for fast_hot and fs_hot, from the
worktree's root.

The current at fast_hot met 100 nA with 1.7 nA to spare. The sample error
at fs_hot failed 0.1% on the first of the four samples, which sat 0.125%
above the settled vadc, while the second was 0.017% above and the fourth
0.007%. The output drive at fs_hot was that of the checkout, so the samples
settled within the track time. What failed is the recovery from adc_en rising
2 ms earlier. With six output units fo steps by n phi_T ln 6 when adc_en
rises, and the input stage at 4 I_B removes the disturbance at half the speed
of the checkout. Attempt 2, with the same tail but four output units and one
replica, left 0.047% on the first sample.

Decision
========

Taken back. adc_loop, adc_offset and the other three corners were not run,
because the change already failed adc_sample at fs_hot. A tail of 6 I_B would
hold the first sample but would put fast_hot back at about 100.5 nA. The 2T
branch's share of I_R also falls to about 0.002 nA at slow_cold, so I_R rests there
on 0.4 I_B alone, and the readout row (0.5 nA into vadc against 0.82 nA of
replica sinks) and the sample at slow_cold would need their own runs.
