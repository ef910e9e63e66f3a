======================================
Corner crossings, trimmed 2T reference
======================================

The five locked corners pair slow transistors with low supply and cold, and
fast transistors with high supply and hot. The crossings below take the other
supply at the process and temperature ends, and set the kit's passive corners
against the transistor corner. Each block's shortest bench was run once at
every crossing with the cells as they stood for the run (thick-oxide trim
switches on vcore, nominal code 254, tcode 15 and bcode 14). Every figure is
schematic and comes from one run of `signoff run -j 1 signoff/crossings.toml`,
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
first four limits are the specification's own. The bias loop margin is a row of
the project.

===========  =========================  ==================  ===========
Bench        Block                      Figure              Limit
===========  =========================  ==================  ===========
top          whole circuit and buffer   follow_mv           ≤ 5 mV
loop         buffer                     pm_deg              ≥ 50 deg
leak         core and trim array        leak_pct            ≤ 1.0 %
bias_start   bias                       start_ms            ≤ 5 ms
bias_loop    bias                       loop_margin_db      ≥ 3 dB
===========  =========================  ==================  ===========

The bias loop bench opens the loop at ibn, the only net of the loop that leaves
a cell. Each side of the net is driven through 1 F with the DC loop closed by
1e18 H, and the loop gain is L = -Y_bias / Y_buf. The loop is positive, so the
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
Follower error (mV)         ≤ 5     0.085       0.074      0.128       0.059       0.084        0.075
Buffer phase margin (deg)   ≥ 50    80.7        79.7       80.0        79.3        80.0         80.4
Core leakage (%)            ≤ 1.0   0.225       0.037      0.028       0.051       0.224        0.037
Bias start-up (ms)          ≤ 5     1.87        0.35       0.39        1.15        1.58         0.34
Bias loop margin (dB)       ≥ 3     6.63        5.73       6.28        6.47        6.09         5.78
Status                              held        held       held        held        held         held
==========================  ======  ==========  =========  ==========  ==========  ===========  ==========

The figures that the same benches report beside the rows are listed below.

===============================  ==========  =========  ==========  ==========  ===========  ==========
Figure                           ss_hv_cold  ff_lv_hot  sf_lv_cold  fs_hv_cold  ss_bcs_cold  ff_wcs_hot
===============================  ==========  =========  ==========  ==========  ===========  ==========
vout (mV)                        174.0       172.6      148.9       200.2       173.9        172.8
Supply current (nA)              3.07        48.9       9.29        11.8        2.27         66.6
I_B in top (nA)                  0.227       1.021      1.028       0.388       0.219        1.064
I_B expected, bias_op (nA)       0.227       1.02       1.03        0.388       0.219        1.06
Buffer loop gain (dB)            61.2        57.1       60.9        65.0        61.6         57.1
Buffer unity gain (Hz)           1180        4430       5210        2030        1240         4280
Core current, code 0 (nA)        0.0051      11.8       0.038       0.026       0.0051       11.8
Top gate current, gate_pct (%)   3.76        0.086      0.80        9.99        3.76         0.086
Bias loop, peak abs(L)           0.466       0.517      0.485       0.475       0.496        0.514
Bias loop, abs(L) at 1 mHz       0.387       0.517      0.387       0.385       0.389        0.514
===============================  ==========  =========  ==========  ==========  ===========  ==========

4. Reading
==========

No block stopped working at a crossing, and no row was missed, so nothing was
mended and no row was added to signoff/pending.

The bias loop margin is least at the hot crossings (5.73 dB at ff_lv_hot). There
abs(L) is flat from DC, so the margin is set by the DC loop gain (the slope of
the tunnelling current over that of the xlevel diode) and not by the
compensation. At the cold crossings abs(L) peaks above its DC value, most at
ss_bcs_cold, where the compensation caps are 0.9 of typical. slow_cold, with the
same transistors and the caps at 1.1, gives 7.25 dB (`signoff sim` of bias_loop
at slow_cold from a scratch copy of signoff/vref.toml that lists the bench).

Core leakage is largest at the ss crossings, where the core current at code 0 is
5 pA. slow_cold gives the same 0.224 % with these cells
(`signoff sim signoff/vref.toml leak --corner slow_cold`), so neither the
supply nor the capacitor corner moves it. Bias start-up is slowest at
ss_hv_cold (1.87 ms), against 2.26 ms at slow_cold
(`signoff sim signoff/vref.toml bias_start --corner slow_cold`).

The source-side gate current of the on top units reaches 10 % of the core
current at fs_hv_cold. The leak row counts it as part of the top device, so no
row holds it. Its effect on the trimmed output would show in the trim and line
benches, which were not run at the crossings.

The idd, line, offset, startup, step and trim benches were not run at the
crossings. bias_op is listed in the configuration but is not run by
`signoff run`, because no row reads it.
