bosinvlna gain, match, noise and compression margins over the rail code and the knob
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include calibration/open_table.inc
.include bench/trim.inc
.options sparse

* noiseless ports, so s21 = 2 v(port_out) and s11 = 2 v(port_in) - 1 per volt of emf,
* and F = 1 + inoise^2 / (4 k T0 Rs) at T0 = 290 K
vsup supply 0 {vdd}
vpd pd_drive 0 0
vsig source 0 dc 0 ac 1
rsource source port_in 50 noisy=0
rload port_out 0 50 noisy=0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

* follower drain current from a replica held at its terminal voltages, as in the
* compression bench; vreplica carries its ac current
erd replica_supply 0 xfix.xdut.vdd_sw 0 1
erg replica_g 0 xfix.xdut.xsf.gate 0 1
ers replica_s 0 xfix.xdut.xsf.source 0 1
vreplica replica_supply replica_d 0
xreplica replica_d replica_g replica_s 0 sg13_lv_nmos w=20u l=0.13u ng=4

.control
set num_threads=1

* scripts/calibration.py writes the points of each run into these three lines; the
* tester's exact readings are the ones that the rule of bench/trim.inc has just taken
set temps = ( 27 )
set supplies = ( 1.2 )
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
echo "i0_ua $&cal_exact_i0_ua i16_ua $&cal_exact_i16_ua" > tester.txt

echo "celsius vdd knob code supply_ua vdd_core_v sbi2_dc_v follower_dc_ua s21_low_db s21_center_db s21_high_db s11_max_db nf_max_db sbi2_gain follower_ac_ua" > sweep.txt
foreach celsius $temps
  option temp=$celsius
  foreach supply $supplies
    alter vsup dc = $supply
    foreach knob 0 1 2 3 4 5 6 7
      foreach bit 0 1 2
        let level = $supply * (floor($knob / 2^$bit) - 2 * floor($knob / 2^($bit + 1)))
        alter vknob{$bit} dc = $&level
      end
      foreach code $codes
        foreach bit 0 1 2 3 4
          let level = $supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
          alter vtrim{$bit} dc = $&level
        end
        op
        let value = -i(vsup) * 1e6
        set supply_ua = $&value
        set core = $&v(xfix.xdut.vdd_core)
        set sbi2 = $&v(xfix.xdut.n_out)
        let value = i(vreplica) * 1e6
        set follower = $&value
        ac lin 3 2.40g 2.48g
        let s21 = db(2 * v(port_out))
        let s11 = db(2 * v(port_in) - 1)
        let s21_low = s21[0]
        let s21_center = s21[1]
        let s21_high = s21[2]
        let s11_max = vecmax(s11)
        let sbi2_gain = abs(v(xfix.xdut.n_out))
        let sbi2_center = sbi2_gain[1]
        let follower_ac = abs(i(vreplica)) * 1e6
        let follower_center = follower_ac[1]
        set ac_line = "$&s21_low $&s21_center $&s21_high $&s11_max"
        set ac_tail = "$&sbi2_center $&follower_center"
        * noise only where s21 leaves the setting a chance, because it costs half the run
        set nf_max = 99
        let s21_least = vecmin(s21)
        if s21_least gt 6
          noise v(port_out) vsig lin 3 2.40g 2.48g
          setplot previous
          let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
          let nf_max = vecmax(nf)
          set nf_max = $&nf_max
        end
        echo "$celsius $supply $knob $code $supply_ua $core $sbi2 $follower $ac_line $nf_max $ac_tail" >> sweep.txt
        destroy all
      end
    end
  end
end
.endc
.end
