boltrx ripple stand-in: benches/receiver_env.inc around stand-ins for the kit's devices
* For tests/test_ripple.py, which replaces $root with the project's root, $params with .param
* lines of the case (after the include, as signoff's --at values override the file's own), and
* $outfile with the raw file to write, and runs it with ngspice. The kit's pfet and the rxd
* load's inverter are resistors here (every pin to its first, so that no node floats): the
* test reads only the four supply sources' nodes, which these stand-ins do not move.
* A 4 us transient.
.param vdd=1.8
.param vddd=1.8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
Rds d s 10k
Rgs g s 1meg
Rbs b s 1meg
.ends
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
Ra a vgnd 1meg
Rn vnb vgnd 1meg
Rp vpb vgnd 1meg
Rw vpwr vgnd 1meg
Ry y vgnd 1meg
.ends
.include $root/benches/receiver_env.inc
$params
.tran 2n 4u 0 2n
.control
set num_threads=1
run
write $outfile v(sup_a) v(sup_r) v(sup_d) v(sup_b)
.endc
.end
