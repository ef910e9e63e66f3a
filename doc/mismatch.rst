====================================================
Mismatch of the trim procedure, trimmed 2T reference
====================================================

The trim bench was run over 30 fixed mismatch seeds at the three corners where
the choice of code is hardest: slow_cold and sf_hot, whose parts lie furthest
from the typ model (slope shifts of +7.7 uV/K at the nominal sample), and
fs_hot, which has the most curvature and so the worst trimmed TC. Every sample
is trimmed with the one committed typ model (model/typ_model.toml, doc/model.rst
section 6). It reads all 256 codes at 5 and 65 C at vadc with adc_en low while
100 pA is drawn from vadc, with 50 uV of tester error seeded by sample, code
and temperature on every reading. The production procedure then picks its code
from its 44 candidates or refuses the part, the all-codes search for the least
two-point difference runs on the same readings beside it, and vout is swept
over 0 to 70 C at 1.2 V, unloaded, at both codes. The cells are the extracted
vref_core and vref_trim with the schematic vref_bias, vref_buf and vref_adc.
The run was made on vref_adc before its last revision, which took the
cascodes off its follower drains, while the single-corner figures of
doc/model.rst, section 6, are on the revised cell.
The run is `make mismatch`, which calls `signoff sim signoff/vref.toml trim
--corner CORNER --samples 30` for each corner and summarises the samples with
model/spread.py. It was run with three samples at a time (MISMATCH_JOBS=3) and
with the layout step skipped (`make -o layout`), because build/gds was
current. The target then stopped after sf_hot, because signoff sim exits
non-zero when a refused sample leaves the vref_sigma row unmeasured. The
target now carries on past that exit, and fs_hot was run with the target's
own signoff sim command, then model/spread.py over all three corners. The
three corners took 105 minutes on eight shared cores.

1. Results
==========

The spread of the production procedure's code and of the trimmed output is
listed below, with the TC that the all-codes search reaches on the same
samples. A refused sample has no code, TC or V_R and is left out of their
ranges. A code sits at a range end when tcode or bcode is 0 or 15. The TC is
the box TC over 0 to 70 C.

==========  ========  ========  ======================  ======================  ===========  ==========  ==========  =========  ===========
Corner      tcode     bcode     TC, production          TC, all-codes search    Slope        V_R mean    V_R sigma   Refused    At a range
                                least / median / most   least / median / most   shift        (mV)        (mV)                   end
                                (ppm/C)                 (ppm/C)                 (uV/K)
==========  ========  ========  ======================  ======================  ===========  ==========  ==========  =========  ===========
slow_cold   2 to 13   3 to 15   22.1 / 24.8 / 32.0      23.4 / 25.9 / 34.4      4.6 to 10.0  172.75      0.96        0 of 30    2 of 30
sf_hot      0 to 14   0 to 15   6.6 / 11.4 / 39.0       7.3 / 14.8 / 39.5       1.6 to 12.1  147.12      1.16        1 of 30    3 of 29
fs_hot      2 to 15   3 to 15   41.0 / 46.3 / 59.7      41.0 / 47.6 / 61.0      1.4 to 8.4   200.49      1.08        0 of 30    11 of 30
==========  ========  ========  ======================  ======================  ===========  ==========  ==========  =========  ===========

Every trimmed sample meets the trimmed TC row (150 ppm/C) and the stretch of
60 ppm/C, the worst being 59.7 ppm/C at fs_hot.
Every sample's measured slopes followed the model (model_trusted = 1), so no
sample fell back to reading all codes. Sample 19 at sf_hot was refused, with
a fitted shift of +12.10 uV/K against the span of 12 uV/K, and printed no
code, TC or V_R. Its all-codes search would have given 33.9 ppm/C. Two
slow_cold samples each had one operating point fall back to a transient one,
which was solved again with raised iteration limits, and no point fell back
twice. With 100 pA drawn from vadc the load moved the measured slope by -0.006
to -0.057 uV/K over the 90 samples.

2. Reading
==========

The procedure trims what it reads, which is vadc, and the rows judge vout.
Mismatch in vref_adc sets vadc - vout at 27 C to a sigma of 1.5 to 1.7 mV
(-3.2 to +3.3 mV over the samples), and that offset drifts with temperature.
The trimmed vadc stays flat (TC of 21.7 to 26.0, 6.5 to 15.5 and 44.2 to
49.5 ppm/C at the three corners), while vout carries the follower's drift on
top, which widens its spread to 32.0, 39.0 and 59.7 ppm/C at most. The
fitted shifts spread most at sf_hot (sigma 2.2 uV/K against 1.2 at slow_cold
and 1.5 at fs_hot), where sample 19 lay past the span. The all-codes search
reads vadc too and shows the same widening of the TC. A smaller offset drift
of vref_adc would win back this margin, and a wider span would have trimmed
sample 19.

At fs_hot the curvature, not the slope, sets the TC, and the procedure still
lies under the all-codes search at the median. Many samples there chose a
tcode or bcode of 0 or 15. This is not the end of the ratio range. The ratio
that fs_hot needs lies near the middle of the array's ratios, which codes such
as 2/3 or 15/15 give, and no sample came within one trim step of the model's
largest or smallest slope.
