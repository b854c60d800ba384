Writes a small AC raw file with a known answer, for the AC reader and trim tests
* A 100 kohm resistor fed by 1 A: op - on = 1e5 at every frequency; and a divider at pd_ret.
I1 0 op dc 0 ac 1
R1 op 0 100k
R2 on 0 1k
.control
set num_threads=1
ac lin 1 1meg 1meg
write $outfile v(op) v(on)
.endc
.end
