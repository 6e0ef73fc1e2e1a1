core_gain_ceiling and sbi2_swing, attempt 2: Rf2 of 1.3 um
==========================================================

Change
  On the present design (SBI1 at Wn 12 um, 65 um of rsil Rs, the follower at 200 uA), Rf2
  was shortened from 1.6 um to 1.3 um of rhigh.

Figure
  From the sparam, compression, noise and wake benches on a scratch copy, with the core
  drawn and extracted (``signoff sim``), at tt, ss_cold and ff_hot: core gain 18.6, 10.7
  and 19.8 dB, SBI2 swing 243, 128 and 231 mV, least S21 in band 10.3, 4.1 and 10.4 dB,
  ip1db -29.9, -24.6 and -29.7 dBm, most NF in band 4.5, 6.1 and 4.5 dB.

Why it fell short
  The swing row is met, but the core gain still passes 19 dB at ff_hot. S21 at tt keeps
  only 0.3 dB above the 10 dB main figure, and the noise figure at ss_cold passes 6 dB.
