====================================================
Mismatch of the trim procedure, trimmed 2T reference
====================================================

The trim bench was run over 30 fixed mismatch seeds at the three corners where
the choice of code is hardest: slow_cold and sf_hot, which sat at the bottom
end of the range at revision ed9eb2a, and fs_hot, which has the most curvature
and so the worst trimmed TC. Each sample characterises its own model from block
runs (model/blocks.py), reads all 256 codes at 5 and 65 C with 50 uV of seeded
tester error on every reading, lets the production procedure pick its code from
its 34 to 38 candidates, runs the all-codes search for the least two-point
difference on the same readings beside it, and sweeps 0 to 70 C at 1.2 V on
both codes. The cells are the extracted vref_core and vref_trim with the
schematic bias and buffer. The run is `make mismatch`, which calls `signoff sim
signoff/vref.toml trim --corner CORNER --samples 30` and summarises the samples
with model/spread.py. It took 23 minutes on eight cores.

1. Results
==========

The spread of the production procedure's code and of the trimmed output is
listed below, with the TC that the all-codes search reaches on the same
samples. A code sits at a range end when tcode or bcode is 0 or 15. The TC is
the box TC over 0 to 70 C.

==========  ========  ========  ======================  ======================  ========  ============  ============  ===============
Corner      tcode     bcode     TC, production          TC, all-codes search    Codes     V_R mean      V_R sigma     At a range end
                                least / median / most   least / median / most   read      (mV)          (mV)
                                (ppm/C)                 (ppm/C)
==========  ========  ========  ======================  ======================  ========  ============  ============  ===============
slow_cold   4 to 11   6 to 14   22.2 / 22.9 / 25.3      22.5 / 25.6 / 32.3      35 to 37  172.59        0.97          none
sf_hot      5 to 10   7 to 12   6.6 / 7.5 / 8.3         6.9 / 11.7 / 18.2       36 to 37  147.25        0.91          none
fs_hot      0 to 13   1 to 15   40.9 / 42.3 / 44.5      41.0 / 46.7 / 54.4      34 to 38  199.91        0.86          3 of 30
==========  ========  ========  ======================  ======================  ========  ============  ============  ===============

Every sample meets the trimmed TC row (150 ppm/C) and the stretch of 60 ppm/C
with the production procedure. Every sample's measured slopes followed the
model (model_trusted = 1), and every slope shift lay inside the candidates'
span (model_covered = 1, shifts of -4.1 to +1.3 uV/K), so no sample fell back
to reading all codes. With the same tester error the all-codes search spreads
much wider, to 54.4 ppm/C at fs_hot, because each code's two-point difference
carries the error of two readings.

2. Reading
==========

At fs_hot the curvature, not the slope, sets the TC, and the two-point search
leaves it unbalanced. The procedure turns every candidate's model curve to the
slope fitted over all the candidates and takes the least box TC, which gains
about 4 ppm/C on the median there. Three fs_hot samples chose tcode 0 or bcode
15. This is not the end of the ratio
range. The ratio that fs_hot needs lies near 0.92 to 0.96 of the nominal one,
which codes such as 0/1 (0.92), 12/13 (0.96) or 14/15 (0.96) give, and the
procedure takes the one whose curve is flattest for the sample. The lowest ratio of the array (code 0/15) is 0.44, far
below it.
