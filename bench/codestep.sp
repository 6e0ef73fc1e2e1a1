* rail code stepped from 15 to 16 under a -40 dBm 2.44 GHz tone, in both bit orders
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vpd pd_drive 0 0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

* -40 dBm available, 6.32 mV peak emf behind 50 ohm
vtone tone 0 dc 0 sin(0 6.32456m 2.44g 0)
rsrc tone port_in 50
rload port_out 0 50

* The rule's trim sources are given pulses over their dc levels, so the register stays
* behind the fixture's 500 ohm drivers. A pulse holds its first level in the operating
* point of the transient, which therefore starts at code 15. The first edge comes after
* 100 periods of tone and the second 0.5 ns later. low_first drops bits 0 to 3 first and
* passes code 0, top_first raises bit 4 first and passes code 31.
*
* The step kicks the output network into ringing near the tone, so every order is run
* again with the emf at zero. The post takes the tone as the difference of the two runs.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tone) v(port_out) v(xfix.xdut.vdd_core) v(xfix.trim0) v(xfix.trim1) v(xfix.trim2) v(xfix.trim3) v(xfix.trim4)

let period = 1 / 2.44e9
let first_edge = 100 * period
let second_edge = first_edge + 0.5e-9
let hold = 1e-6
let stop = 800 * period

foreach order low_first top_first
  strcmp other $order low_first
  if $other = 0
    let low_edge = first_edge
    let top_edge = second_edge
  else
    let low_edge = second_edge
    let top_edge = first_edge
  end
  foreach bit 0 1 2 3
    alter vtrim{$bit} dc = $corner_vdd
    alter @vtrim{$bit}[pulse] = [ $corner_vdd 0 $&low_edge 200p 200p $&hold $&hold ]
  end
  alter vtrim4 dc = 0
  alter @vtrim4[pulse] = [ 0 $corner_vdd $&top_edge 200p 200p $&hold $&hold ]

  foreach run tone quiet
    strcmp other $run tone
    if $other = 0
      alter @vtone[sin] = [ 0 6.32456m 2.44e9 0 ]
    else
      alter @vtone[sin] = [ 0 0 2.44e9 0 ]
    end

    * 800 periods
    tran 5p $&stop 0 5p
    let source = v(tone)
    let load = v(port_out)
    let vdd_core = v(xfix.xdut.vdd_core)
    let trim0 = v(xfix.trim0)
    let trim1 = v(xfix.trim1)
    let trim2 = v(xfix.trim2)
    let trim3 = v(xfix.trim3)
    let trim4 = v(xfix.trim4)
    wrdata codestep_{$order}_{$run}.dat source load vdd_core trim0 trim1 trim2 trim3 trim4
  end
end
.endc
.end
