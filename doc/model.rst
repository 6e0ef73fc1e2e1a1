Cascade model
=============

The model (model/) describes bosinvlna as five blocks in signal order: the input network,
SBI1, the Cherry-Hooper stage (INV and SBI2 with Rf2 and the knob), the follower and the
output network. Each block is characterised at the output impedance of the block before it,
and the blocks are combined by the Friis formula. The model bench holds the cascade noise
figure at 2.44 GHz to the noise figure of the whole LNA on the extracted core, at every corner
(row model_nf, at most 0.5 dB). Every deck of the model runs at the rail code and knob that
the calibration rule gives at its corner, as the transistor benches do.

The Friis formula with available gains at the true source impedances is exact for linear
two-ports that meet only at their ports, and the block benches are cut from the same circuit
as the whole LNA. Row model_nf is therefore a check of the decomposition into blocks, not an
independent prediction of the noise figure. It fails when a block deck measures other devices,
another bias or another setting than the whole LNA, when a path joins two blocks other than at
a cut, or when a network is not the passive attenuator that the model takes it for. The
noise figure itself is judged by the noise bench.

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
   * - Noise of the other blocks
     - share = sum of vo_j^2 over generators j outside the block / vo^2, from ``.noise``
   * - Noise factor with the other blocks silenced
     - F_k = 1 + (1 - share) vn^2 / (4 k T0 Re(Zs_k))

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

Every deck of the model is the whole LNA with its fixture, flattened down to the devices of
the extracted core that $SIGNOFF_NETLIST holds, with every wiring capacitance and floating
net of the extraction. The block decks and the whole-LNA deck therefore run the same devices
as every other bench, and a schematic core that no longer matches the drawing is left to LVS.
The model stops when lna_core in $SIGNOFF_NETLIST calls a cell other than a kit device,
because it is then not the drawn core. The rail (lna_rail), the knob (lna_gain_switch), the
header, the follower and both networks stay whole. The core's devices are put in groups by
the nets on their terminals, as in the noise bench: SBI1, INV and SBI2 by the net on the gate
(in, n1 and sum), Rf1 and Rf2 by their ends.

A block deck cuts the LNA at the two ends of the block under test. The far side of a cut is
renamed and keeps its DC level through a 10 Mohm noiseless resistor. A wiring capacitance
from a cut net goes to the far side when its other net is a signal net of a far element. The
block is driven at its input by a noiseless source of the impedance measured in the deck
before it, realised at the one frequency by a resistor and an inductor or capacitor. Its
output is left open. One AC run gives Voc, a second with an AC current into the output gives
Zout, and ``.noise`` gives vn with the contribution of every generator. The blocks are measured
in order because each source is the output impedance of the deck before.

.. list-table::
   :header-rows: 1

   * - Block
     - From
     - To
     - Far elements of the cut at its output
   * - Input network
     - 50 ohm port
     - in (SBI1 gate)
     - SBI1 and Rf1
   * - SBI1
     - in
     - n1 (SBI1 output)
     - INV
   * - Cherry-Hooper
     - n1
     - n_out (SBI2 output)
     - the follower (Cc is inside it)
   * - Follower
     - n_out
     - rf_out (mixer gate, past Cout)
     - the output network and the mixer load
   * - Output network
     - rf_out
     - 50 ohm port, open
     -

Bias
----

Each of SBI1, INV and SBI2 takes vdd_core through its own 0 V source, and the follower with its
divider takes vdd_sw through another, so that every deck prints vdd_core and the four stage
currents at its operating point (op_vdd_core_v, op_sbi1_ua, op_inv_ua, op_sbi2_ua,
op_follower_ua). The whole-LNA deck runs first. The bench prints its figures as lna_* and each
block deck's as BLOCK_*, and it stops with an error that names the deck and each value when a
block deck or a compression deck lies more than 2 mV in vdd_core or 1% in a stage current from
the whole LNA. The differences stay small because a cut opens only signal nets and every
stage stays on the shared rail. The largest is in INV when its gate is on the far side of a
cut, because the tie carries the gate current of the far devices.

Noise of the other blocks
-------------------------

Every other block stays in a block deck, so its generators stay live. The bench prints, for
each block, the share of the deck's output noise power that comes from generators outside it
(BLOCK_others_noise_share), from the contributions of ``.noise``. A generator belongs to the
block whose elements hold it: the input network with Cin (inside the core, on the near side
of the cut at in), SBI1 with Rf1, the Cherry-Hooper stage with Rf2 and the knob, the follower
with Cc and Cout, and the output network with the mixer load. The header, the rail, the decap, the grid and the pin drivers belong to no block.
The bench stops when the contributions do not add up to the total within 1%. It also prints
the cascade with the other blocks' share taken out of every active block
(nf_silenced_cascade_db). Row model_nf keeps the figures with every generator live.

Planted fault
-------------

tests/faults/noiseless_transformer.patch writes both winding resistors of the input
transformer noiseless, as a port resistor is written. The network keeps its loss but loses its
noise in the transistor figure, while the model keeps the noise of a passive network for that
loss, so no row but model_nf can see it. On a copy of the tree with the patch applied,
``signoff sim`` of the model bench gave 0.63 dB in nf_error_db at tt (whole LNA 3.58 dB) and
0.55 dB at ss_hot.

Rail code and knob
------------------

The rail resistance between vdd_sw and vdd_core is set by five trim pins, and three more pins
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
     - knob setting on knob0 to knob2, 0 to 7

Each block deck and compression deck must print the same readings, to their printed digits,
and the same class, code and knob. The bench stops with an error that names the deck and
each differing value instead of combining blocks measured at different settings.

Figures
-------

From ``signoff sim signoff/bosinvlna.toml model`` at the five corners of the design before the
whole IP was drawn (lna_core extracted, the other blocks schematic, the former table), each
deck on the class, code and knob that the rule gives. These figures were not run again on
the drawn blocks; the model_nf row of the CI run is in doc/results.rst. Gains are available
gains and noise figures are at each block's own source impedance.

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
     - 10.89
     - 9.08
     - 9.35
     - 13.25
     - 11.96
     - dB
   * - SBI1 noise figure
     - 1.84
     - 1.92
     - 2.58
     - 1.09
     - 1.38
     - dB
   * - Cherry-Hooper gain
     - 2.73
     - 3.41
     - 3.91
     - 1.17
     - 1.35
     - dB
   * - Cherry-Hooper noise figure
     - 7.52
     - 6.96
     - 8.18
     - 6.66
     - 7.35
     - dB
   * - Follower gain
     - 0.54
     - -0.49
     - -0.92
     - -1.22
     - 0.59
     - dB
   * - Follower noise figure
     - 2.66
     - 2.82
     - 4.08
     - 2.75
     - 2.11
     - dB
   * - Output network gain
     - -1.66
     - -1.67
     - -1.66
     - -1.72
     - -1.60
     - dB
   * - S21 at 2.44 GHz, cascade
     - 10.16
     - 8.03
     - 8.41
     - 9.10
     - 10.04
     - dB
   * - S21 at 2.44 GHz, whole LNA
     - 10.33
     - 8.06
     - 8.46
     - 9.34
     - 10.25
     - dB
   * - Cascade noise figure
     - 4.213
     - 4.450
     - 5.479
     - 2.906
     - 3.447
     - dB
   * - Cascade noise figure, other blocks silenced
     - 4.212
     - 4.449
     - 5.478
     - 2.905
     - 3.445
     - dB
   * - Whole LNA noise figure
     - 4.202
     - 4.450
     - 5.478
     - 2.887
     - 3.434
     - dB
   * - nf_error_db (row model_nf, at most 0.5)
     - 0.011
     - 0.000
     - 0.002
     - 0.019
     - 0.014
     - dB

The whole-LNA figures equal those of the noise and sparam benches at 2.44 GHz (4.20 dB and
10.33 dB at tt). The cascade agrees in noise to 0.02 dB, and no generator outside a block adds
more than 0.17% of the noise power of its deck. The cascade S21 reads 0.04 to 0.24 dB low. In
a diagnostic run of the model code at tt, not kept as a bench, the three wiring capacitances
of the extraction that join blocks other than at a cut (in to sum 0.49 fF, n1 to n_out
0.06 fF, in to n_out 2 aF) were taken out of every deck, and the difference fell from
-0.17 to -0.04 dB. The capacitance from the summing node to the input gate line is a path
around two stages that no cut can place in one block.

The bias of the same run:

.. list-table::
   :header-rows: 1

   * - Figure of the whole LNA
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Unit
   * - vdd_core
     - 1.0370
     - 1.1133
     - 1.0532
     - 1.0670
     - 1.1798
     - V
   * - SBI1 current
     - 148.7
     - 79.4
     - 122.1
     - 237.3
     - 132.2
     - uA
   * - INV current
     - 128.7
     - 68.8
     - 105.6
     - 205.3
     - 114.5
     - uA
   * - SBI2 current
     - 99.7
     - 53.8
     - 81.8
     - 159.0
     - 89.2
     - uA
   * - Follower current, divider included
     - 199.9
     - 174.4
     - 193.7
     - 203.7
     - 175.9
     - uA
   * - Largest vdd_core difference of a block deck
     - 0.000
     - 0.000
     - 0.000
     - 0.010
     - 0.000
     - mV
   * - Largest stage current difference of a block deck
     - 0.15
     - 0.05
     - 0.06
     - 0.30
     - 0.05
     - %

===== max share 0.0016674

Records
-------

``make model_records`` runs the model across the band (2.40 to 2.48 GHz in 20 MHz steps) at
each corner that the Makefile lists, with each compressing block (SBI1, Cherry-Hooper,
follower) driven by a stepped tone in a transient and loaded by the blocks after it, and
writes records/model.txt. The whole LNA is run once at 2.44 GHz to find the class, code, knob
and bias, and every block and compression deck must repeat them. It takes about 7 minutes a
corner, which is too long for CI. The record holds the class, code and knob, then S21, noise
figure, input 1 dB compression and input intercept at each frequency, and the output power
against input power at 2.44 GHz.

Each block is swept three steps (6 dB) past the LNA's last input level, because a block ahead
of it can expand the signal. Without them the records stopped at ss_cold, where SBI1 expands
and the Cherry-Hooper block was asked for a level above its sweep.

At 2.44 GHz the record and the transistors compare as follows (``make model_records`` against
the sparam and compression benches of the CI run, both on the rule's code and the extracted
core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
   * - S21, model (dB)
     - 10.16
     - 8.03
     - 8.41
     - 9.10
     - 10.04
   * - S21 at 2.44 GHz, extracted transistors (dB)
     - 10.33
     - 8.06
     - 8.46
     - 9.34
     - 10.25
   * - ip1db, model (dBm)
     - -29.86
     - -25.61
     - -27.64
     - -31.81
     - -29.61
   * - ip1db, extracted transistors (dBm)
     - -31.06
     - -26.27
     - -28.35
     - -31.22
     - -30.67

The model's S21 reads 0.03 to 0.24 dB low, as the model bench finds (see Figures). Its
compression point reads 0.7 to 1.2 dB high at four corners and 0.6 dB low at ff_cold. The
cascade adds each block's compression at the power that reaches it, measured with a clean
tone, whereas in the whole LNA each block is driven by the distorted output of the blocks
before it. The cause of the difference has not been run down, and no row is judged on these
figures.
