Cascade model
=============

The model (model/) describes bosinvlna as five blocks in signal order: the input network,
SBI1, the Cherry-Hooper stage (INV and SBI2 with Rf2), the follower and the output network.
Each block is characterised at the output impedance of the block before it, and the blocks
are combined by the Friis formula. The model bench holds the cascade noise figure at 2.44 GHz
to the noise figure of the whole LNA on the extracted core, at every corner (row model_nf,
at most 0.5 dB). Every deck of the model runs at the rail code that the calibration rule
gives at its corner, as the transistor benches do.

Equations
---------

A block k has an available power gain G_k and a noise factor F_k at its source impedance
Zs_k, which is the output impedance of block k - 1 (50 ohm for the input network).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - Available gain
     - G_k = abs(Voc / Vs)^2 Re(Zs_k) / Re(Zout_k)
   * - Noise factor of an active block
     - F_k = 1 + vn^2 / (4 k T0 Re(Zs_k)), vn the input-referred noise of ``.noise``
   * - Noise factor of a network
     - F_k = 1 + (L_k - 1) T / T0, L_k = 1 / G_k, T the corner temperature, T0 = 290 K
   * - Cascade noise factor
     - F = F_1 + (F_2 - 1) / G_1 + (F_3 - 1) / (G_1 G_2) + ...
   * - Gain into the 50 ohm port
     - S21^2 = G_1 ... G_5 4 R Re(Zout_5) / abs(Zout_5 + R)^2, R = 50 ohm
   * - Cascade intercept
     - 1 / IIP3 = sum of (G_1 ... G_k-1) / IIP3_k
   * - Block intercept
     - amplitude gain 1 - P / IIP3_k, fitted where the block compresses by 0.02 to 0.6 dB
   * - Cascade compression
     - each block adds its gain and its compression at the power that reaches it

Both transformers, their tuning capacitors, the coupling capacitors and the mixer load are
passive at the corner temperature, so the networks take their noise from their loss alone.
The noise factor is referred to T0 in the model and in the noise bench alike, so a figure at
-40 C or 85 C means the same in both.

Block benches
-------------

The model is one command bench, ``python3 -m model``, listed in signoff/bosinvlna.toml with the
blocks it simulates in ``cell``. It runs at the corner that signoff gives it, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and writes every deck and result in its own run folder.
No result is shared with another bench and nothing is cached.

Every block bench is the whole LNA with its fixture, flattened down to the core and cut at the
two ends of the block under test. The rail (lna_rail) and the knob (lna_gain_switch)
stay whole and are taken from $SIGNOFF_NETLIST, like the header, the follower and both
networks. The knob lies across Rf2 between n_out and sum, so it belongs to the
Cherry-Hooper block, and the rail feeds the core through vdd_core. The far side of a cut is
renamed and keeps its DC level through a 10 Mohm noiseless resistor, so every device carries
its own bias current. The block is driven at its input by a noiseless source of the impedance measured in the bench
before it, realised at the one frequency by a resistor and an inductor or capacitor. Its
output is left open. One AC run gives Voc, a second with an AC current into the output gives
Zout, and ``.noise`` gives vn. The blocks are measured in order because each source is the
output impedance of the bench before.

.. list-table::
   :header-rows: 1

   * - Block
     - From
     - To
     - Cut before the far elements
   * - Input network
     - 50 ohm port
     - in (SBI1 gate)
     - xsbi1
   * - SBI1
     - in
     - n1 (SBI1 output)
     - xinv
   * - Cherry-Hooper
     - n1
     - n_out (SBI2 output)
     - xcc
   * - Follower
     - n_out
     - sf_out (follower source)
     - xcout
   * - Output network
     - sf_out
     - 50 ohm port, open
     -

The core's devices in the block benches are those of its schematic (netlist/lna_core.spice,
lna_sbi and lna_inv), because the extracted core cannot be cut between SBI1 and INV. The core
holds no rail resistor of its own, and its supply pin is vdd_core. Every wiring capacitance of
the extracted core is added to it from $SIGNOFF_NETLIST. A capacitance to a net that the
schematic lacks (a piece of a resistor or a floating shape) is taken to vss, and a capacitance
from a cut net goes to the far side when its other net is a signal net of a far element. The
reference is the whole LNA with the extracted core, run by the model bench itself as the
noise bench runs it.

A schematic that no longer matches the drawn core therefore moves the model and not the
reference. The planted fault tests/faults/short_feedback.patch writes Rf1 5 um long instead of
50 um in the schematic. On a copy of the tree with the patch applied, ``signoff sim`` of the
model bench at tt gave 4.58 dB in model_nf, with SBI1 down from 11.7 to 2.9 dB of gain.

Rail code and knob
------------------

The rail resistance between vdd_sw and vdd_core is set by five trim pins, and two more pins
set the Cherry-Hooper knob. Benches share no results, so every deck that the model writes
finds its own setting. Each deck includes bench/calibration.inc and bench/trim.inc ahead of
its own ``.control`` block, feeds the fixture from ``vsup`` on node supply and ``vpd`` on
pd_drive, and wires the trim and knob drives of the fixture to the sources of the rule.
ngspice runs the ``.control`` blocks in file order, so the rule runs on the circuit as parsed.
Each block deck therefore starts whole: every cut tie is 1 mohm and every block source is
off, so the rule takes its tester readings at codes 0 and 16 on the whole LNA. The deck's own
block then opens the ties to 10 Mohm and turns its source on before its first analysis.

The whole-LNA deck runs first, and its readings and choice are printed as figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tester_i0_ua, tester_i16_ua
     - tester readings at codes 0 and 16, with the rule's tester error
   * - cal_class
     - class of the two readings
   * - cal_code
     - rail code on trim0 to trim4, 0 to 31
   * - cal_knob
     - knob setting on knob0 and knob1, 0 to 3

Each block deck and compression deck must print the same readings, to their printed digits,
and the same class, code and knob. The bench stops with an error that names the deck and
each differing value instead of combining blocks measured at different settings.

Figures
-------

From ``signoff run signoff/bosinvlna.toml`` at the five corners, each deck on the class,
code and knob that the rule gives. Gains are available gains and noise figures are at each block's own source
impedance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Unit
   * - Class, code and knob
     - 4, 11, 2
     - 0, 3, 0
     - 0, 6, 0
     - 8, 9, 7
     - 2, 6, 3
     -
   * - Input network gain
     - -1.27
     - -1.28
     - -1.28
     - -1.27
     - -1.27
     - dB
   * - Input network output resistance
     - 711
     - 765
     - 765
     - 650
     - 650
     - ohm
   * - SBI1 gain
     - 9.89
     - 8.27
     - 8.58
     - 11.94
     - 10.85
     - dB
   * - SBI1 noise figure
     - 1.94
     - 2.02
     - 2.70
     - 1.17
     - 1.44
     - dB
   * - Cherry-Hooper gain
     - 2.52
     - 2.86
     - 3.41
     - 1.41
     - 1.41
     - dB
   * - Cherry-Hooper noise figure
     - 7.42
     - 7.03
     - 8.22
     - 6.34
     - 7.09
     - dB
   * - Follower gain
     - 0.50
     - -0.65
     - -1.06
     - -1.05
     - 0.64
     - dB
   * - Follower noise figure
     - 2.68
     - 2.90
     - 4.15
     - 2.67
     - 2.10
     - dB
   * - Output network gain
     - -1.66
     - -1.67
     - -1.66
     - -1.72
     - -1.59
     - dB
   * - S21 into 50 ohm at 2.44 GHz
     - 8.93
     - 6.50
     - 7.00
     - 8.20
     - 9.05
     - dB
   * - Cascade noise figure
     - 4.51
     - 4.81
     - 5.83
     - 3.12
     - 3.67
     - dB
   * - Whole LNA noise figure, extracted
     - 4.20
     - 4.45
     - 5.48
     - 2.89
     - 3.43
     - dB
   * - nf_error_db (row model_nf, at most 0.5)
     - 0.31
     - 0.36
     - 0.36
     - 0.23
     - 0.24
     - dB

The model reads high at every corner, by 0.23 to 0.36 dB. The Cherry-Hooper block follows the
knob: its available gain is 2.5 dB at tt on knob 2 and 1.4 dB at ff_cold and ss_cold_hv on
knobs 7 and 3, and SBI1 carries more of the gain there. The model's S21 at 2.44 GHz is
8.93 dB at tt against 10.33 dB for the whole LNA (sparam bench, same run); no row judges it.

Records
-------

records/model.txt is from the design before the knob and was not made again. ``make
model_records`` runs the model across the band (2.40 to 2.48 GHz in 20 MHz steps) at
each corner that the Makefile lists, with each compressing block (SBI1, Cherry-Hooper,
follower) driven by a stepped tone in a transient and loaded by the blocks after it, and
writes records/model.txt. The whole LNA is run once at 2.44 GHz to find the class, code and
knob, and every block and compression deck must repeat them. It took 2 minutes 22 seconds at tt, which
is too long for CI. The record holds the class, code and knob, then S21, noise figure, input 1 dB
compression and input intercept at each frequency, and the output power against input power
at 2.44 GHz.

Each block is swept three steps (6 dB) past the LNA's last input level, because a block ahead
of it can expand the signal. Without them the records stopped at ss_cold, where SBI1 expands
and the Cherry-Hooper block was asked for a level above its sweep.

At 2.44 GHz the record and the transistors compare as follows (``make model_records`` against
the compression bench of ``signoff run``, both on the rule's code).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
   * - S21, model (dB)
     - 8.80
     - 7.28
     - 8.98
     - 9.35
     - 7.69
   * - S21 at 2.44 GHz, extracted transistors (dB)
     - 10.43
     - 8.83
     - 10.39
     - 10.50
     - 8.63
   * - ip1db, model (dBm)
     - -28.79
     - -24.48
     - -28.04
     - -31.04
     - -27.18
   * - ip1db, extracted transistors (dBm)
     - -31.56
     - -26.39
     - -29.54
     - -31.69
     - -27.69

The model reads 0.9 to 1.6 dB low in gain and 0.5 to 2.8 dB high in compression. The cause has
not been looked into, and no row is judged on these figures.
