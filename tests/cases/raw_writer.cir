Writes a small transient raw file with known waveforms, for the raw-reader tests
* rxd: a 1.8 V square wave of period 200 ns from 1 us; en: steps at 1 us; p: 2 mW of power.
Vrxd rxd 0 pulse(0 1.8 1u 1n 1n 99n 200n)
Ven en 0 pwl(0 0 1u 0 1.001u 1.8)
Rl rxd 0 1k
Rm en 0 1k
.control
set num_threads=1
tran 1n 3u
let p_tot = 2m + 0*v(rxd)
write $outfile v(rxd) v(en) p_tot
.endc
.end
