s21_band, attempt 2: larger SBI2 inside the same current
========================================================

Change
  The sparam bench was extended to print each stage's gain. At ss_cold the SBI2 stage
  (sum to SBI2 output) lost 9.8 dB against typical, because its gain is gm2 Rf2 - 1 and
  gm2 Rf2 falls near 1 there. SBI2 was widened from Wn = 2 um to 4 um, so that gm2 Rf2
  stays well above 1, with Rf2 cut to 8 or 10 um of rppd and SBI1 narrowed from 7.2 um to
  6 um to hold the supply current.

Figure
  S21 at 2.44 GHz (sparam bench on a scratch copy of the netlists, ``signoff sim``, schematic) with SBI1 6 um and Rf2 10 um: 13.1 dB at tt,
  -0.6 dB at ss_cold, 17.2 dB at ff_hot. With SBI1 7.2 um and Rf2 8 um: 12.0, -1.6 and
  16.3 dB.

Why it fell short
  The spread from tt to ss_cold fell by about 4 dB to 13.7 dB, but ss_cold stays 7.6 dB
  below the row. The Cherry-Hooper gain is then gm_INV times Rf2, so it still follows gm
  once, and SBI1 (gm1 Rf1 - 1 into its load) follows it again. A spread of 3 dB from the
  10 dB main figure to the 7 dB row cannot be reached while any stage gain is gm times R.
