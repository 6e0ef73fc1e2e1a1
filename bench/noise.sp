bosinvlna noise figure across the band
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc
.options sparse

* noiseless ports, so F = 1 + inoise^2 / (4 k T0 Rs) at T0 = 290 K
vsup supply 0 {vdd}
vpd pd_drive 0 0
vsig source 0 dc 0 ac 1
rsource source port_in 50 noisy=0
rload port_out 0 50 noisy=0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

.control
set num_threads=1
op
echo "mixer_gate_v = $&v(xfix.rf_out)"

* the plot numbers count on from the rule's operating points, so the spectrum is
* found as the plot before the summary
noise v(port_out) vsig lin 9 2.40g 2.48g 1
set summary = $curplot
setplot previous
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max = vecmax(nf_db)
let nf_center = nf_db[4]
echo "nf_max_db = $&nf_max"
echo "nf_center_db = $&nf_center"

* device contributions over the band, read by the post script
setplot $summary
set filetype=ascii
write noise_summary.raw

* wide spectrum for the datasheet plot, without device contributions
noise v(port_out) vsig lin 81 1g 5g
setplot previous
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt nf_db
.endc
.end
