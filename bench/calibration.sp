bosinvlna gain and bias over the rail code, for the calibration table
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vpd pd_drive 0 0
vp1 port_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 port_out 0 dc 0 ac 0 portnum 2 z0 50
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 0 lna_fixture

.control
set num_threads=1

* the table's temperature and supply points; the tester's reading is the one that the
* rule of bench/trim.inc has just taken, and every pin it set is swept below
set temps = ( -40 -20 0 27 50 85 )
set supplies = ( 1.14 1.17 1.2 1.23 1.26 )
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
echo "reference_code = $&cal_reference"
echo "reference $&cal_reference tester_ua $&tester_ua" > tester.txt

echo "celsius vdd knob0 knob1 code supply_ua vdd_core_v sbi2_out_v follower_source_v s21_low_db s21_center_db s21_high_db s11_max_db" > sweep.txt
foreach celsius $temps
  option temp=$celsius
  foreach supply $supplies
    alter vsup dc = $supply
    foreach low 0 1
      let level = $supply * $low
      alter vlow dc = $&level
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
        set follower = $&v(xfix.xdut.sf_out)
        sp lin 3 2.40g 2.48g
        let s21 = db(s_2_1)
        let s11 = db(s_1_1)
        let s21_low = s21[0]
        let s21_center = s21[1]
        let s21_high = s21[2]
        let s11_max = vecmax(s11)
        echo "$celsius $supply $low $code $supply_ua $core $sbi2 $follower $&s21_low $&s21_center $&s21_high $&s11_max" >> sweep.txt
        destroy all
      end
    end
  end
end
.endc
.end
