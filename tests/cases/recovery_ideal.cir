An ideal receiver under light steps, for the recovery measurement's end-to-end test
* The step_recovery bench's pattern (data only) through a 100 kohm load and a behavioural
* slicer, so rxd follows the data with no distortion; the background of the bench (steps every
* 10 us from 22 us, 1 us ramps) flows through the ammeter Vbg into its own load and never
* reaches the slicer, so every step recovers at the first cell boundary after its ramp.
* $flat = 1 holds the background at 10 uA (no step).
.include $root/benches/step_recovery_pattern.sp
Xpd a 0 rx_photocurrent
Rl a 0 100k
Brxd rxd 0 V = v(a) > 0 ? 1.8 : 0
Rr rxd 0 1k
Ven en 0 pwl(0 0 1u 0 1.0005u 1.8)
Rm en 0 1k
.param flat=$flat ts=22u tg=10u tr=1u
.param b0=10u b1={flat?10u:0.15u} b2=10u b3={flat?10u:15u} b4={flat?10u:5u} b5={flat?10u:15u} b6=10u
Ibg 0 bgn pwl(0 {b0} {ts} {b0} {ts+tr} {b1} {ts+tg} {b1} {ts+tg+tr} {b2}
+ {ts+2*tg} {b2} {ts+2*tg+tr} {b3} {ts+3*tg} {b3} {ts+3*tg+tr} {b4}
+ {ts+4*tg} {b4} {ts+4*tg+tr} {b5} {ts+5*tg} {b5} {ts+5*tg+tr} {b6})
Vbg bgn bgl 0
Rbg bgl 0 1k
.control
set num_threads=1
tran 1n 82u 0 1n
write $outfile v(rxd) v(en) i(vbg)
.endc
.end
