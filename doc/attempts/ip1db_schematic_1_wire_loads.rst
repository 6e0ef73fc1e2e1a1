Input compression on schematic transistors, attempt 1: the drawn blocks' wire loads
===================================================================================

Change
  The schematic runs take the wire and plate capacitance of each block's extraction on the
  schematic's nets, floating pieces folded in by the star-mesh transform, and the macro's
  straps as its extraction less the blocks' (``make wire_loads``). No circuit, layout or
  table changed. The compression steps grew from 120 to 150 periods, because the post
  refused 0.0103 dB of drift at ss_cold_hv, and the sweep starts at -40 dBm in place of
  -45 dBm, so that the transient grows only from 4370 to 4700 periods.

Figure
  ip1db on schematic transistors -27.21, -15.45, -21.46, -30.05 and -26.88 dBm at tt,
  ss_cold, ss_hot, ff_cold and ss_cold_hv (``signoff run signoff/bosinvlna_schematic.toml``),
  against -32.91, -28.45, -31.96, -31.78 and -32.20 dBm on the bare schematics.

Result
  The row holds at every corner. No listed miss is judged on this view. On the extracted
  blocks at tt, ip1db (-28.61 dBm) and sbi2_swing (262.2 mV) are as before the longer steps
  (``signoff sim`` of the compression bench); the other listed misses come from benches that
  did not change.
