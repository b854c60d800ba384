Writes an AC raw file of a known two-pole transimpedance, for the model's fitting tests
* 1 A into 100 kohm || 63.66 fF (a pole at 25 MHz) at a; a unity buffer into 1 kohm and
* 1.1368 pF (a pole at 140 MHz) at tp; tn held at 0. So (tp - tn) / I = 1e5 / ((1 + s/w1)(1 + s/w2)).
I1 0 a dc 0 ac 1
R1 a 0 100k
C1 a 0 63.662f
E1 b 0 a 0 1
R2 b tp 1k
C2 tp 0 1.13682p
Rn tn 0 1k
.control
set num_threads=1
ac dec 50 100k 1g
write $outfile v(tp) v(tn)
.endc
.end
