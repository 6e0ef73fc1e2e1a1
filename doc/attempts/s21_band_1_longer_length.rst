s21_band, attempt 1: longer inverter length
===========================================

Change
  All three inverters were drawn at L = 0.25 um instead of 0.18 um, with the widths,
  resistors and follower unchanged. The longer device keeps more overdrive at ss_cold
  (110 and 128 mV against 85 and 90 mV in records/sbichar.txt), so its gm falls less there.

Figure
  S21 at 2.44 GHz from the sparam bench on a scratch copy of the netlists (``signoff sim``, schematic): 8.6 dB at tt,
  -4.2 dB at ss_cold and 13.1 dB at ff_hot. The first cut gave 11.9, -5.9 and 17.6 dB.

Why it fell short
  The spread from tt to ss_cold shrank from 17.8 dB to 12.8 dB, but the typical gain fell
  below the 10 dB main figure, because the longer device has a lower fT (12.6 GHz at tt,
  8.3 GHz at ss_cold). The ss_cold figure stays 11 dB short of the 7 dB row, and the
  inverter fT at ss_cold breaks the 10 GHz floor that the length rule sets.
