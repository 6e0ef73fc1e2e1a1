* off knob switches under a large tone, knob settings 0 to 6 at the rule's code, 2.44 GHz from -45 to 0 dBm available in 1 dB steps
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vpd pd_drive 0 0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

* emf peak for 0 dBm into 50 ohm is 0.632 V. Each step lasts 16 periods and changes on a zero
* crossing. Short steps are enough, because the post reads the peak swing of the switch nodes and
* the peak switch current, not a settled gain. The holds (49 kohm, 0.25 pF) settle over about 30
* periods, so a bias shift that the level brings to the nodes is read as it arrives.
benv env 0 v = 0.632456 * pow(10, (min(floor(time * 2.44e9 / 16), 45) - 45) / 20)
bsrc src 0 v = v(env) * sin(2 * pi * 2.44e9 * time)
rsrc src port_in 50
rload port_out 0 50

* channel current of each switch from a replica held at its gate, drain and source, because
* device names are not kept in a sign-off run. The post checks sizes and probes against lna_gain_switch.
erd0 replica_d0 0 xfix.xdut.xstep.k02 0 1
erg0 replica_g0 0 xfix.knob0 0 1
ers0 replica_s0 0 xfix.xdut.xstep.k03 0 1
xreplica0 replica_d0 replica_g0 replica_s0 0 sg13_lv_nmos w=1u l=0.13u ng=1

erd1 replica_d1 0 xfix.xdut.xstep.k12 0 1
erg1 replica_g1 0 xfix.knob1 0 1
ers1 replica_s1 0 xfix.xdut.xstep.k13 0 1
xreplica1 replica_d1 replica_g1 replica_s1 0 sg13_lv_nmos w=1u l=0.13u ng=1

erd2 replica_d2 0 xfix.xdut.xstep.k22 0 1
erg2 replica_g2 0 xfix.knob2 0 1
ers2 replica_s2 0 xfix.xdut.xstep.k23 0 1
xreplica2 replica_d2 replica_g2 replica_s2 0 sg13_lv_nmos w=2u l=0.13u ng=1

* knob 7 turns every switch on, so it has no off switch to read and is not run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(xfix.knob0) v(xfix.knob1) v(xfix.knob2) v(xfix.xdut.xstep.k02) v(xfix.xdut.xstep.k03) v(xfix.xdut.xstep.k12) v(xfix.xdut.xstep.k13) v(xfix.xdut.xstep.k22) v(xfix.xdut.xstep.k23) @n.xreplica0.nsg13_lv_nmos[ids] @n.xreplica1.nsg13_lv_nmos[ids] @n.xreplica2.nsg13_lv_nmos[ids]

foreach setting 0 1 2 3 4 5 6
  foreach bit 0 1 2
    let level = $corner_vdd * (floor($setting / 2^$bit) - 2 * floor($setting / 2^($bit + 1)))
    alter vknob{$bit} dc = $&level
  end

  * 736 periods
  tran 5p 301.6394n 0 5p
  let envelope = v(env)
  let gate0 = v(xfix.knob0)
  let gate1 = v(xfix.knob1)
  let gate2 = v(xfix.knob2)
  let node02 = v(xfix.xdut.xstep.k02)
  let node03 = v(xfix.xdut.xstep.k03)
  let node12 = v(xfix.xdut.xstep.k12)
  let node13 = v(xfix.xdut.xstep.k13)
  let node22 = v(xfix.xdut.xstep.k22)
  let node23 = v(xfix.xdut.xstep.k23)
  let switch0_id = @n.xreplica0.nsg13_lv_nmos[ids]
  let switch1_id = @n.xreplica1.nsg13_lv_nmos[ids]
  let switch2_id = @n.xreplica2.nsg13_lv_nmos[ids]
  wrdata knob{$setting}.dat envelope gate0 gate1 gate2 node02 node03 node12 node13 node22 node23 switch0_id switch1_id switch2_id
end
.endc
.end
