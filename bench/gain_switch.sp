* lna_gain_switch alone: the resistance that every segment on puts across rf2 at 2.44 ghz, and the load on out and fb
.include netlist/lna_gain_switch.spice

* knob pins through 500 ohm, as the chip's registers drive them
vsup supply 0 dc {vdd}
rknob0 supply knob0 500
rknob1 supply knob1 500
rknob2 supply knob2 500
rlow0 0 low0 500
rlow1 0 low1 500
rlow2 0 low2 500

* fb driven and out held, both near the summing node's own bias; the current that reaches
* out is the feedback current, and the holds' share to vss only loads fb
vfb fb 0 dc 0.55 ac 1
vout out 0 dc 0.55
xon out fb knob0 knob1 knob2 0 lna_gain_switch

* every segment off: the load on fb and the feedback that leaks past the open switches
vfb_off fb_off 0 dc 0.55 ac 1
vout_off out_off 0 dc 0.55
xoff out_off fb_off low0 low1 low2 0 lna_gain_switch

* out driven and fb held, for the load on out in both states
vdrive_on drive_on 0 dc 0.55 ac 1
vhold_on hold_on 0 dc 0.55
xon_out drive_on hold_on knob0 knob1 knob2 0 lna_gain_switch
vdrive_off drive_off 0 dc 0.55 ac 1
vhold_off hold_off 0 dc 0.55
xoff_out drive_off hold_off low0 low1 low2 0 lna_gain_switch

* the three segments alone on the same sheet, for the share that the switches add
vfb_ref fb_ref 0 dc 0.55 ac 1
vout_ref out_ref 0 dc 0.55
xrk0 fb_ref out_ref 0 rppd w=0.5u l=10u b=0
xrk1 fb_ref out_ref 0 rppd w=0.5u l=5u b=0
xrk2 fb_ref out_ref 0 rppd w=0.5u l=2.5u b=0

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let r_on = real(1 / i(vout))
let r_segments = real(1 / i(vout_ref))
let ratio = r_on / r_segments
let scale = 1e15 / (2 * pi * 2.44e9)
let fb_off = imag(-i(vfb_off)) * scale
let out_off = imag(-i(vdrive_off)) * scale
let fb_on = imag(-i(vfb)) * scale
let out_on = imag(-i(vdrive_on)) * scale
let off_feedback = abs(1 / i(vout_off)) / 1e3
echo "r_on_ohm = $&r_on"
echo "r_segments_ohm = $&r_segments"
echo "on_ratio = $&ratio"
echo "fb_off_load_ff = $&fb_off"
echo "out_off_load_ff = $&out_off"
echo "fb_on_load_ff = $&fb_on"
echo "out_on_load_ff = $&out_on"
echo "off_feedback_kohm = $&off_feedback"
.endc
.end
