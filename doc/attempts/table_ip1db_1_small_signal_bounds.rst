Cells of the table that compress, attempt 1: small-signal bounds on the SBI2 swing and the follower
==================================================================================================

Change
  The first choice of the table took, in each cell, the setting of least supply current
  whose SBI2 swing at -31.5 dBm stayed under 0.6 of its headroom to the nearer rail and
  whose follower ac current stayed under 0.75 of its bias, with the two-segment knob. The
  bounds came from nine stepped-tone runs on corner dies (extracted core).

Figure
  On the first 21 dies of the sweep the follower bound alone failed almost every cell,
  tt included, by 0.0 to 0.25 of the share, while the stepped runs had compressed by 1 dB
  with the follower at 1.01 to 1.89 of its bias and the swing at 0.60 to 0.75 of its
  headroom (scratch runs of the table step, outside the project's targets).

Why it fell short
  No pair of small-signal bounds separates the settings: tt compressed at a swing of 0.60
  and a follower of 1.11, an ss die at 0.60 and 1.43, a fast die at 0.66 and 1.01. Any
  bound low enough for the worst case rejects settings that hold, and any other passes
  settings that compress. The table judges compression directly from attempt 2 on.
