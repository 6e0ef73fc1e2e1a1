core_gain_ceiling and sbi2_swing, attempt 1: Rf2 of 1.5 um
==========================================================

Change
  On the revised core with SBI1 at Wn 10 um, 90 um of rsil Rs and the follower at 220 uA,
  Rf2 was shortened from 2 um to 1.5 um of rhigh, so that the Cherry-Hooper gain and the
  SBI2 swing at -32 dBm fall.

Figure
  From the sparam, compression and noise benches (``signoff sim``, schematic core), at tt,
  ss_cold and ff_hot: core gain 18.5, 10.5 and 20.0 dB, SBI2 swing 268, 135 and 263 mV,
  least S21 in band 11.5, 4.8 and 11.8 dB, ip1db -30.6, -25.2 and -30.8 dBm, most NF in
  band 4.6, 6.2 and 4.6 dB.

Why it fell short
  The core gain still passes 19 dB at ff_hot and the swing passes 250 mV at tt and ff_hot,
  while S21 and the noise figure at ss_cold fall further from their rows.
