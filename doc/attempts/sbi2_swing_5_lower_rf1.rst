sbi2_swing, attempt 5: Rf1 back at 30 um with the lower output impedance
========================================================================

Change
  As attempt 4, with Rf1 cut from 50 to 30 um of rppd, so that the SBI1 input resistance
  and the swing at the SBI1 gate fall and less of the gain comes before INV.

Figure
  Same bench and run as attempt 4, schematic core, at tt: at code 16, S21 of 13.29 dB,
  ip1db -32.87 dBm and an SBI2 swing of 268 mV; at code 20, 11.87 dB, -32.15 dBm and
  230 mV (285 mV with three sigma of offset). S21 at code 24 is 10.63 dB against 11.10 dB
  with the 50 um Rf1.

Why it fell short
  The swing at equal gain is no lower than in attempt 4, and ip1db is worse at every code
  tried, so the compression row itself would be lost at tt. The change was not kept.
