s21_band, attempt 5: higher input resistance
============================================

Change
  SBI1 was narrowed from Wn 14 um to 10 um and Rf1 lengthened from 17 to 30 um of rppd, which
  lifts the SBI1 input resistance from about 0.86 to 1.4 kohm (parallel form at 2.44 GHz,
  tt). The input transformer was refitted to that impedance: 50.3 nH secondary, 1.92 nH
  primary, k = 0.7, Q = 10, and a 31.9 um cap_cmim at the port. The gain bought this way is
  passive, so the spread stays but every corner rises. Two more changes then held ip1db at
  ff_hot: the follower went from 180 to 220 uA and Rf2 from 2 to 1.75 um. The present design
  grew from this one (doc/failures.rst).

Figure
  From the sparam, noise and compression benches on the whole LNA (``signoff sim``,
  schematic), at tt, ss_cold and ff_hot:

  ==============================  ======================  ====================  ===================
  Step                            least S21 in band (dB)  most NF in band (dB)  ip1db (dBm)
  ==============================  ======================  ====================  ===================
  before (attempt 4, 90 um Rs)    11.1, 3.8, 11.9         5.5, 7.2, 5.3         -30.9, -25.2, -31.1
  Rin 1.4 kohm, Rf2 2 um, 180 uA  13.0, 5.5, 13.9         4.5, 5.9, 4.5         -32.7, -27.1, -32.9
  Rf2 1.75 um, 220 uA             12.5, 5.4, 13.1         4.5, 6.0, 4.5         -31.4, -25.7, -31.7
  ==============================  ======================  ====================  ===================

Why it fell short
  The higher input resistance gave 1.6 dB more at ss_cold and brought the noise figure
  there to the 6 dB row, but the 7 dB spread from tt to ss_cold is unchanged, because it is
  set in the core. The extra gate swing also pushed the SBI2 output past its compression
  point at tt and ff_hot, and taking back 0.5 dB of core gain to hold ip1db leaves ss_cold
  at 5.4 dB, 1.6 dB short of the row.
