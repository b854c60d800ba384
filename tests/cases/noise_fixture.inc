* A stand-in for benches/core_fixture.inc's core_fixture_loop, for tests/test_rx_noise.py,
* which replaces $vg (V) and $dop (mV): the nodes that boltrx/corner_noise.py's deck reads (vg,
* and op - on) at those levels, the photocurrent source IPH (AC 1 A into tp), and a noisy
* 100 kohm from tp to tn (tn grounded through 1 ohm). Its input-referred noise is the
* resistor's own, sqrt(4kT/100k) = 0.407 pA/rtHz at 300.15 K: 1.29 nA rms over 10 kHz-10 MHz.
.subckt core_fixture_loop tp tn
IPH 0 tp dc 0 ac 1
RF tp tn 100k
RT tn 0 1
VG vg 0 $vg
VON on 0 0.9
VOP op on {$dop * 1e-3}
.ends core_fixture_loop
