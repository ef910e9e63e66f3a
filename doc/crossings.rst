======================================
Corner crossings, trimmed 2T reference
======================================

The five locked corners pair slow transistors with low supply and cold, and
fast transistors with high supply and hot. The crossings below take the other
supply at the process and temperature ends, and set the kit's passive corners
against the transistor corner. Each block's shortest benches were run at every
crossing with all five leaf cells extracted (nominal code 118, tcode 7 and
bcode 6). Every figure comes from the run of `signoff run
signoff/crossings.toml` within the CI run of this revision on a clean clone,
which ended in SIGNOFF PASS.

1. Crossings
============

The crossings are listed below. Passive corners not given are typical.

===========  =======  ==========  ===========  =================
Corner       Process  Supply (V)  Temperature  res, cap and hbt
===========  =======  ==========  ===========  =================
ss_hv_cold   ss       1.32        0 C          typical
ff_lv_hot    ff       1.08        70 C         typical
sf_lv_cold   sf       1.08        0 C          typical
fs_hv_cold   fs       1.32        0 C          typical
ss_bcs_cold  ss       1.08        0 C          bcs
ff_wcs_hot   ff       1.32        70 C         wcs
===========  =======  ==========  ===========  =================

The IP holds no resistor or HBT, so only its cap_cmim and cparasitic loads
follow the passive corner. The kit scales both by 0.9 at bcs and by 1.1 at wcs.
ss_bcs_cold is slow_cold with its capacitors at the other end, and ff_wcs_hot
is fast_hot likewise.

2. Benches and rows
===================

The benches and the rows that they hold at every crossing are listed below. The
first four limits are the specification's own. The bias loop margin and the two
ADC follower rows are the project's.

===========  =========================  ==================  ===========
Bench        Block                      Figure              Limit
===========  =========================  ==================  ===========
top          whole circuit and buffer   follow_mv           ≤ 5 mV
loop         buffer                     pm_deg              ≥ 50 deg
leak         core and trim array        leak_pct            ≤ 1.0 %
bias_start   bias                       start_ms            ≤ 5 ms
bias_loop    bias                       loop_margin_db      ≥ 3 dB
adc_loop     ADC follower               pm_deg              ≥ 50 deg
adc_offset   ADC follower               follow_mv           ≤ 2 mV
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

Every bench fails when I_B is under a tenth of its expected value. The expected
I_B of each crossing in model/expected_ib.toml comes from benches/bias_op.sp, a
separate operating point of vref_bias on vref_buf with the inputs at 175 mV and
the output on inn and a 2 pF cap_cmim.

3. Results
==========

The rows at each crossing are listed below. Every row held at every crossing.

==========================  ======  ==========  =========  ==========  ==========  ===========  ==========
Row                         Limit   ss_hv_cold  ff_lv_hot  sf_lv_cold  fs_hv_cold  ss_bcs_cold  ff_wcs_hot
==========================  ======  ==========  =========  ==========  ==========  ===========  ==========
Follower error (mV)         ≤ 5     0.083       0.072      0.128       0.058       0.082        0.073
Buffer phase margin (deg)   ≥ 50    79.5        78.8       79.1        78.5        78.8         79.6
Core leakage (%)            ≤ 1.0   0.227       0.038      0.028       0.051       0.227        0.038
Bias start-up (ms)          ≤ 5     2.89        0.22       0.61        1.77        2.30         0.18
Bias loop margin (dB)       ≥ 3     7.77        5.63       7.52        7.68        7.37         5.69
ADC phase margin (deg)      ≥ 50    78.3        78.5       78.9        78.3        77.9         79.0
vadc - vout (mV)            ≤ 2     0.064       0.086      0.072       0.070       0.064        0.087
Status                              held        held       held        held        held         held
==========================  ======  ==========  =========  ==========  ==========  ===========  ==========

The figures that the same benches report beside the rows are listed below.

===============================  ==========  =========  ==========  ==========  ===========  ==========
Figure                           ss_hv_cold  ff_lv_hot  sf_lv_cold  fs_hv_cold  ss_bcs_cold  ff_wcs_hot
===============================  ==========  =========  ==========  ==========  ===========  ==========
vout at code 118 (mV)            174.5       173.0      149.2       201.1       174.4        173.1
Supply current (nA)              7.06        55.32      28.50       16.65       6.32         68.59
Core current, code 0 (nA)        0.0051      11.7697    0.0381      0.0267      0.0051       11.8003
Top gate current, gate_pct (%)   2.658       0.065      0.564       6.955       2.660        0.065
vadc moved, 2 nA drawn (%)       0.0116      0.0131     0.0167      0.0073      0.0225       0.0086
vadc moved, 0.5 nA sourced (%)   0.0040      0.0035     0.0041      0.0019      0.0064       0.0022
===============================  ==========  =========  ==========  ==========  ===========  ==========

4. Reading
==========

No block stopped working at a crossing, and no row was missed, so nothing was
mended and no row was added to signoff/pending.

The bias loop margin is least at the hot crossings (5.63 dB at ff_lv_hot). There
abs(L) is flat from DC, so the margin is set by the DC loop gain (the slope of
the tunnelling current over that of the xlevel diode) and not by the
compensation. At the cold crossings abs(L) peaks above its DC value.

Core leakage is largest at the ss crossings, where the core current at code 0 is
5 pA, and it equals that of slow_cold (0.227%), so neither the supply nor the
capacitor corner moves it. Bias start-up is slowest at ss_hv_cold (2.89 ms).

The source-side gate current of the on top units reaches 7.0% of the core
current at fs_hv_cold. The leak row counts it as part of the top device, so no
row holds it. Its effect on the trimmed output would show in the trim and line
benches, which were not run at the crossings.

The ADC follower holds its loop's phase margin (the lower of adc_en low with
0.2 pF on vadc and adc_en high) and vadc - vout at every crossing, and vadc
moves by at most 0.023% with 2 nA drawn and 0.006% with 0.5 nA sourced.

The idd, line, offset, startup, step, adc and trim benches were not run at the
crossings. bias_op is listed in the configuration but is not run by
`signoff run`, because no row reads it.
