* A stand-in for benches/core_fixture.inc's core_fixture_loop, for tests/test_rx_noise.py,
* which replaces $vg (V) and $dop (mV): the nodes that boltrx/corner_noise.py's deck reads (vg,
* and op - on, where it also takes the noise) at those levels, the photocurrent source IPH
* (AC 1 A into tp), and a noisy 100 kohm from tp to ground, whose voltage on rides on 0.9 V
* (op sits at 0.9 V + $dop mV, noiseless). Its input-referred noise is the resistor's own,
* sqrt(4kT/100k) = 0.407 pA/rtHz at 300.15 K: 1.29 nA rms over 10 kHz-10 MHz.
.subckt core_fixture_loop tp tn
IPH 0 tp dc 0 ac 1
RF tp 0 100k
RT tn 0 1
VG vg 0 $vg
BON on 0 v = v(tp) + 0.9
BOP op 0 v = 0.9 + $dop * 1e-3
.ends core_fixture_loop
