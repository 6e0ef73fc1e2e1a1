s21_band, attempt 6: ratio loads at L = 0.13 um on the rsil rail
================================================================

Change
  The three inverters and Rf2 of the revised core were replaced by ratio-load stages at
  L = 0.13 um, fed from the same rsil Rs and cmim decap. Each stage is an inverter whose
  output is loaded by a diode-connected inverter of the same L and Wp/Wn (2.5), so its
  low-frequency gain is the ratio of their widths. The first stage keeps an rppd Rf1
  (1 um wide) from its output to the input for the match. The input network, follower,
  output network and fixture were not changed. Three sizings were tried, each given as
  driver over load Wn:

  ======  ===============  ============  ============  ============  ========
  Sizing  Stage 1          Stage 2       Stage 3       Stage 4       Rf1
  ======  ===============  ============  ============  ============  ========
  A       9 / 3 um         6 / 2 um      6 / 2 um                    8 um
  B       12 / 3 um        6 / 2 um      5 / 2 um                    17 um
  C       12 / 3 um        6 / 2 um      6 / 2 um      5 / 2 um      17 um
  ======  ===============  ============  ============  ============  ========

Figure
  Least S21 across the band from the sparam bench, with the supply current at tt taken
  from a transient in a scratch stage-gain bench. Both were run with ``signoff sim`` on
  scratch copies of the netlists (schematic).

  ======  ========  ========  ========  ====================
  Sizing  tt        ss_cold   ff_hot    Supply current at tt
  ======  ========  ========  ========  ====================
  A       1.4 dB    -10.1 dB  4.7 dB    560 uA (0.67 mW)
  B       4.7 dB    -5.8 dB   8.0 dB    573 uA (0.69 mW)
  C       7.0 dB    -6.9 dB   11.5 dB   624 uA (0.75 mW)
  ======  ========  ========  ========  ====================

  The revised design gave 11.1, 3.8 and 11.9 dB at tt, ss_cold and ff_hot in the same
  bench. S11 stayed below -7 dB everywhere, at worst -7.9 dB (sizing C at ss_cold). The
  stage gains of sizing B were taken from each stage's input node to its output node in an
  ac analysis of the whole LNA:

  =====  =========  =======  =======  =======
  Stage  Frequency  tt       ss_cold  ff_hot
  =====  =========  =======  =======  =======
  1      100 MHz    7.1 dB   5.6 dB   7.4 dB
  2      100 MHz    8.3 dB   8.7 dB   8.0 dB
  3      100 MHz    5.8 dB   5.7 dB   5.6 dB
  1      2.44 GHz   5.2 dB   1.4 dB   6.3 dB
  2      2.44 GHz   4.1 dB   0.8 dB   5.3 dB
  3      2.44 GHz   3.4 dB   -0.7 dB  4.4 dB
  Core   2.44 GHz   12.7 dB  1.5 dB   16.0 dB
  =====  =========  =======  =======  =======

  The noise and stability benches were not run, because no sizing came near the row.

Why it fell short
  The width ratio does hold the low-frequency gain. At 100 MHz the second and third stages
  of sizing B stay within 0.7 dB over the corners. Only the first stage moves, because Rf1
  sits across its diode load and does not scale with gm. At 2.44 GHz every stage is limited
  by its load gm over the node capacitance, and that ratio follows the current density as
  it did with resistor loads. At ss_cold the drop across Rs is 30 mV against 123 mV at tt,
  so Rs carries about a quarter of its typical current, and each stage of sizing B loses
  3.3 to 4.1 dB against typical. The fourth stage of sizing C added 2.2 dB at tt but cost
  1.1 dB at ss_cold, because its pole moves with the corner like the others.

  At tt the best figure is 7.0 dB (7.3 dB at 2.44 GHz), 2.7 dB below the 10 dB main figure,
  at 0.75 mW. With Rs fixed, a wider core only lowers the rail and the current density, so
  the rest of the 0.8 mW budget cannot buy bandwidth. The core current, taken as the drop
  across the 315 ohm Rs, is 13.4, 13.0 and 11.6 uA per um of total Wn for sizings A, B and
  C. The best ss_cold figure is 12.8 dB short of the 7 dB row, and every sizing is below the
  revised design at every corner.
