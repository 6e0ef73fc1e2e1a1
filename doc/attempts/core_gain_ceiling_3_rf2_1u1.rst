core_gain_ceiling and sbi2_swing, attempt 3: Rf2 of 1.1 um
==========================================================

Change
  As attempt 2, with Rf2 at 1.1 um of rhigh.

Figure
  Same benches and run as attempt 2, at tt, ss_cold and ff_hot: core gain 17.2, 9.6 and
  18.3 dB, SBI2 swing 208, 114 and 195 mV, least S21 in band 8.9, 3.0 and 8.8 dB, ip1db
  -28.8, -23.4 and -28.7 dBm, most NF in band 4.6, 6.4 and 4.6 dB.

Why it fell short
  Both budget rows are met, but S21 at tt falls below the 10 dB main figure (gain_typical)
  and the noise figure at ss_cold misses the 6 dB row. The two budget rows were set in the
  first plan as stand-ins for compression, and the locked ip1db row, which they stand for,
  is met at every corner with the present Rf2 of 1.6 um. They cannot be met together with
  gain_typical on this core, because the gain lost from tt to ss_cold leaves no room to
  trade typical gain for swing.
