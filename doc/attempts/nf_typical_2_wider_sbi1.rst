nf_typical, attempt 2: a wider SBI1
===================================

Change
  SBI1 was widened from 12/30 um to 16/40 um with the same finger count, so that it takes a
  larger share of the rail current and its gm rises.

Figure
  Noise and compression benches at tt on code 18, ``signoff sim`` on a scratch
  configuration, schematic core: most NF in band 4.60 dB, gain 10.33 dB and ip1db
  -30.77 dBm, against 4.43 dB, 11.41 dB and -31.99 dBm for the present sizes.

Why it fell short
  The wider SBI1 adds gate capacitance at the input and at n1 faster than it adds gm at the
  same rail current, so the noise figure rises by 0.17 dB. The change was not kept.
