Writes the psr bench's three AC raw files with a known answer, for the psr post script's tests
* The test replaces $ga, $gr, $vg, $dop and $sweep. Nodes as in the bench: v(xrx.op), v(xrx.on)
* with on at 0, and the sources Vsa (vdda's), Vret (pd_ret's) and Iph (the photocurrent).
* - the reference: 1 A through 100 kohm, op - on = 1e5 V/A at every frequency;
* - vdda's ripple: a transconductance of $ga / 1 kohm into a parallel RLC of Q = 1 resonant at
*   1 MHz (1 kohm, 159.155 uH, 159.155 pF): op - on = $ga * B(f) per volt, B(1 MHz) = 1, so
*   psr_vdda = $ga / 1e5 A/V = $ga * 10 nA/mV at 1 MHz, less elsewhere;
* - pd_ret's ripple: the same at 3.1623 MHz (50.329 uH, 50.329 pF) with $gr, added to vdda's in
*   case (b), as both sources then carry 1 V in phase.
* Each raw file carries op_vg = $vg and op_dop_mv = $dop, as the bench records them.
Vsa sa 0 dc 0 ac 0
Vret sr 0 dc 0 ac 0
Iph 0 ip dc 0 ac 0
Xrx sa sr ip rx
.subckt rx sa sr ip
Rip ip 0 100k
G1 0 x1 sa 0 {$ga/1k}
R1 x1 0 1k
L1 x1 0 159.155u
C1 x1 0 159.155p
G3 0 x3 sr 0 {$gr/1k}
R3 x3 0 1k
L3 x3 0 50.329u
C3 x3 0 50.329p
Bop op 0 v = v(ip) + v(x1) + v(x3)
Ron on 0 1k
.ends rx
.control
set num_threads=1
alter @vsa[acmag] = 1
ac $sweep
let op_vg = 0 * real(frequency) + $vg
let op_dop_mv = 0 * real(frequency) + $dop
write psr_vdda.raw v(xrx.op) v(xrx.on) op_vg op_dop_mv
alter @vret[acmag] = 1
ac $sweep
let op_vg = 0 * real(frequency) + $vg
let op_dop_mv = 0 * real(frequency) + $dop
write psr_ret.raw v(xrx.op) v(xrx.on) op_vg op_dop_mv
alter @vsa[acmag] = 0
alter @vret[acmag] = 0
alter @iph[acmag] = 1
ac $sweep
let op_vg = 0 * real(frequency) + $vg
let op_dop_mv = 0 * real(frequency) + $dop
write psr_iph.raw v(xrx.op) v(xrx.on) op_vg op_dop_mv
.endc
.end
