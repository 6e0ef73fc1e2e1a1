Cells of the table that compress, attempt 2: tone checks with the two-segment knob
==================================================================================

Change
  Each cell took the cheapest setting that held S21, S11 and NF with their margins and
  whose fitted loss (0.379 f^2 + 1.332 code / 31 dB) stayed 0.1 dB under the row, and a
  tone at -31.5 dBm had to lose less than 1 dB against a -50 dBm tone at the cell's two
  members nearest compression (bench/tone.sp). A failed setting gave way to the cheapest
  one of at least 0.1 dB less fitted loss, up to six. The knob had two segments (10 and
  5 um of rppd).

Figure
  126 of the 240 reachable cells had no setting that passed (``signoff sim
  calibration/sweep.toml choose``, 482 tone checks, extracted core). The fast classes
  failed in 86 of their 90 cells: their only candidate left was knob 3 at codes 14 to 18,
  which lost 1.03 to 1.42 dB at the ff dies with bcs capacitors.

Why it fell short
  The largest knob step was about 6 dB at ff_cold, so a fast die could lower its gain only
  by starving the rail, and the rail resistance turns the tone's change of core current
  into a drop of vdd_core, which compresses. The cure is a larger step of the knob at a
  low code, which attempt 3 adds.
