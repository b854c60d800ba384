An ideal receiver under the flicker bench's modulation, for the flicker measurement's tests
* The flicker bench's pattern through a 100 kohm load and a behavioural slicer, so rxd follows
* the data with no distortion from t = 0; en as the bench drives it; the modulation v(md) as the
* bench writes it (case 3: 2 %, 100 kHz, rising through zero at 21.44 us), saved only: the ideal
* receiver does not see it. The run ends at 27 us, one UI and 17 ns past the window that the
* modulation sets (21.00025 to 26.874 us).
.include $root/benches/flicker_pattern.sp
Xpd a 0 rx_photocurrent
Rl a 0 100k
Brxd rxd 0 V = v(a) > 1.0 ? 1.8 : 0
Ven en 0 pwl(0 0 1u 0 1.0005u 1.8)
Vmd md 0 dc 0 sin(0 0.02 100k 0 0 {-360*100k*21.44u})
Rm en 0 1k
Rr rxd 0 1k
Rd md 0 1k
.control
set num_threads=1
tran 0.5n 27u
write $outfile v(rxd) v(en) v(md)
.endc
.end
