Cells of the table that compress, attempt 3: a third knob segment
=================================================================

Change
  A third binary segment (2.5 um of rppd, switch 2 um) joined the knob, so its largest step
  at ff_cold grew from about 6 to 12.3 dB (scratch ac run, extracted core), at a cost of
  0.5 dB of S21 at ss_cold on code 0. The table was swept again over the eight knob
  settings and chosen as in attempt 2.

Figure
  16 of the 240 reachable cells have no setting that passes (``make calibration``,
  records/calibration.txt), each by a tone loss of 1.00 to 1.31 dB at -31.5 dBm against
  less than 1 dB. They are the ss classes at the second supply step (1.145 to 1.195 V,
  widened) and class 4 (tt, sf and fs with typical or wcs resistors) at the second and
  third steps, among them the cell of the tt corner (class 4, temperature step 3, supply
  step 2), whose weakest member lost 1.26 dB. The fast classes hold in every cell.

Why it fell short
  In these cells the S21 floor of 7.5 dB at the weakest member and point of the widened
  step leaves the strongest member (bcs capacitors, the upper supply edge) more gain than
  its follower and rail carry at -31.5 dBm. A narrower supply step at these supplies would
  shrink that spread; it needs another sweep of the 45 dies, which was not run. The cells
  stand in signoff/pending with their figures.
