======================================
Corner crossings, trimmed 2T reference
======================================

The five locked corners pair slow transistors with low supply and cold, and
fast transistors with high supply and hot. The crossings below take the other
supply at the process and temperature ends, put slow transistors at 70 C and
fast ones at 0 C, and set the kit's passive corners against the transistor
corner. Each block's shortest benches were run at every crossing with all five
leaf cells extracted (nominal code 118, tcode 7 and bcode 6), and the ADC
output's sampling bench at the two slow hot crossings. Every figure comes from
the run of `signoff run signoff/crossings.toml` within the CI run of this
revision on a clean clone, which ended in SIGNOFF OPEN: the bias start-up row
fails at ss_lv_hot and ss_hv_hot and is listed in signoff/pending (section 4).

1. Crossings
============

The crossings are listed below. Passive corners not given are typical.

===========  =======  ==========  ===========  =================
Corner       Process  Supply (V)  Temperature  res, cap and hbt
===========  =======  ==========  ===========  =================
ss_hv_cold   ss       1.32        0 C          typical
ff_lv_hot    ff       1.08        70 C         typical
ff_hv_cold   ff       1.32        0 C          typical
sf_lv_cold   sf       1.08        0 C          typical
fs_hv_cold   fs       1.32        0 C          typical
ss_lv_hot    ss       1.08        70 C         typical
ss_hv_hot    ss       1.32        70 C         typical
ss_bcs_cold  ss       1.08        0 C          bcs
ff_wcs_hot   ff       1.32        70 C         wcs
===========  =======  ==========  ===========  =================

I_B of the tunnelling bias is least at ss_lv_hot and ss_hv_hot (0.047 and
0.052 nA) and largest at ff_hv_cold (1.69 nA), so these three crossings
test the parts that run on it and the ADC follower's own reference current
I_R, which must neither starve nor be pulled by its start-up there.

The IP holds no resistor or HBT, so only its cap_cmim and cparasitic loads
follow the passive corner. The kit scales both by 0.9 at bcs and by 1.1 at wcs.
ss_bcs_cold is slow_cold with its capacitors at the other end, and ff_wcs_hot
is fast_hot likewise.

2. Benches and rows
===================

The benches and the rows that they hold are listed below. The first four
limits are the specification's own. The bias loop margin and the ADC follower's
rows are the project's. The sampling bench, the longest of them, runs at
ss_lv_hot and ss_hv_hot only.

===========  =========================  ==================  ===========
Bench        Block                      Figure              Limit
===========  =========================  ==================  ===========
top          whole circuit and buffer   follow_mv           ≤ 5 mV
loop         buffer                     pm_deg              ≥ 50 deg
leak         core and trim array        leak_pct            ≤ 1.0 %
bias_start   bias                       start_ms            ≤ 5 ms
bias_start   ADC follower's reference   ref_start_ms        ≤ 5 ms
bias_start   ADC follower's reference   start_mv            ≤ 50 mV
bias_loop    bias                       loop_margin_db      ≥ 3 dB
adc_loop     ADC follower               pm_deg              ≥ 50 deg
adc_offset   ADC follower               follow_mv           ≤ 2 mV
adc          ADC follower, sampling     sample_pct          ≤ 0.1 %
adc          ADC follower, sampling     quiet_pct           ≤ 0.1 %
===========  =========================  ==================  ===========

The bias loop bench opens the loop at ibn, the only net of the loop that leaves
a cell. Each side of the net is driven through 1 F with the DC loop closed by
1e18 H. Since the bias diode sits inside vref_bias, the diode's admittance is
read from an exact copy held at ibn's voltage and moved to the load side, and
the loop gain is L = -(Y_bias - Y_diode) / (Y_followers + Y_diode). The loop is positive, so the
critical point is +1. loop_margin_db is -20 log10 of the peak of abs(L) over
1 mHz to 10 MHz, which is the distance of that peak under 1 in dB. A scratch
copy of the project without xcshift and xclevel, in which I_B is known to relax
in bursts, gave a peak of 1.91 and -5.6 dB at typ (`signoff sim` of
bias_loop), so the figure falls as the loop loses its compensation.

Every bench fails when I_B is under a tenth or over ten times its expected value. The expected
I_B of each crossing in model/expected_ib.toml comes from benches/bias_op.sp, a
separate operating point of vref_bias on vref_buf with the inputs at 175 mV and
the output on inn and a 2 pF cap_cmim.

3. Results
==========

The rows at each crossing are listed below. Every row held at every crossing
but the bias start-up at ss_lv_hot and ss_hv_hot (bold).

==========================  ======  ==========  =========  ==========  ==========  ==========  =========  =========  ===========  ==========
Row                         Limit   ss_hv_cold  ff_lv_hot  ff_hv_cold  sf_lv_cold  fs_hv_cold  ss_lv_hot  ss_hv_hot  ss_bcs_cold  ff_wcs_hot
==========================  ======  ==========  =========  ==========  ==========  ==========  =========  =========  ===========  ==========
Follower error (mV)         ≤ 5     0.083       0.073      0.102       0.128       0.058       0.054      0.055      0.082        0.073
Buffer phase margin (deg)   ≥ 50    79.4        79.2       78.3        79.6        78.4        79.3       79.3       78.7         79.9
Core leakage (%)            ≤ 1.0   0.227       0.038      0.007       0.028       0.051       0.565      0.566      0.227        0.038
Bias start-up (ms)          ≤ 5     2.84        0.22       0.44        0.56        1.74        **18.67**  **14.89**  2.24         0.17
I_R start-up (ms)           ≤ 5     0.56        1.05       0.91        0.87        0.87        1.04       1.07       0.52         1.09
Start-up node, I_R on (mV)  ≤ 50    1.9         8.6        18.9        9.7         3.3         0.4        0.4        1.9          9.0
Bias loop margin (dB)       ≥ 3     7.73        5.63       7.26        7.47        7.64        3.90       4.05       7.32         5.68
ADC phase margin (deg)      ≥ 50    77.7        77.7       77.8        77.9        77.5        78.5       78.5       77.2         78.1
vadc - vout (mV)            ≤ 2     0.057       0.079      0.058       0.054       0.063       0.064      0.064      0.058        0.079
ADC sample error (%)        ≤ 0.1                                                              0.0010     0.0010
vout movement, ADC (%)      ≤ 0.1                                                              0.042      0.038
Status                              held        held       held        held        held        **fails**  **fails**  held         held
==========================  ======  ==========  =========  ==========  ==========  ==========  =========  =========  ===========  ==========

The figures that the same benches report beside the rows are listed below.

===============================  ==========  =========  ==========  ==========  ==========  =========  =========  ===========  ==========
Figure                           ss_hv_cold  ff_lv_hot  ff_hv_cold  sf_lv_cold  fs_hv_cold  ss_lv_hot  ss_hv_hot  ss_bcs_cold  ff_wcs_hot
===============================  ==========  =========  ==========  ==========  ==========  =========  =========  ===========  ==========
vout at code 118 (mV)            174.5       173.0      172.7       149.2       201.1       175.1      175.1      174.4        173.1
Supply current (nA)              9.00        45.86      33.62       16.18       15.71       10.10      11.14      8.37         58.29
I_B (nA)                         0.224       0.980      1.693       1.009       0.383       0.047      0.052      0.217        1.025
I_R (nA)                         0.445       0.611      0.472       0.462       0.451       0.571      0.573      0.443        0.613
Core current, code 0 (nA)        0.0051      11.7697    0.1902      0.0381      0.0267      0.7018     0.7031     0.0051       11.8003
Top gate current, gate_pct (%)   2.658       0.065      1.571       0.564       6.955       0.220      0.220      2.660        0.065
vadc moved, 2 nA drawn (%)       0.0120      0.0166     0.0098      0.0215      0.0085      0.0264     0.0149     0.0228       0.0125
vadc moved, 0.5 nA sourced (%)   0.0037      0.0050     0.0030      0.0060      0.0029      0.0074     0.0046     0.0062       0.0034
===============================  ==========  =========  ==========  ==========  ==========  =========  =========  ===========  ==========

The supply current is that of the top bench, idle at the nominal code. I_B and
I_R are those of the bias_start bench after the fast ramp.

4. Reading
==========

The bias start-up row fails at ss_lv_hot and ss_hv_hot: I_B comes within 10%
of its final value only 18.7 and 14.9 ms after the fast ramp, against the
5 ms of the row. There I_B settles near 0.05 nA, and after the start-up kick
it overshoots to about 0.12 nA and decays with a time constant of about 10 ms
(failure note 48). vref_bias was not changed, and the row stands in
signoff/pending with its figures. The same slow settling lengthens the wait
before the first conversion after power-up on such a part (datasheet, section
6.5). At both crossings I_R of the ADC follower
is within 10% after 1.04 and 1.07 ms, and the buffer holds vout within
0.06 mV of vcore. Every other row held at every crossing.

The ADC output holds its sampling rows at the two slow hot crossings: a sample
at the end of a 20 us track lies within 0.0010% of the settled vadc, and vout
moves by at most 0.042% while the converter runs, with adc_en raised 2 ms
ahead. I_R spreads from 0.44 to 0.61 nA over the nine crossings while I_B
spreads 36 times. At ff_hv_cold, where I_B is largest, the start-up node
sits at 18.9 mV once I_R runs, under the row's 50 mV, so the start-up has let
go.

The bias loop margin is least at the slow hot crossings (3.90 dB at
ss_lv_hot, against the row's 3 dB), and at the fast hot ones it is 5.63 to
5.68 dB. At the fast hot crossings abs(L) is flat from DC, so the margin is set by the DC loop gain (the slope of the
tunnelling current over that of the xlevel diode) and not by the compensation.
At the cold crossings abs(L) peaks above its DC value.

Core leakage is largest at the slow hot crossings (0.57%, against the row's
1.0%). At the slow cold crossings it equals that of slow_cold (0.227%), so neither the
supply nor the capacitor corner moves it. Bias start-up is slowest at the slow
hot crossings, as above, and next at ss_hv_cold (2.84 ms).

The source-side gate current of the on top units reaches 7.0% of the core
current at fs_hv_cold. The leak row counts it as part of the top device, so no
row holds it. Its effect on the trimmed output would show in the trim and line
benches, which were not run at the crossings.

The ADC follower holds its loop's phase margin (the lower of adc_en low with
0.2 pF on vadc and adc_en high) and vadc - vout at every crossing, and vadc
moves by at most 0.026% with 2 nA drawn and 0.007% with 0.5 nA sourced.

The idd, line, offset, startup, step and trim benches were not run at the
crossings, nor the adc bench at the other seven. bias_op is listed in the
configuration but is not run by `signoff run`, because no row reads it.
