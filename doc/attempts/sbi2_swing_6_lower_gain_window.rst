sbi2_swing, attempt 6: a lower gain window in the calibration table
===================================================================

Change
  The rail code at tt was raised above the one the table chooses (code 18), so that the
  core gain and the SBI2 swing fall, on the landed design with lna_core extracted.

Figure
  Compression and sparam benches with a hand-set code at tt, ``signoff sim`` on a scratch
  configuration, core extracted: code 16 gives S21 of 11.13 dB at 2.44 GHz, ip1db
  -31.83 dBm and 260 mV of swing; code 18 gives 10.38 dB, -31.56 dBm and 240 mV. The
  sparam bench gives S21 at 2.44 GHz of 9.70 dB at code 20 and 9.04 dB at code 22, where
  the schematic core swings 248 and 232 mV.

Why it fell short
  The budget asks for at most 195 mV of swing once three sigma of the 18.4 mV offset are
  added. Every code that keeps S21 at 2.44 GHz above the 10 dB of gain_typical swings
  240 mV or more, and the first code under 232 mV has already lost gain_typical. The row
  is a stand-in for compression, and the locked ip1db row is met at every corner.
