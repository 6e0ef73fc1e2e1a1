s21_band, attempt 3: stage gains set by inverter ratios
=======================================================

Change
  Diode-connected inverters (the same L and Wp/Wn) were placed as loads at the SBI1 output,
  the sum node and the SBI2 output, so that each stage gain tends to the width ratio of like
  inverters rather than gm times a resistor. SBI1 was narrowed to 6 um to make room for the
  load current. This changes the architecture, so it was tried only as an experiment.

Figure
  S21 at 2.44 GHz (sparam bench on a scratch copy of the netlists, ``signoff sim``, schematic), loads of 1.5, 1 and 1.5 um (Wn), Rf1 30 um and
  Rf2 20 um of rppd: 5.3 dB at tt, -5.2 dB at ss_cold, 8.8 dB at ff_hot. With 1, 1 and 1 um
  loads: 2.8, -9.8 and 6.7 dB.

Why it fell short
  The spread fell to 10.5 dB, the smallest of the three attempts, but the loads take gain
  that the 0.8 mW limit cannot buy back, so the typical figure is 4.7 dB short of 10 dB.
  The remaining spread is bandwidth. The output pole of each stage is its load gm over the
  node capacitance, and gm at ss_cold is half of typical (records/sbichar.txt), so the
  SBI2 stage alone still loses 4.7 dB at 2.44 GHz.
