Cascade model
=============

The model (model/) describes bosinvlna as five blocks in signal order: the input network,
SBI1, the Cherry-Hooper stage (INV and SBI2 with Rf2), the follower and the output network.
Each block is characterised at the output impedance of the block before it, and the blocks
are combined by the Friis formula. The model bench holds the cascade noise figure at 2.44 GHz
to the noise figure of the whole LNA on the extracted core, at every corner (row model_nf,
at most 0.5 dB).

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

Every block bench is the whole LNA with its fixture, flattened down to the leaf blocks and cut
at the two ends of the block under test. The far side of a cut is renamed and keeps its DC
level through a 10 Mohm noiseless resistor, so every device carries its own bias current. The
block is driven at its input by a noiseless source of the impedance measured in the bench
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
lna_sbi and lna_inv), because the extracted core cannot be cut between SBI1 and INV. Every
wiring capacitance of the extracted core is added to it from $SIGNOFF_NETLIST. A capacitance
to a net that the schematic lacks (a piece of Rs or a floating shape) is taken to vss, and a
capacitance from a cut net goes to the far side when its other net is a signal net of a far
element. The reference is the whole LNA with the extracted core, run by the model bench
itself as the noise bench runs it.

A schematic that no longer matches the drawn core therefore moves the model and not the
reference. The planted fault tests/faults/short_feedback.patch writes Rf1 3 um long in the
schematic, and ``signoff run`` catches it in model_nf (8.6 dB at tt).

Figures
-------

From the ``signoff run`` of signoff/bosinvlna.toml (model bench). Gains are available gains
and noise figures are at each block's own source impedance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Input network gain
     - -1.27
     - -1.28
     - -1.27
     - dB
   * - Input network output resistance
     - 706
     - 760
     - 646
     - ohm
   * - SBI1 gain
     - 9.91
     - 7.43
     - 11.10
     - dB
   * - SBI1 noise figure
     - 2.10
     - 2.32
     - 2.16
     - dB
   * - Cherry-Hooper gain
     - 4.48
     - -0.67
     - 5.45
     - dB
   * - Cherry-Hooper noise figure
     - 7.08
     - 8.67
     - 7.22
     - dB
   * - Follower gain
     - 1.19
     - 1.71
     - -0.21
     - dB
   * - Follower noise figure
     - 2.30
     - 1.85
     - 3.21
     - dB
   * - Output network gain
     - -1.69
     - -1.55
     - -1.81
     - dB
   * - S21 into 50 ohm at 2.44 GHz
     - 11.50
     - 4.75
     - 12.01
     - dB
   * - Cascade noise figure
     - 4.47
     - 6.00
     - 4.44
     - dB
   * - Whole LNA noise figure, extracted
     - 4.35
     - 5.78
     - 4.35
     - dB
   * - nf_error_db (row model_nf, at most 0.5)
     - 0.12
     - 0.22
     - 0.09
     - dB

The model reads 0.4 to 0.7 dB below the transistors in S21 (12.10, 5.42 and 12.41 dB at 2.44
GHz in the sparam bench of the same run). Its noise figure agrees within 0.22 dB at every
corner, and reads high at every corner. The Cherry-Hooper term of the Friis sum adds 0.97,
2.13 and 0.76 dB to the cascade at tt, ss_cold and ff_hot, against 0.4 dB in the first plan,
because SBI1 gives only 7.4 to 11.1 dB of available gain ahead of it.

Records
-------

``make model_records`` runs the model across the band (2.40 to 2.48 GHz in 20 MHz steps) at
the three corners, with each compressing block (SBI1, Cherry-Hooper, follower) driven by a
stepped tone in a transient and loaded by the blocks after it, and writes records/model.txt.
It takes about two minutes a corner, which is too long for CI. The record holds S21, noise
figure, input 1 dB compression and input intercept at each frequency, and the output power
against input power at 2.44 GHz.
