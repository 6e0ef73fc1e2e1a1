nf_typical, attempt 3: a longer Rf1
===================================

Change
  Rf1 was lengthened from 50 to 70 um of rppd, which lowers its noise current at the input
  and raises the SBI1 loop gain.

Figure
  Noise and compression benches at tt on code 18, ``signoff sim`` on a scratch
  configuration, schematic core: most NF in band 4.27 dB, gain 11.52 dB and ip1db
  -32.07 dBm, against 4.43 dB, 11.41 dB and -31.99 dBm for the present Rf1.

Why it fell short
  The noise figure falls by 0.16 dB, about what extraction adds at tt, but the higher input
  resistance raises the swing at the SBI1 gate and ip1db falls below the -32 dBm row. A higher
  code to restore ip1db gives back the noise (attempt 1). The change was not kept.
