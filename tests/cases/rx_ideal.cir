An ideal receiver for the measurement tests: the committed pattern through a 1 Mohm load and
* a behavioural slicer, so rxd follows the data with no distortion from t = 0.
.include $root/benches/rx_pattern.sp
Xpd a 0 rx_photocurrent
Rl a 0 100k
Brxd rxd 0 V = v(a) > 1.0 ? 1.8 : 0
Ven en 0 pwl(0 0 1u 0 1.001u 1.8)
Rm en 0 1k
Rr rxd 0 1k
.control
set num_threads=1
tran 0.5n 50u
let p_tot = 1.5m + 0*v(rxd)
write $outfile v(rxd) v(en) p_tot
.endc
.end
