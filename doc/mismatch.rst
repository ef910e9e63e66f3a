=================================================
Mismatch of the trim search, trimmed 2T reference
=================================================

The trim bench was run over 30 fixed mismatch seeds at the three corners where
the choice of code is hardest: slow_cold and sf_hot, which sat at the bottom
end of the range at revision ed9eb2a, and fs_hot, which needs the lowest width
ratio. Each sample runs the production search over all 256 codes at 5 and 65 C
and then sweeps 0 to 70 C at 1.2 V on the chosen code. The cells are the
extracted vref_core and vref_trim with the schematic bias and buffer. The run
is `make mismatch`, which calls `signoff sim signoff/vref.toml trim --corner
CORNER --samples 30` and summarises the samples with model/spread.py. It took
19 minutes on eight cores.

1. Results
==========

The spread of the chosen code and of the trimmed output is listed below. A code
sits at a range end when tcode or bcode is 0 or 15. The TC is the box TC over
0 to 70 C.

==========  ========  ========  ==========================  ============  ============  ===============
Corner      tcode     bcode     TC least / median / most    V_R mean      V_R sigma     At a range end
                                (ppm/C)                     (mV)          (mV)
==========  ========  ========  ==========================  ============  ============  ===============
slow_cold   0 to 11   1 to 13   24.5 / 25.2 / 25.8          172.93        0.90          1 of 30
sf_hot      5 to 9    7 to 11   6.7 / 7.5 / 8.1             147.21        0.95          none
fs_hot      7 to 14   8 to 15   46.7 / 47.5 / 48.8          200.63        0.88          12 of 30
==========  ========  ========  ==========================  ============  ============  ===============

Every sample meets the trimmed TC row (150 ppm/C) and the stretch of 60 ppm/C.
The TC hardly moves with the code, because the two-point search nulls the slope
and what is left is the curvature of the corner (about 47 ppm/C at fs_hot).

2. Reading
==========

At fs_hot 12 of the 30 samples choose bcode 15. This is not the end of the
ratio range. The ratio that fs_hot needs is near 0.96 of the nominal one, which
codes such as 14/15, 13/14 or 12/13 all give, and the search takes the one whose
two readings differ least, which at this corner lies among the codes with most
units on. The lowest ratio of the array (code 0/15) is 0.44, far below it. The
curvature, not the slope, sets the TC at this corner, so every sample gives 46.7
to 48.8 ppm/C.

At slow_cold and sf_hot the search now lands inside the range, because the off
units no longer bend the ratio at low codes. The one slow_cold sample at an end
chose tcode 0.
