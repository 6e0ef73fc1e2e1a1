# bosinvlna

bosinvlna is a 2.4 GHz low-noise amplifier IP for IHP SG13G2, built from sg13_lv MOS at 1.2 V
with no spiral inductor and no bias generator. Three CMOS inverters give the gain by
complementary current reuse: a self-biased inverter (SBI1) with an rppd feedback resistor,
then a Cherry-Hooper stage of an inverter (INV) and a second self-biased inverter (SBI2). Each
inverter biases itself at VG = VD near VDD/2. A PMOS header gates the supply on power-down,
cap_cmim capacitors couple the signal in and out, and an NMOS source follower drives the mixer
input. The input and output transformers are lumped models (Q = 10) outside the core.

This is the first cut on schematic transistors. It meets the specification at typical, and
misses several rows at the slow and fast corners (see the table and signoff/pending). The core
is not drawn yet and the cascade model is not built yet.

## Block diagram

```
          lna_input_network          lna_core                          lna_follower          lna_output_network
50 ohm --[Lp 1.54n : Ls 30.8n]--Cin--+--SBI1--+--INV--+--SBI2--+--Cc--M_sf (source)--Cout--+--[10n : 1.33n]-- 50 ohm
                                     |__Rf1___|       |__Rf2___|       |        |          |
                                                                     rhigh    rppd     mixer gate
                                                                    divider   load    (bench load)
vdd --[lna_header: PMOS, gate = pd]-- vdd_sw (4.8 pF) feeds SBI1, INV, SBI2 and the follower
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | RF input, from the input network (50 ohm port stepped up to about 860 ohm) |
| rf_out | output | mixer gate, AC-coupled; the mixer keeps its own DC bias |
| pd | input | power-down, active high (pd at vdd turns the header off) |
| vdd | supply | 1.14 to 1.26 V |
| vss | ground | |

## Results

Schematic transistors, from `signoff run signoff/bosinvlna.toml` (the run that CI makes),
at the corners of the locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives
wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). No figure here is extracted or from the
model. The typical column is also what `make typical` prints.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_typical, S21 at 2.44 GHz (dB) | at least 10, tt | 11.9 | | | met |
| s21_band, least S21 in 2.40 to 2.48 GHz (dB) | at least 7 | 11.8 | -5.9 | 17.6 | missed at ss_cold |
| s11_band, most S11 in band (dB) | at most -7 | -25.6 | -10.5 | -13.4 | met |
| nf_band, most NF in band (dB) | at most 6 | 5.8 | 12.8 | 5.2 | missed at ss_cold |
| ip1db, input 1 dB compression (dBm) | at least -32 | -31.2 | -12.0 | -36.7 | missed at ff_hot |
| power (mW) | at most 0.8, tt | 0.77 | | | met |
| stability_k, least k 0.1 to 20 GHz | above 1 | 39.7 | 304 | 17.2 | met |
| stability_mu, least mu 0.1 to 20 GHz | above 1 | 1.004 | 1.003 | 1.004 | met |
| wake_settle (ns) | at most 500 | 51.6 | 55.1 | 44.3 | met |
| gain_awake, tone after wake-up (dB) | at least 7 | 11.8 | -5.8 | 17.5 | missed at ss_cold |
| s21_mismatch, ten seeds at tt (dB) | at least 7 | 11.5 to 12.1 | | | met |
| loop_margin, least phase margin (deg) | at least 45 | 74.8 | 79.8 | 75.5 | met |
| nf_typical, stretch (dB) | at most 4.5, tt | 5.8 | | | missed (stretch) |
| iip3, stretch (dBm) | at least -22, tt | -21.6 | | | met (stretch) |
| model_nf | at most 0.5 dB | | | | model not built |

The project's own budget rows: the gain from the SBI1 gate to the SBI2 output (core_gain_ceiling,
at most 19 dB) is 17.3, -1.9 and 24.5 dB, the SBI2 swing at -32 dBm (sbi2_swing, at most
250 mV) is 209, 33 and 320 mV, and the least follower current at -32 dBm (follower_headroom,
above 0) is 42, 181 and 12 uA at tt, ss_cold and ff_hot.

The gain follows gm across corners, because every stage gain is gm times a resistor and the
inverter current at ss_cold is a quarter of typical. doc/failures.rst explains it, and
doc/attempts holds three recorded attempts. `make crossings` records the runs at the crossings
of the ranges in records/crossings.txt.

![S21 and S11 at the three corners](doc/sparam.png)

The plot is drawn by `make plots` (scripts/plot_sparam.py) from the stability bench of the
last `signoff run`, schematic.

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
signoff/pending, which .ci/run prints. Other targets: `make sbichar` (inverter length record),
`make crossings` (crossing record) and `make plots`.

## Files

| Path | Content |
|---|---|
| netlist/ | one SPICE subcircuit a block: lna_sbi, lna_inv, lna_core, lna_follower, lna_header, lna_input_network, lna_output_network, bosinvlna |
| bench/ | ngspice testbenches and the shared fixture (ports, mixer input load, supply grid, pd driver) |
| measure/ | Python measurement code: noise shares, Touchstone reduction (k, mu), tone phasors, compression, intercept, loop gain, wake-up |
| tests/ | unit tests of the measurement code and the planted fault |
| signoff/ | configuration, the locked limits and the pending list |
| crossing/ | configuration of the crossing corners, run outside CI |
| records/ | recorded runs outside CI |
| doc/ | datasheet, design review, failures and attempts |

scikit-rf reads the Touchstone files. numpy, scipy, matplotlib and pytest are the other
Python packages.
