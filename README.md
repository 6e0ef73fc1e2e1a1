# bosinvlna

bosinvlna is a 2.4 GHz low-noise amplifier IP for IHP SG13G2, built from sg13_lv MOS at 1.2 V
with no spiral inductor and no bias generator. Three CMOS inverters give the gain by
complementary current reuse: a self-biased inverter (SBI1) with an rppd feedback resistor,
then a Cherry-Hooper stage of an inverter (INV) and a second self-biased inverter (SBI2) with
an rhigh feedback resistor. Each inverter biases itself at VG = VD near half of its rail. The
three draw from a core rail (vdd_core) fed through an rsil resistor and held by a cap_cmim
decap, so the rail drop rather than the thresholds sets their current. A PMOS header gates the
supply on power-down, cap_cmim capacitors couple the signal in and out, and an NMOS source
follower drives the mixer input through an output network of about 1 kohm. The input and
output transformers are lumped models (Q = 10) outside the core.

The core (lna_core) is drawn in Magic from the kit's device generators, DRC clean and LVS
matched, and every whole-LNA bench simulates its extracted netlist. The LNA meets its rows at
tt and ff_hot, and at ss_cold it misses the gain rows (S21 5.1 dB against 7 dB). A Python
cascade model of the five blocks (doc/model.rst) agrees with the extracted transistors in noise
figure within 0.22 dB at every corner. The IP holds no logic, so it has no logic testbench and
no OpenROAD flow. The datasheet (doc/datasheet.rst) gives every figure with its limit, margin,
tag and run.

## Results

From `signoff run signoff/bosinvlna.toml` (the run that CI makes), at the corners of the
locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff,
1.26 V, 85 C, passives bcs). In that run lna_core is its extracted netlist (capacitance only)
and the header, follower and networks are schematic, so every row below is on the extracted
core. signoff words these rows as "on the schematic", because the other blocks have no
layout. model_nf compares the cascade model (model/) with the whole LNA on the extracted core,
both run by the model bench. The typical column is also what `make typical` prints.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_typical, S21 at 2.44 GHz (dB) | at least 10, tt | 12.1 | | | met |
| s21_band, least S21 in 2.40 to 2.48 GHz (dB) | at least 7 | 11.9 | 5.1 | 12.3 | missed at ss_cold |
| s11_band, most S11 in band (dB) | at most -7 | -25.2 | -14.5 | -14.6 | met |
| nf_band, most NF in band (dB) | at most 6 | 4.38 | 5.88 | 4.36 | met |
| ip1db, input 1 dB compression (dBm) | at least -32 | -31.2 | -25.7 | -31.1 | met |
| power (mW) | at most 0.8, tt | 0.74 | | | met |
| stability_k, least k 0.1 to 20 GHz | above 1 | 243 | 261 | 323 | met |
| stability_mu, least mu 0.1 to 20 GHz | above 1 | 1.009 | 1.007 | 1.010 | met |
| wake_settle (ns) | at most 500 | 55 | 60 | 47 | met |
| gain_awake, tone after wake-up (dB) | at least 7 | 12.0 | 5.2 | 12.3 | missed at ss_cold |
| s21_mismatch, ten seeds at tt (dB) | at least 7 | 11.8 to 12.7 | | | met |
| loop_margin, least phase margin (deg) | at least 45 | 72.5 | 72.3 | 72.2 | met |
| nf_typical, stretch (dB) | at most 4.5, tt | 4.38 | | | met (stretch) |
| iip3, stretch (dBm) | at least -22, tt | -21.2 | | | met (stretch) |
| model_nf, model against transistors (dB) | at most 0.5 | 0.12 | 0.22 | 0.09 | met |

The project's own budget rows: the gain from the SBI1 gate to the SBI2 output
(core_gain_ceiling, at most 19 dB) is 20.1, 11.8 and 21.6 dB, the SBI2 swing at -32 dBm
(sbi2_swing, at most 250 mV) is 287, 144 and 280 mV, and the least follower current at -32 dBm
(follower_headroom, above 0) is 23, 52 and 59 uA at tt, ss_cold and ff_hot. The first two
miss. They stand for compression, and the ip1db row is met at every corner. The core alone is
signed off in signoff/lna_core.toml (SIGNOFF PASS): DRC, LVS, and its supply current of 415 uA
at tt (row core_current, 280 to 420 uA).

The gain at ss_cold is short because each stage at 2.44 GHz follows gm over its node
capacitance, and all three inverters share one current density, which is lowest at 1.14 V and
-40 C. doc/failures.rst explains it, and doc/attempts holds six recorded attempts on S21,
three of them on the revised core. `make crossings` records the runs at the crossings of the
ranges in records/crossings.txt, and `make mismatch` the SBI2 offset over ten seeds at ss_cold
in records/mismatch.txt.

![S21, S11 and noise figure at the three corners](doc/sparam.png)

![Output power and gain against input power at 2.44 GHz](doc/compression.png)

![Stage biases after the power-down release](doc/wake.png)

`make plots` draws these from the stability, noise, compression and wake benches of the last
`signoff run`, with lna_core extracted (scripts/plot_sparam.py, plot_compression.py and
plot_wake.py). The noise bench sweeps 1 to 5 GHz for the plot after the band sweep that its
figures come from. `make plot_runs` makes the same runs with `signoff sim` and keeps every
corner in build/plot_runs, from which `make plots PLOT_RUNS=build/plot_runs` draws. The plots
in doc/ were drawn that way. plot_compression.py takes `--model FILE`, a text file of input and
output power in dBm, and draws it dashed over the runs.

![lna_core layout](doc/lna_core_layout.png)

## Block diagram

```
          lna_input_network         lna_core (drawn)                   lna_follower          lna_output_network
50 ohm --[Lp 1.92n : Ls 50.3n]--Cin--+--SBI1--+--INV--+--SBI2--+--Cc--M_sf (source)--Cout--+--[27.7n : 1.33n]-- 50 ohm
                                     |__Rf1___|       |__Rf2___|       |        |          |
                                        rppd            rhigh        rhigh    rppd     mixer gate
                                                                    divider   load    (bench load)
vdd --[lna_header: PMOS, gate = pd]-- vdd_sw (4.8 pF) --Rs (rsil)-- vdd_core (4.5 pF) feeds SBI1, INV and SBI2
                                      vdd_sw feeds the follower and its divider
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | RF input, from the input network (50 ohm port stepped up to about 1.4 kohm) |
| rf_out | output | mixer gate, AC-coupled; the mixer keeps its own DC bias |
| pd | input | power-down, active high (pd at vdd turns the header off) |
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
stop it, because signoff judges the rows, and it is shown in the table of rows. `make sbichar`
and `make crossings` stop on the same failures.

The second runs the unit tests and `signoff run` on every configuration in signoff/. This is
what CI runs (.ci/run installs any missing tool first):

```
make check
```

The project needs `signoff`, the sign-off command installed on these machines. Only a verdict
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending, which .ci/run prints. Other targets: `make layout` (the core's GDS in build/,
which typical and check make first), `make layout_plot`, `make sbichar` (inverter and rail
resistor record), `make crossings` (crossing record), `make mismatch` (ten seeds at ss_cold),
`make model_records` (the cascade model across the band and in compression at the three
corners, records/model.txt), `make plots` and `make plot_runs`.

## Files

| Path | Content |
|---|---|
| netlist/ | one SPICE subcircuit a block: lna_sbi, lna_inv, lna_core, lna_follower, lna_header, lna_input_network, lna_output_network, bosinvlna |
| layout/ | lna_core.tcl, the Magic script that draws the core |
| bench/ | ngspice testbenches and the shared fixture (ports, mixer input load, supply grid, pd driver), the core bench and the characterisation benches |
| model/ | the cascade model: Friis and intercept equations (cascade.py), block benches cut from the flattened LNA (benches.py, netlist.py), the model bench (`python3 -m model`) and its records (records.py, records.toml) |
| measure/ | Python measurement code: noise shares, Touchstone reduction (k, mu), tone phasors, compression, intercept, loop gain, wake-up, and the shared run-folder reader (post.py) |
| scripts/ | figure tables for make, the datasheet and layout plots |
| tests/ | unit tests of the measurement code, the model and the scripts, and the planted faults |
| signoff/ | configurations (bosinvlna, kind models, and lna_core, kind analog), the locked limits and the pending list |
| crossing/ | configuration of the crossing corners, run outside CI |
| records/ | recorded runs outside CI |
| doc/ | datasheet, model, design review, failures and attempts |

scikit-rf reads the Touchstone files. numpy, scipy, matplotlib and pytest are the other
Python packages. The layout plot uses KLayout's Python module, which is in $PYTHON_EXE.
