resistor temperature coefficients at the corner's resistor section
irsil 0 rsil_top 190u
irppd 0 rppd_top 190u
irhigh 0 rhigh_top 190u
xrsil rsil_top 0 0 rsil w=1u l=154u b=0
xrppd rppd_top 0 0 rppd w=1u l=3.86u b=0
xrhigh rhigh_top 0 0 rhigh w=1u l=0.96u b=0

.control
set num_threads=1

* one operating point at each temperature
* no reset after the option, because reset restores the deck's .temp and the
* resistors then read the same at every temperature
foreach celsius -40 27 85
  option temp=$celsius
  op
end

* temperature sweep, points 0, 67 and 125 are -40, 27 and 85 C
dc temp -40 85 1
let worst_ppm = 0
let index = 0
foreach kind rsil rppd rhigh
  let r = v({$kind}_top) / 190e-6
  let cold = r[0]
  let room = r[67]
  let hot = r[125]
  let tc_ppm = (hot - cold) / (room * 125) * 1e6
  echo "{$kind}_m40_ohm = $&cold"
  echo "{$kind}_27_ohm = $&room"
  echo "{$kind}_85_ohm = $&hot"
  echo "{$kind}_tc_ppm = $&tc_ppm"
  let spread = abs(op1.v({$kind}_top) / 190e-6 - cold) / cold * 1e6
  if spread > worst_ppm
    let worst_ppm = spread
  end
  let spread = abs(op2.v({$kind}_top) / 190e-6 - room) / room * 1e6
  if spread > worst_ppm
    let worst_ppm = spread
  end
  let spread = abs(op3.v({$kind}_top) / 190e-6 - hot) / hot * 1e6
  if spread > worst_ppm
    let worst_ppm = spread
  end
end
echo "sweep_vs_op_ppm = $&worst_ppm"

* rhigh bias point
let dt_max = vecmax(abs(v(xrhigh.dt)))
let rhigh_v = vecmax(v(rhigh_top))
echo "rhigh_dt_v = $&dt_max"
echo "rhigh_top_v = $&rhigh_v"
.endc
.end
