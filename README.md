# bosinvlna

bosinvlna is a 2.4 GHz low-noise amplifier IP for IHP SG13G2, built from sg13_lv MOS at 1.2 V
with no spiral inductor and no bias generator. Three CMOS inverters give the gain by
complementary current reuse: a self-biased inverter (SBI1) with an rppd feedback resistor,
then a Cherry-Hooper stage of an inverter (INV) and a second self-biased inverter (SBI2) with
an rppd feedback resistor. Each inverter biases itself at VG = VD near half of its rail. The
three draw from a core rail (vdd_core) held by a cap_cmim decap and fed through lna_rail, a
binary ladder of rsil segments with PMOS bypass switches. Its code (trim0 to trim4) comes from
a calibration table, so the rail drop rather than the thresholds sets the core current. The
table's second field is the Cherry-Hooper knob (lna_gain_switch, pins knob0 to knob2): three
binary-weighted rppd segments across Rf2, each through its own AC-coupled NMOS switch, which
lower the Cherry-Hooper gain where a fast die would otherwise starve its rail. A PMOS header
gates the supply on power-down, cap_cmim capacitors couple the signal in and out, and an NMOS
source follower drives the mixer input through an output network of about 1 kohm. The input
and output transformers are lumped models (Q = 10) outside the core.

Every block except the transformer models is drawn in Magic from the kit's device generators,
DRC clean and LVS matched, and assembled as one hard macro; every whole-LNA bench simulates the
blocks' extracted netlists. With every block extracted the LNA misses s21_band (1.10 dB at
ss_cold, 6.56 dB at tt), gain_typical (7.05 dB), gain_awake, s21_mismatch and nf_band
(6.005 dB at ss_hot), and meets the other locked rows (`signoff run signoff/bosinvlna.toml`
of this tree, extracted). The loss comes from the knob's coupling plates, the drawn follower
and the redrawn core's wiring (doc/failures.rst). The project's own sbi2_swing budget and the
rail's code-0 resistance miss, and 25 cells of the table miss rows; all stand in
signoff/pending. A Python cascade model of the
five blocks (doc/model.rst) is cut from the same extracted LNA, so its agreement in noise
figure (row model_nf) checks the decomposition into blocks and their bias, not the noise
figure itself, which the noise bench judges.
The IP holds no logic, so it has no logic testbench and no OpenROAD flow. The datasheet
(doc/datasheet.rst) gives every figure with its limit, status, tag and run, and
signoff/pending lists what is not met.

## Calibration

The chip sets the rail code and the knob from a table that it reads by what it can measure.
At production test (27 C, 1.2 V) the tester reads the LNA supply current at code 0 and at
code 16, pd low less pd high, and the chip keeps the class that the two readings give: the
code 0 current separates the MOS corner and the ratio of the two separates the rail
resistor. In operation the chip reads the table by the class, the step of its temperature
sensor and the step of its supply monitor, and sets trim0 to trim4 and knob0 to knob2. No
reading sees the gain or the capacitors, so their spread is carried by every cell of the
table.

Every whole-LNA bench and the model bench apply the rule inside their own deck
(bench/trim.inc): with pd driven low, operating points at 27 C and 1.2 V at codes 0 and 16
give the readings, each with the stated tester error of 1%, and pd is restored. A reading
outside the training dies by more than that error stops the bench with a line that starts
with "calibration:". The table then gives the code and the knob for the bench's own
temperature and supply, and the pins are moved with alter and op only, so that a mismatch
sample stays one die. Each bench prints tester_i0_ua, tester_i16_ua, cal_class, cal_code and
cal_knob.

`make calibration` writes the table (bench/calibration.inc, a generated file) and records it
in records/calibration.txt. It sweeps the 45 dies of the kit's corner space (every MOS corner
with every resistor and capacitor corner) over the 32 codes and 8 knob settings at the edges
of every table step widened by the sensor or monitor error and the hysteresis, on the
extracted core, and then chooses each cell as the datasheet describes in its section
"Calibration". `make crossings` runs the rule on the 45 dies at every step edge passed by those
errors, and `make statistics` on 30 dies drawn from the kit's statistical sections.

## Results

From `signoff run signoff/bosinvlna.toml` (the run that CI makes), at the five corners of the
locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, resistors bcs, capacitors wcs),
ss_hot (ss, 1.14 V, 85 C, bcs, wcs), ff_cold (ff, 1.26 V, -40 C, wcs, bcs) and ss_cold_hv (ss,
1.26 V, -40 C, wcs, bcs). In that run every drawn block is its extracted netlist (capacitance
only), joined by the bosinvlna schematic, so every row below is on the extracted blocks.
signoff words these rows as "on the schematic", because the transformer models have no
layout. model_nf compares
the cascade of block benches with the whole LNA, both cut from the same extracted netlist by
the model bench, so it checks the decomposition into blocks. The
first two lines give the rule's class, code and knob and the power at each corner from the
sparam and wake benches. `make results` writes this table and doc/results.rst from the last
run.

<!-- rows: written by make results from the last signoff run -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_cold_hv | Status |
|---|---|---|---|---|---|---|---|
| class, code, knob (rule) | | 4, 9, 1 | 0, 0, 0 | 0, 1, 0 | 8, 12, 5 | 2, 6, 2 | |
| power at the rule's code (mW) | | 0.728 | 0.436 | 0.665 | 0.918 | 0.630 | |
| gain_typical, S21 at 2.44 GHz, the main figure | at least 10 dB | 7.048 |  |  |  |  | missed at tt (pending) |
| s21_band, S21, least across 2.40 to 2.48 GHz | at least 7 dB | 6.561 | 1.101 | 4.517 | 7.726 | 6.094 | missed at tt, ss_cold, ss_hot, ss_cold_hv (pending) |
| gain_awake, transducer gain of a 2.44 GHz tone in a transient that starts at power-down release | at least 7 dB | 6.769 | 1.344 | 4.747 | 7.862 | 6.287 | missed at tt, ss_cold, ss_hot, ss_cold_hv (pending) |
| s21_mismatch, S21 across the band, every mismatch sample at typical | at least 7 dB | 6.434 to 6.779 |  |  |  |  | missed at tt samples (pending) |
| nf_band, noise figure from .noise, most across 2.40 to 2.48 GHz | at most 6 dB | 4.793 | 5.841 | 6.005 | 3.447 | 4.164 | missed at ss_hot (pending) |
| nf_typical, noise figure, most across the band, at typical | at most 4.5 dB | 4.793 |  |  |  |  | missed at tt (stretch) |
| s11_band, S11, most across 2.40 to 2.48 GHz | at most -7 dB | -10.65 | -8.993 | -9.504 | -13.19 | -12.18 | met |
| ip1db, input 1 dB compression point at 2.44 GHz | at least -32 dBm | -28.61 | -18.24 | -23.94 | -30.92 | -27.79 | met |
| follower_headroom, least follower channel current over the cycle at -32 dBm input | at least 0 uA | 80.77 | 97.44 | 85.59 | 81.08 | 67.82 | met |
| sbi2_swing, SBI2 output peak swing at -32 dBm input, with three sigma of its mismatch offset added | at most 250 mV | 262 | 193 | 241 | 267 | 247 | missed at tt, ff_cold (pending) |
| core_gain_ceiling, gain from the SBI1 gate to the SBI2 output at 2.44 GHz, held so that the SBI2 output stays inside its swing at -32 dBm | at most 19 dB | 13.89 | 8.047 | 12.15 | 15.12 | 12.67 | met |
| iip3, input third-order intercept, tones at 2.435 and 2.445 GHz | at least -22 dBm | -19.51 |  |  |  |  | met (stretch) |
| power, supply power once settled, taken from a transient | at most 0.8 mW | 0.728 |  |  |  |  | met |
| wake_settle, time from power-down release until every stage bias stays within 10% of its final value | at most 500 ns | 54.00 | 41.28 | 46.39 | 59.12 | 53.17 | met |
| pd_supply, supply current with pd high, settled in a transient after pd is raised through the 500 ohm driver | at most 0.1 uA | 0.0068 | 4e-06 | 0.011 | 0.0022 | 9.5e-06 | met |
| pd_isolation, loss from the input port to the output port at 2.44 GHz with pd high, S21 in dB with its sign reversed | at least 30 dB | 48.71 | 50.04 | 50.42 | 45.41 | 47.30 | met |
| stability_k, Rollett k, least from 0.1 to 20 GHz | at least 1 | 164 | 201 | 216 | 94.71 | 151 | met |
| stability_mu, Edwards-Sinsky mu, least from 0.1 to 20 GHz | at least 1 | 1.009 | 1.007 | 1.007 | 1.010 | 1.010 | met |
| loop_margin, least phase margin of the SBI feedback loops (both SBIs) | at least 45 deg | 88.34 | 78.54 | 88.59 | 83.37 | 82.28 | met |
| model_nf, difference between the cascade model noise figure and the transistor noise figure at 2.44 GHz | at most 0.5 dB | 0.0082 | 0.015 | 0.0012 | 0.017 | 0.0078 | met |
<!-- end of rows -->

The sbi2_swing budget adds three sigma of the SBI2 offset to the swing at -32 dBm, and misses
at tt and ff_cold. The sigma that it carries, 33.0 mV, is that of the design before the macro;
the present design's ten seeds at tt give 37.8 mV (records/mismatch.txt), 14.4 mV more in the
budget. The row stands in for compression, and the ip1db row is met at every corner. The core
alone is signed off in signoff/lna_core.toml at the same five corners (SIGNOFF PASS): DRC, LVS,
and its supply current at tt on the rule's code (row core_current, 280 to 420 uA).

Outside CI, records/calibration.txt holds the table with every cell's tone checks,
records/crossings.txt the rule on the 45 corner dies at every step edge passed by the reading
errors, records/statistics.txt the rule on 30 statistical dies, records/knob.txt where each
off knob switch starts to conduct, and records/mismatch.txt ten seeds at tt and ss_cold.
records/crossings.txt, records/statistics.txt and records/knob.txt are of the design before
the macro and the former table and were not run again; the present design misses S21 at four
of the five corners, so they do not describe it. Their misses stand in signoff/pending.
records/corner_crossings.txt and records/sbichar.txt are from the design before the knob and
were not run again.

![S21, S11 and noise figure at the five corners](doc/sparam.png)

![Output power and gain against input power at 2.44 GHz](doc/compression.png)

![Stage biases after the power-down release](doc/wake.png)

`make plots` draws these from the stability, noise, compression and wake benches of the last
`signoff run`, with lna_core extracted (scripts/plot_sparam.py, plot_compression.py and
plot_wake.py). The noise bench sweeps 1 to 5 GHz for the plot after the band sweep that its
figures come from. `make plot_runs` makes the same runs with `signoff sim` and keeps every
corner in build/plot_runs, from which `make plots PLOT_RUNS=build/plot_runs` draws.
plot_compression.py takes `--model FILE`, a text file of input and output power in dBm, and
draws it dashed over the runs.

![bosinvlna macro](doc/bosinvlna_layout.png)

## Drawn blocks and their rows

Every block except the transformer models is drawn by its own Magic script in layout/, and
layout/bosinvlna.tcl assembles them into the macro (doc/datasheet.rst, "Layout").

| Rows | Configuration | What the benches simulate |
|---|---|---|
| every locked row and the design's own rows (core_gain_ceiling, sbi2_swing, follower_headroom, pd_supply, pd_isolation), and model_nf | signoff/bosinvlna.toml | the capacitance-only extraction of lna_core, lna_rail, lna_header, lna_follower and lna_gain_switch, joined by the bosinvlna schematic; the transformer models and the mixer load as schematics |
| core_current | signoff/lna_core.toml | lna_core extracted; the rail, header, knob, follower and input network as schematics |
| rail_code0 | signoff/lna_rail.toml | lna_rail extracted, alone |
| header_ron | signoff/lna_header.toml | lna_header extracted, alone |
| follower_loaded_gain | signoff/lna_follower.toml | lna_follower extracted, into the mixer load and the output network |
| knob_full_scale | signoff/lna_gain_switch.toml | lna_gain_switch extracted, alone |
| macro_supply | signoff/bosinvlna_macro.toml | the whole macro extracted flat, straps between the blocks included |
| ip1db_schematic (input compression on schematic transistors, at least -32 dBm) | signoff/bosinvlna_schematic.toml | every block as its schematic with the wire and plate capacitance of its own extraction and the macro's straps (`make wire_loads`); the transformer models and the mixer load as schematics |

The straps between the blocks are extracted only in the macro's configuration, whose bench
prints the macro's S21 (macro_s21_db) beside the figure of the whole-LNA benches. Input
compression on schematic transistors holds at every corner, -30.05 dBm at its worst, ff_cold
(`signoff run signoff/bosinvlna_schematic.toml`).

## Block diagram

```
          lna_input_network       lna_core, Cin to SBI2                lna_follower, Cc to Cout   lna_output_network
50 ohm --[Lp 1.92n : Ls 50.3n]--Cin--+--SBI1--+--INV--+--SBI2--+--Cc--M_sf (source)--Cout--+--[27.7n : 1.33n]-- 50 ohm
                                     |__Rf1___|       |__Rf2___|       |        |          |
                                        rppd          |  rppd  |     rhigh    rppd     mixer gate
                                                      |_knob___|    divider   load    (bench load)
                                                 lna_gain_switch (knob0 to knob2)
vdd --[lna_header: PMOS, gate = pd]-- vdd_sw (4.8 pF) --[lna_rail: rsil ladder, trim0 to trim4]-- vdd_core (4.5 pF) feeds SBI1, INV and SBI2
                                      vdd_sw feeds the follower and its divider
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | RF input, from the input network (50 ohm port stepped up to the SBI1 input) |
| rf_out | output | mixer gate, AC-coupled; the mixer keeps its own DC bias |
| pd | input | power-down, active high (pd at vdd turns the header off) |
| trim0 to trim4 | input | static rail code from a register, at vss or vdd; a high pin keeps its segment (10, 20, 40, 80 and 160 um of rsil) in the rail |
| knob0 to knob2 | input | static Cherry-Hooper knob at vss or vdd; a high pin switches its rppd segment across Rf2 (knob0 10 um, knob1 5 um, knob2 2.5 um, all 0.5 um wide) |
| vdd | supply | 1.14 to 1.26 V |
| vss | ground | |

## Use

Two commands on a fresh machine with the kit and signoff installed. Both start with `make setup`,
which installs the Python packages of requirements.txt (`python3 -m pip install -q -r
requirements.txt`) into the python3 on the PATH, because that is the one that signoff's post
scripts call.

The first simulates the LNA at typical with `signoff sim`, one bench after another, and prints
every bench's figures and then the rows:

```
make typical
```

Figures are named BENCH.NAME, as the rows name them, so sparam.mixer_gate_v and
wake.mixer_gate_v stay apart. The command stops with a non-zero exit when a bench run fails, a
measure or a post gives no value, or a figure that a row names is missing. A missed row does not
stop it, because signoff judges the rows, and it is shown in the table of rows. `make sbichar`,
`make calibration`, `make crossings` and `make statistics` stop on the same failures, and a
die that the rule stops is recorded as a miss.

The second runs the unit tests and `signoff run` on every configuration in signoff/. This is
what CI runs (.ci/run installs any missing tool first):

```
make check
```

The project needs `signoff`, the sign-off command installed on these machines. Only a verdict
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending, which .ci/run prints. Other targets: `make layout` (every block's GDS and the
macro's in build/, which typical and check make first), `make wire_loads` (the schematics with
the drawn blocks' wire loads in build/schematic, which check makes first), `make layout_plot`
(the core and the macro), `make calibration` (the table),
`make results` (the table of rows from the last signoff run), `make sbichar` (inverter and rail
resistor record), `make crossings` (the rule at the table's step edges), `make statistics`
(statistical dies), `make corner_crossings` (each block's shortest bench at the crossings of
the ranges), `make knob` (where each off knob switch starts to conduct), `make mismatch` (ten
seeds at tt and ss_cold), `make noise_rc` (the noise bench with the core's wire resistance,
records/noise_rc.txt), `make same_sample` (mismatch seeds through the rule from start codes 0 and
31), `make codestep` (the rail code stepped across the 01111 to 10000 carry during a tone),
`make model_records` (the cascade model across the band and in compression at the five
corners, records/model.txt), `make plots` and `make plot_runs`.

## Files

| Path | Content |
|---|---|
| netlist/ | one SPICE subcircuit a block: lna_sbi, lna_inv, lna_core, lna_rail, lna_gain_switch, lna_follower, lna_header, lna_input_network, lna_output_network, bosinvlna |
| layout/ | one Magic script a drawn block (lna_core, lna_rail, lna_header, lna_follower, lna_gain_switch) and bosinvlna.tcl, which assembles them into the macro; primitives.tcl, the drawing primitives they share; drawn.toml, the drawn blocks as every whole-LNA configuration includes them |
| bench/ | ngspice testbenches, the shared fixture (ports, mixer input load, supply grid, pd and static pin drivers), the calibration rule (trim.inc) and its table (calibration.inc, written by `make calibration`), the table's sweep (calibration.sp) and tone check (tone.sp), the crossing point deck (point.sp), the knob bench, the core bench and the characterisation benches |
| model/ | the cascade model: Friis and intercept equations (cascade.py), block benches cut from the flattened LNA (benches.py, netlist.py), the model bench (`python3 -m model`) and its records (records.py, records.toml) |
| measure/ | Python measurement code: noise shares, Touchstone reduction (k, mu), tone phasors, compression, intercept, loop gain, wake-up, the code step, the shared run-folder reader (post.py) and the netlist reader with the core's device groups (netlist.py) |
| scripts/ | figure tables for make, the schematics with the drawn blocks' wire loads, the calibration sweep and table generator, the crossing and statistical-die records, the results tables of README and datasheet, and the datasheet and layout plots |
| tests/ | unit tests of the measurement code, the model and the scripts, and the planted faults |
| signoff/ | configurations (bosinvlna, kind models; one of kind analog for each drawn block and bosinvlna_macro for the macro), the locked limits and the pending list |
| extraction/ | configuration of the noise bench with the core's wire resistance extracted, run outside CI |
| crossing/ | configuration of the crossing corners, run outside CI |
| calibration/ | configurations of the calibration sweep, its choice, the crossing, knob, same-sample and code-step records, and the sweep's open table, run outside CI |
| statistics/ | configuration and draw deck of the statistical dies, run outside CI |
| records/ | recorded runs outside CI |
| doc/ | datasheet, model, design review, failures and attempts |

scikit-rf reads the Touchstone files. numpy, scipy, matplotlib and pytest are the other
Python packages. The layout plot uses KLayout's Python module, which is in $PYTHON_EXE.
