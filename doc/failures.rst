Design failures
===============

Each failure met while building the LNA is kept here with its cause and its fix. Each figure
names its run and whether the core was schematic or extracted.

Gain collapses at ss_cold
-------------------------

In the first cut S21 was 11.9 dB at tt but -5.9 dB at ss_cold and 17.6 dB at ff_hot. At
ss_cold the inverter current was 27% of typical and gm 49% (records/sbichar.txt), and every
stage gain was gm times a resistor. The SBI2 stage, whose gain is gm2 Rf2 - 1, lost 9.8 dB on
its own.

The fix was the revision of the architecture. The three inverters draw from vdd_core behind
an rsil Rs, so the rail drop rather than the thresholds sets their current, Rf2 is rhigh,
whose coefficient works against gm, and the input resistance was raised to about 1.4 kohm.
The ``signoff run`` with the core extracted gives 11.9, 5.1 and 12.3 dB, so the spread fell
from 23.5 dB to 7.2 dB and ff_hot is solved. ss_cold is still 1.9 dB short, and the next
entry gives the cause.

Stage gains limited by gm over capacitance at ss_cold
-----------------------------------------------------

At 100 MHz the stages of the revised core keep their gain within 1.6 dB across the three
corners (a scratch ac sweep, schematic core), but at 2.44 GHz SBI1 falls from 10.1 dB at tt to 6.0 dB at ss_cold and the
Cherry-Hooper pair from 10.0 to 5.8 dB (sparam bench, ``signoff run``, core extracted). The
stage poles sit near the band, so each gain follows gm over the node capacitance. Every
inverter is biased at half of vdd_core, so all three share one current density, and at
1.14 V and -40 C the rail leaves little above the two stacked thresholds. Wider devices
carry more current but add the same share of capacitance, and more current at tt breaks the
power row before ss_cold recovers (doc/attempts, attempts 4 to 6). The calibrated rail
fixed it. With the rail at code 0 on the slow corners and a higher code at tt, the core
draws more at ss and less at tt than a fixed Rs allows, and S21 in band is 8.41 dB at the new
ss_cold and 10.0 dB at tt (signoff run, core extracted).

Compression lost with the higher input resistance
-------------------------------------------------

Raising the SBI1 input resistance from 0.86 to 1.4 kohm added 1.6 dB of S21 but also 2 dB of
swing at the SBI1 gate, and ip1db fell to -32.7 dBm at tt and -32.9 dBm at ff_hot (compression
bench, ``signoff sim``, schematic). The SBI2 output reached 325 mV. Rf2 was cut from 2 um to
1.6 um of rhigh and the follower raised to 200 uA, which gives -31.2 and -31.1 dBm in the
``signoff run``.

Noise figure at ss_cold after extraction
----------------------------------------

With the core first drawn, the noise figure at ss_cold was 6.29 dB against the 6 dB row
(noise bench, ``signoff sim``, core extracted), 0.26 dB worse than the schematic with its
5 fF wire loads. The n1 node carries 14.6 fF of wiring between the two halves of SBI1 and
INV. Rs was cut from 90 to 65 um of rsil and SBI1 widened from 10 to 12 um, so that more of
the rail current goes to SBI1, and the figure is now 5.88 dB at ss_cold and 4.38 dB at tt.

SBI2 fed from vdd_sw
--------------------

SBI2 was tried on vdd_sw instead of vdd_core, to give it a higher current density than the
rail leaves. INV stays on the rail with SBI1, so its trip point still tracks. The current of
a bare inverter is set by its thresholds, and at ss_cold S21 fell 0.4 to 8.9 dB further than
with SBI2 on the rail for widths of 4 to 2 um (``signoff sim`` on a scratch copy, schematic),
so SBI2 stays on the rail.

Noise shares lost on the extracted core
---------------------------------------

The noise post found the Rf1, SBI1, INV, Rf2 and SBI2 contributions by their schematic names.
The extracted core is flat and its devices are renumbered, so the post found none and the
noise bench stopped. measure/noise.py now reads the simulated netlist and groups each device
by the core nets on its terminals (gate on in, n1 or sum, feedback resistor between n1 and
fb1 or out and fb2), which reads the schematic and the extracted core alike.

Too much core gain with the first Rf2
-------------------------------------

The first Rf2 (20 um of rppd, 5.2 kohm) was chosen on a core bench loaded with 60 fF. In the
whole LNA the follower gate loads SBI2 far less, so the core gave 22.5 dB at tt, 5 dB over the
compression budget. Rf2 was cut to 12 um (3.1 kohm), which gives 17.3 dB.

Compression point not bracketed at ss_cold
------------------------------------------

The compression sweep first stopped at -20 dBm. With -5.6 dB of gain at ss_cold the 1 dB point
lies higher, and the measurement failed, as it must. The sweep was then run from -60 to 0 dBm, and it now runs from -60 dBm, then -40 to -10 dBm in 150-period steps.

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

Model source left floating at DC
--------------------------------

The first Cherry-Hooper block bench stopped in its operating point with a singular matrix.
SBI1's output impedance is capacitive, so the source was realised with a series capacitor,
and the DC-blocking capacitor in series with it left a node with no DC path. A capacitive
source now uses its own capacitor as the DC block, and only an inductive one gets the 10 nF
block. The model bench then ran at every corner (model_nf 0.12, 0.22 and 0.09 dB).

Model compression window past the end of the transient
------------------------------------------------------

The first run of the records bench (``signoff sim model/records.toml sweep``) stopped at
2.40 GHz because the last input step ended exactly at the stop time of the transient, and the
tone phasor needs data up to the end of its window. The transient now runs one period longer
than its last step.

Rail code alone starves the core at ss_cold_hv
----------------------------------------------

With ss transistors at 1.26 V and -40 C the rail code alone brings S21 to the window near
code 24, but ip1db is then -32.84 dBm (compression bench with a hand-set code, ``signoff
sim``, core extracted), because vdd_core falls to 1.11 V and the slow inverters run close to
their stacked thresholds. Lower gain at code 28 did not help (-32.78 dBm). The low-gain segment
across Rf2 takes the gain out of the Cherry-Hooper stage instead, and with it in at code 0,
vdd_core stays at 1.23 V and ip1db is -27.69 dBm (signoff run). The table puts the segment in
wherever it leaves at least 8 dB of S21 at code 0.

Compression at ff_cold with a weak low-gain segment
---------------------------------------------------

With a 0.6 um segment the table reached the window at ff_cold only at code 15, where ip1db was
-32.15 dBm (compression bench, ``signoff sim``, core extracted), because the rail again took
most of the gain. A 0.4 um segment gave -31.45 dBm at code 8 but left ss_cold_hv with 7.46 dB of
S21 at code 0. The segment is 0.45 um, which gives -31.69 dBm at ff_cold on code 10 and
8.43 dB of S21 at ss_cold_hv (signoff run).

Temperature edges of the table read as one number
-------------------------------------------------

The first table sent tt to code 14 and ss_cold to code 3 instead of 18 and 0, because
ngspice's compose reads "-30 -10" as one difference and the temperature edges lost a value, so
every later cell of the table moved. The table now carries its temperature edges in kelvin,
and tests/test_calibration.py checks that the written table has no negative number and that
the rule reads the cell that the generator meant.

Noise plots renamed by the rule's operating points
--------------------------------------------------

Once every bench ran the rule first, the noise bench found no plot named noise1, because
ngspice numbers its plots across all analyses of a run. The bench now takes the spectrum as
the plot before the summary that the noise analysis leaves current.

Knob switches load the summing node
-----------------------------------

The first knob put two rppd segments across Rf2 with the switch network of the single
low-gain segment (10 um switches, the segment on the SBI2 output side). With both segments
off, S21 at ss_cold on code 0 fell from 10.7 to 6.8 dB (scratch ac run, extracted core with
its Rf2 edited), and one segment alone cost 2 dB, as the old segment did. The off switches
hang their junctions and the rhigh holds on the summing node through the 1 pF couplings, and
that node carries the Cherry-Hooper transimpedance. The segments now sit on the fb side so
that each resistor isolates its switch, the switches are 1 and 2 um wide, and Rf2 is 14 um of
0.5 um rppd (7.4 kohm) to win the rest back: 9.8 dB at ss_cold on code 0 in the same run.

Rf2 reached the vdd_core rail
-----------------------------

Drawn as 14 um of rppd, Rf2 reached the Metal1 vdd_core rail, and LVS found out shorted to
vdd_core. Its 0.5 um pads were also under the least Metal2 area (M2.d). The rail now ends at
the transistor row and goes on to the decap tab in Metal4 through a Via1 to Via3 array, and
both pads of Rf1 and Rf2 get a 0.4 um Metal2 square (signoff/lna_core.toml, DRC and LVS).

The calibration sweep stopped on the old table
----------------------------------------------

The sweep deck includes the rule for its tester readings, and with the previous table a die
whose code 16 current had moved with the new Rf2 read 373.97 uA against a training range
that began at 377.8 uA, so the rule stopped the sweep. The sweep now reads
calibration/open_table.inc, a table with no training range and no tester error, and takes
the rule's exact readings.

A small-signal stand-in did not predict compression
---------------------------------------------------

The first choice of the table bounded the SBI2 swing against its headroom and the follower's
ac current against its bias. Nine runs of a stepped tone on corner dies compressed by 1 dB
with the swing at 0.60 to 0.75 of the headroom and the follower at 1.01 to 1.89 of its bias,
so no pair of bounds separated the settings. A tone check at -31.5 dBm judges compression
instead (bench/tone.sp). Over its first 550 checks the loss was 0.381 f^2 + 0.923 code / 31 dB
within 0.18 dB (f the follower's ac current over its bias), because the core's average current
moves with the tone and the rail resistance turns that into a drop of vdd_core. That fit now
picks the settings to try, and the tone decides.

A transient reads below the ac analysis
---------------------------------------

At 5 ps steps a tone in a transient read 0.13 dB less gain than the ac analysis of the same
setting at tt, code 20 (bench/tone.sp against an ac line in a scratch copy), which a
comparison of the two would count as compression. The tone bench takes its small-signal gain
from a -50 dBm tone in the same transient.

A deck's parameter before the rule's include
--------------------------------------------

A sensor offset written before the include of bench/trim.inc did not move the cell, because
ngspice keeps the last .param of a name and the rule sets its own default. Decks set the
offsets and the tester error signs after the include (tests/test_rule.py).

Fast dies starved with two knob segments
----------------------------------------

With two segments the largest knob step was about 6 dB at ff_cold, so the table brought the
fast dies down to the S21 floor with codes 14 to 18, and their tone lost 1.03 to 1.42 dB at
-31.5 dBm: 126 of the 240 reachable cells had no setting (``signoff sim calibration/sweep.toml
choose``). A third binary segment (2.5 um of rppd) gives a step of 12.3 dB at ff_cold, and the
fast classes now hold at codes 7 to 14 with knobs 4 to 7.

The table's training range rounded inward
-----------------------------------------

The table printed the training readings to six digits, so the least code 16 reading, 377.7515
uA, became 377.752, and that die read with its whole error of 1% fell 0.0001 uA under the
bound and the rule stopped the knob record at ss_cold_hv. The training range is now rounded
outward to 0.01 uA.

Statistical dies between the groups
-----------------------------------

With the group edges at the geometric mean of the corner dies' code 0 currents (761.7 and
1110.7 uA), eight of 30 statistical dies missed S21 at 141 points, down to 4.67 dB
(``make statistics``). Each of them read just above an edge, so it took the setting of the
faster group while being slower than every die of it. The edges now lie 0.8 of the way to
the faster group in log current (842.7 and 1223.7 uA), which moves no corner die.

The model on other devices than the reference
---------------------------------------------

The model's block benches took the core's devices from its schematic, where each stage is one
multi-finger device, while the whole LNA that they are judged against ran the extracted
devices with their drawn junction areas. nf_error_db read 0.23 to 0.36 dB at the five corners
(``signoff run``, core extracted), and the planted Rf1 slip in the schematic moved the model
alone, so the row was partly an LVS check. The block benches now take the extracted core from
the simulated netlist, and nf_error_db is 0.000 to 0.019 dB (``signoff sim`` of the model
bench at the five corners). The Rf1 slip is now caught by LVS of lna_core, and the model's
planted fault is a noiseless input transformer, which no transistor row sees.

Coupling in the interleaved core draft
--------------------------------------

The first redraw of the core put SBI1, INV and SBI2 in one row of two-finger pairs,
interleaved pair by pair, with the SBI1 gates contacted at both ends through metal3 tracks
above and below the rows. Every net then ran across the whole array, and every gate stub ran
beside a supply stub 0.31 um away. The extraction put 26 fF between in and n1 and 36 fF
between n1 and sum, the Miller capacitances of SBI1 and INV, and S21 at tt fell to -4.1 dB
against 10.3 dB for the former core (``signoff sim signoff/bosinvlna.toml sparam --corner tt``,
core extracted, the other blocks schematic, the former table). Grouping the pairs by stage,
spacing the tracks 1 um apart and taking the SBI1 gates from one end only raised it to
7.2 dB, with 32 fF still on in and about 20 fF on n1 and sum. The core was then drawn in
columns, one per stage half (sbi1a sbi2a inv sbi2b sbi1b), each gate contacted on the side
that faces the tracks, which gave 8.2 dB in the same run. The 2 dB left against the former
core is the longer gate and drain lines across the 5.3 um track band that the n-well margin
and its ring need, and the 6 fF of the input capacitor's tab, which now sits in the core.

Unit finger moves the readings
------------------------------

With one 1 um NMOS and 2.5 um PMOS finger for all three inverters, the core drew 4 to 6% less
at the same code than with the former 3 to 5 um fingers of the same total width
(narrow-width effect of the kit's model). On the schematic this cost 0.2 dB of S21 at tt, but
the tester readings fell from 929.8 and 509.9 uA to 872.2 and 493.6 uA at tt, and at ss_cold
the code-0 reading of 601.5 uA fell below the training dies' range (609.75 uA), so the rule
stopped the bench (``signoff sim`` of the sparam bench). The fingers are now 10% wider (1.1
and 2.75 um), which brings the readings at tt back to 931.9 and 507.6 uA, but no width keeps
every corner die inside the range: at ss_cold_hv the code-16 reading stays at 368.7 uA
against 377.75 uA, because the rail sets that current, while the ff die's code-0 reading is
already 1343.4 uA against a top of 1345.9 uA. The table was therefore trained again
(``make calibration``). A sweep with every block extracted ran its first 6 of the 45 dies for
more than 22 minutes, because the drawn blocks bring about 250 extracted devices into every
run, so the table is trained, as before, on the drawn core with the other blocks as
schematics. The readings are DC currents, which no capacitance of the other blocks moves.

Plate capacitance of the knob
-----------------------------

Drawn with its 26 by 26 um (1 pF) couplings, the knob loaded out with 41 fF and the summing
node with 35 fF in the off state (bench gain_switch at tt, extracted), against 6.7 and
7.9 fF on its schematic. Each coupling's bottom plate carries about 8.4 fF to the substrate,
and every branch reaches both nodes, through its segment or directly, whichever way the
plates face. S21 at tt fell from 8.2 dB (core drawn, knob schematic) to 2.4 dB with every
block drawn (``signoff sim`` of the sparam bench, the former table). The couplings are now
13 by 13 um (0.25 pF, 260 ohm at 2.44 GHz, small against the 1.3 kohm and longer segments),
which left 24.7 and 24.8 fF on out and the summing node and 4.2 dB of S21 at tt on the
former table. The rest belongs to the knob's circuit: two series couplings, a switch and two
holds in every branch. A knob that reaches the nodes through less metal is open.

Wire loads in the macro's schematic
-----------------------------------

LVS of the macro refused the four cparasitic wire loads of netlist/bosinvlna.spice as ideal
elements that cannot be drawn. The loads on rf_in and rf_out moved into the test fixture,
where the ports' routing outside the macro belongs, and the loads on vdd_core and the SBI2
output left the simulation, because every whole-LNA bench now takes the blocks' own
extractions and the straps between them are drawn only in the macro. The macro's own bench
prints the S21 of the whole extracted macro beside the whole-LNA figure, so the straps'
cost is read there.

Compression on schematic transistors without wire loads
-------------------------------------------------------

The specification asks for input compression on schematic transistors, but the ip1db row
judged only the drawn blocks. On the schematics alone (``signoff run
signoff/bosinvlna_schematic.toml`` before the loads) ip1db was -32.91 dBm at tt and -32.20 dBm
at ss_cold_hv, against at least -32. The schematics carried no wire or plate loads while the
table sets the code and knob for the drawn blocks, so S21 at 2.44 GHz was 13.7 dB at tt
against 7.05 dB extracted and SBI2 swung 332 mV at -32 dBm.

The schematic runs now take each block's wire and plate capacitance from its own extraction,
and the straps from the macro's extraction less the blocks' (``make wire_loads``,
scripts/wire_loads.py). With them ip1db is -27.21 dBm at tt and -30.05 dBm at its worst,
ff_cold (same configuration, signoff run). S21 at 2.44 GHz on these schematics is 5.18 dB at
tt, below the extracted 7.05 dB (sparam bench, ``signoff sim`` of this configuration with that
bench added). In the kit's model the drawn single fingers carry 11% (PMOS) and 22% (NMOS)
more gate capacitance than one multi-finger transistor of the same width (an ac run of twelve
SBI1 fingers against one 12-finger device), and the input network's tuning moves with it: S11
in band is at most -8.81 dB on these schematics against -10.65 dB extracted. With the other blocks extracted
and no wire capacitance on the core, S21 at tt is 10.31 dB with the core's schematic and
11.49 dB with the drawn core's devices (sparam bench, the second an edited copy of that run).
The straps cost 0.52 dB.

At ss_cold_hv the 120-period compression steps left 0.0103 dB of drift at -20 dBm on these
schematics, over the post's 0.01 dB, so the steps are now 150 periods long, and the sweep
starts at -40 dBm in place of -45 dBm: the extracted bench at tt took 28 minutes with 150-period
steps from -45 dBm, of the 30 that a run may take, and takes 21 minutes now. ip1db at tt
extracted is -28.61 dBm either way (``signoff sim`` of the compression bench).
