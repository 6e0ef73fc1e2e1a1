s21_band, attempt 4: more rail current and a larger SBI2
========================================================

Change
  The revised core (rsil rail, SBI1 at Wn 14 um with 17 um of rppd Rf1, INV at 5.2 um, SBI2
  at 8 um with 2 um of rhigh Rf2, the follower at 180 uA into the 1 kohm output network) was
  given more current by shortening Rs from 90 um of rsil (315 ohm) to 60, 45 and 30 um (210,
  158 and 105 ohm). In the last two SBI2 was also widened to 12 um with 3 um of Rf2, so that
  its transimpedance pole moves up with its current.

Figure
  Least S21 in band and supply current at tt, from an ac and s-parameter sweep of the whole
  LNA on a scratch copy of the core (``signoff sim``, schematic):

  =================  =======  ============  ===========  ==========
  Rs                 tt (dB)  ss_cold (dB)  ff_hot (dB)  tt current
  =================  =======  ============  ===========  ==========
  90 um              11.1     3.8           11.9         587 uA
  60 um              12.8     5.5           13.5         652 uA
  45 um, SBI2 12 um  13.5     5.8           15.5         751 uA
  30 um, SBI2 12 um  14.4     6.5           16.5         816 uA
  =================  =======  ============  ===========  ==========

  At 100 MHz the SBI1 stage of the 90 um case gave 17.9, 16.7 and 18.0 dB, within 1.2 dB
  of typical, while at 2.44 GHz the whole core fell 8.4 dB from tt to ss_cold.

Why it fell short
  ss_cold gained 2.7 dB for 39% more current, and the last step draws 0.98 mW at tt, past
  the 0.8 mW row, while ss_cold is still 0.5 dB short and ff_hot rises 4.6 dB, which breaks
  the compression row. The loss at ss_cold is bandwidth. Every inverter sits at half the
  rail, so all three share one current density, and at 1.14 V and -40 C that density leaves
  gm over the node capacitance near 2.44 GHz for each stage. More width or more current at
  tt moves all corners together.
