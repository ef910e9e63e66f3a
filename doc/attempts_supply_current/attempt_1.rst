===========================================================
Supply current at fast_hot while converting, attempt 1
===========================================================

The stretch row adc_supply_current_every_corner holds the IP under the
product's 100 nA while the converter runs at 1 kS/s, at every corner and the
worst of codes 0, nominal and 255. At fast_hot the IP drew 91.8, 98.0 and
106.3 nA at codes 0, nominal and 255 with the schematic bias, buffer and ADC
follower (adc bench at fast_hot, `signoff sim signoff/vref.toml adc --corner
fast_hot --samples 0`).

Change
======

The ADC follower's sink reference diode xnd went from W/L 0.25 to 0.335, so
every replica and output sink carries 3 I_B instead of 4, which takes 2 I_B
from the replica sinks and 6 I_B from the output sinks while converting. xnl
and the two enable limiters were widened with it, so their currents stayed.

Result
======

The first sign-off run with every leaf cell extracted read 93.7 nA at fast_hot
(worst code), within 100 nA. The same run read a sample error of 0.193% at
fs_hot (limit 0.1%): the four samples sat 0.11 to 0.19% under the settled
vadc, because 18 I_B (2.4 nA at fs_hot) no longer held vadc against the
converter's sampling load. A rerun of the adc bench at fs_hot with its
operating point found by the long fallback gave 0.193% again, and with the
sinks back at 4 I_B it gave 0.036% (`signoff sim signoff/vref.toml adc
--corner fs_hot --samples 0`, every leaf cell extracted).

The change was taken back. A further attempt must keep 24 I_B of output drive
at fs_hot, for example by sinks that scale with adc_en only during tracking,
or by a bias whose current spreads less between fast_hot and fs_hot.
