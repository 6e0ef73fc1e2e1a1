nf_typical, attempt 1: a lower rail code at tt
==============================================

Change
  The rail code at tt was set by hand below the code 18 that the table gives, so that the
  core draws more current and SBI1 more gain.

Figure
  Noise bench, ``signoff sim`` on a scratch configuration, core extracted: most NF in band
  4.25 dB at code 14 and 4.42 dB at code 16, against 4.58 dB at code 18. The compression
  bench gives ip1db of -31.83 dBm at code 16 with 11.13 dB of gain.

Why it fell short
  Code 16 meets the 4.5 dB stretch with 0.17 dB of ip1db margin left at tt. The table would
  have to aim 0.7 dB higher everywhere, and at ff_cold 11.27 dB of gain gave -32.05 dBm in the
  study of the segment length (a 0.5 um segment at code 10, compression bench, ``signoff
  sim``, core extracted), so the binding ip1db row would be lost there. The table keeps its
  window.
