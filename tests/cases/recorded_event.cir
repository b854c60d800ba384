Writes a receiver run with a known event, for the recorded-runs tests
* An ideal receiver (the committed pattern through 100 kohm and a behavioural slicer, as in
* rx_ideal.cir) that loses the data from $gap_from to $gap_to: rxd is held low there, as a
* receiver that restarts. en has a 1 ns runt at $runt; the supply power (p_tot) is 1.5 mW and
* drops to 1 uW for 200 ns from $gap_from. Times past the run's 50 us leave that part out.
.include $root/benches/rx_pattern.sp
Xpd a 0 rx_photocurrent
Rl a 0 100k
Vg gap 0 pwl(0 0 $gap_from 0 {$gap_from+1n} 1 $gap_to 1 {$gap_to+1n} 0)
Rg gap 0 1k
Brxd rxd 0 V = (v(a) > 1.0 && v(gap) < 0.5) ? 1.8 : 0
Ven en 0 pwl(0 0 1u 0 1.001u 1.8 $runt 1.8 {$runt+0.5n} 0 {$runt+1.5n} 0 {$runt+2n} 1.8)
Vp p 0 pwl(0 1.5m $gap_from 1.5m {$gap_from+1n} 1u {$gap_from+200n} 1u {$gap_from+201n} 1.5m)
Rm en 0 1k
Rr rxd 0 1k
Rp p 0 1k
.control
set num_threads=1
tran 0.5n 50u
let p_tot = 0*v(rxd) + v(p)
write $outfile v(rxd) v(en) p_tot
.endc
.end
