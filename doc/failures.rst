Design failures
===============

Each failure met while building the first cut is kept here with its cause and its fix.
Figures are schematic, from ``signoff sim`` at the corner named.

Gain collapses at ss_cold
-------------------------

S21 is 11.9 dB at tt but -5.9 dB at ss_cold and 17.6 dB at ff_hot. At ss_cold the inverter
current is 27% of typical and gm is 49% (records/sbichar.txt). Every stage gain is gm times a
resistor, and the SBI2 stage, whose gain is gm2 Rf2 - 1, loses 9.8 dB on its own. The noise
figure follows, at 12.8 dB. No fix is in place. Three attempts are recorded in doc/attempts,
and the rows stand in signoff/pending.

Too much core gain with the first Rf2
-------------------------------------

The first Rf2 (20 um of rppd, 5.2 kohm) was chosen on a core bench loaded with 60 fF. In the
whole LNA the follower gate loads SBI2 far less, so the core gave 22.5 dB at tt, 5 dB over the
compression budget. Rf2 was cut to 12 um (3.1 kohm), which gives 17.3 dB.

Compression point not bracketed at ss_cold
------------------------------------------

The compression sweep first stopped at -20 dBm. With -5.6 dB of gain at ss_cold the 1 dB point
lies higher, and the measurement failed, as it must. The sweep now runs from -60 to 0 dBm.

SBI2 output loaded by the follower gate
---------------------------------------

SBI2 has about 2.4 kohm of output resistance at 2.44 GHz, and the follower gate with its rhigh
divider loads it. In the follower bench at tt, driving the gate from 2.4 kohm through Cc gives
3.8 dB less at the port than driving the gate directly.
A narrower follower or a weaker divider did worse overall. The fix belongs in SBI2 and is open
with the gain spread above.

Noise contributions not readable in the deck
--------------------------------------------

ngspice cannot take a vector whose name holds the dots of a subcircuit path into an expression,
so the noise deck could not print the share of Rf1 and SBI1 itself. The deck now writes the
integrated noise summary as an ascii raw file, and measure/noise.py reads it.
