sbi2_swing, attempt 4: lower output network impedance on the trimmed rail
=========================================================================

Change
  On the trimmed design, the output network was scaled to about half of its 1 kohm at the
  follower source (primary 13.83 nH with 21.2 ohm, primary cap_cmim 11 x 11 um), and the
  follower load was cut from 42 to 30 um of rppd, so that the follower carries 262 uA at
  tt. The same S21 then needs less voltage at the follower gate and at the SBI2 output.

Figure
  Compression bench with a hand-set code at tt, ``signoff sim`` on a scratch configuration,
  schematic core: at code 24, S21 of 11.04 dB, ip1db -32.01 dBm and an SBI2 swing of
  213 mV (268 mV with three sigma of offset); at code 28, 9.90 dB, -31.71 dBm and 188 mV
  (243 mV). The design without the change gives 10.72 dB, -31.75 dBm and 248 mV at code 20.

Why it fell short
  The swing falls by about 35 mV at equal gain, but the budget is met only at code 28,
  where S21 at tt is 9.9 dB on the schematic and about 1 dB lower once the core is
  extracted, under the 10 dB of gain_typical. ip1db hardly moves, because the compression
  at tt starts ahead of SBI2, and the follower draws 67 uA more. The change was not kept.
