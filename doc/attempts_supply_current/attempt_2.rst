===========================================================
Supply current at fast_hot while converting, attempt 2
===========================================================

At fast_hot the IP spends its current as follows with adc_en high at code 255
(operating point of the schematic cells in a scratch deck with one supply per
block, which is not kept in the repository): core 26.0 nA,
trim array 32.5 nA, bias 2.2 nA, buffer 6.5 nA and ADC follower 48.7 nA. In
the follower the input tail takes 8.6 nA, the replica sinks 9.5 nA, the output
sinks 28.4 nA and the two reference branches 2.2 nA, at I_B = 1.07 nA. A 10/10
sink mirrors 4.4 I_B, not 4 I_B, from the W/L 0.25 diode. The core and trim
array are fixed by the output voltage, so the follower must give up about
17 nA.

The output drive cannot give it up in proportion. A sample leaves vadc short
by about phi_T exp(-T / tau) at the end of the 20 us track, with
tau = (C_s + C_p) phi_T / I_out, so the error grows steeply once I_out falls
under about 2.5 nA at 70 C. At fs_hot the six output units carry 3.7 nA, and
attempt 1 showed that 2.7 nA is not enough with the extracted loads.

Change
======

Every saving comes from units that carry I_B multiples. The output stage
gives up two of its six units, because with five the IP would still draw
about 102 nA at fast_hot. The devices that changed are listed below.

==================  ============================  ============================  ================================
Part                Before                        After                         Reason
==================  ============================  ============================  ================================
Input tail          xt1 to xt8, lv PMOS 1/10      xt1 to xt4, lv PMOS 1/10      8 I_B to 4 I_B, 4.3 nA saved
Replica followers   xfr1, xfr2, hv NMOS 24/3      xfr1, hv NMOS 24/3            one unit holds fb, 4.7 nA saved
Replica sinks       xsr1, xsr2, hv NMOS 10/10     xsr1, hv NMOS 10/10           as above
Output followers    xfo1 to xfo6, hv NMOS 24/3    xfo1 to xfo4, hv NMOS 24/3    24 I_B to 16 I_B, 9.5 nA saved
Output sinks        xso1 to xso6, hv NMOS 10/10   xso1 to xso4, hv NMOS 10/10   xso1 stays on with adc_en low
==================  ============================  ============================  ================================

With one replica the loop's second pole at fb falls with its unity-gain
frequency, so the phase margin stays. The replica sink still takes 0.62 nA at
fs_hot against the 0.5 nA that a tester may source into vadc with adc_en low.
With four output units fo steps by n phi_T ln 4 when adc_en rises, less than
before.

Result
======

The figures below come from the schematics of every leaf cell, not from the
extracted layouts. The baseline rows are the unchanged checkout run with the
same commands.

==========  ============  ===============  ==================  ==========  ========================
Corner      Design        Current, nA      Sample error, %     Quiet, %    Other rows
                          code 0 / nom /   worst code
                          255
==========  ============  ===============  ==================  ==========  ========================
fast_hot    baseline      101.5 / 107.7 /  0.0022              0.039
                          116.0
fs_hot      baseline      26.9 / 28.2 /    0.053               0.019
                          30.0
fast_hot    attempt 2     82.9 / 89.1 /    0.00006             0.031       PM 76.9 deg, follow
                          97.4                                             0.088 mV, readout out
                                                                           0.010%, in 0.003%
fs_hot      attempt 2     24.4 / 25.8 /    0.047               0.018       PM 76.8 deg, follow
                          27.6                                             0.102 mV, readout out
                                                                           0.020%, in 0.014%
typ         attempt 2     22.1 / 22.3 /    0.0020              0.020
                          22.4
slow_cold   attempt 2     8.55 / 8.55 /    0.0024              0.015
                          8.56
sf_hot      attempt 2     23.6 / 25.4 /    0.0032              0.024
                          27.8
==========  ============  ===============  ==================  ==========  ========================

The worst sample at fs_hot is the first, 0.047% above the settled vadc,
because the loop is still removing the disturbance of adc_en rising 2 ms
earlier. The later samples sit 0.025% under it, against 0.005% with six
output units, which is the cost of the smaller drive. The commands were run
from the worktree's root:

* `signoff sim signoff/vref.toml adc --corner <corner> --samples 0 --schematic
  --out /tmp/current_runs/base_<corner>` for the baseline, fast_hot and fs_hot
* `signoff sim signoff/vref.toml adc --corner <corner> --samples 0 --schematic
  --out /tmp/current_runs/a2_<corner>` for every corner
* `signoff sim signoff/vref.toml adc_loop --corner <corner> --samples 0
  --schematic --out /tmp/current_runs/a2_loop_<corner>` for fast_hot and fs_hot
* `signoff sim signoff/vref.toml adc_offset --corner <corner> --samples 0
  --schematic --out /tmp/current_runs/a2_offset_<corner>` for fast_hot and fs_hot

The supply current at fast_hot met 100 nA with 2.6 nA to spare, and every
other ADC row was met at every corner run.

Drawn and extracted
===================

The layout followed the schematic (layout/vref_adc.py, the same cell size,
45 MOS with 10 dummies). With every leaf cell extracted, four output units
gave 86.0 nA at fast_hot and code 255, but the samples at fs_hot sat 0.084%
under the settled vadc (limit 0.1%), against 0.036% with six units, because
the extracted load on fo slows the final approach. A fifth output unit and
sink (xfo5, xso5) gave 90.5 nA at fast_hot and 0.056% at fs_hot. With one
replica, a tester's 2 nA drawn from vadc with adc_en low moved the slope read
by the production trim at slow_cold by 19 uV/K (trimmed TC 112 ppm/C, `make
readout`), so the second replica follower and sink were put back, which gave
95.0 nA at fast_hot, 0.038% at fs_hot and 33 ppm/C with 2 nA drawn. The
commands were `signoff sim signoff/vref.toml adc --corner <corner> --samples
0`, from the repository's root, for fast_hot and fs_hot with each count.

Decision
========

Kept with two replicas and five output units, so the input tail is 4 I_B,
the loop has two replica followers and sinks as before, and five output
followers and sinks drive vadc.
The figures at every corner, adc_offset_sigma over 30 seeds included, come
from the sign-off run of this revision and are given in the README, section
2.
