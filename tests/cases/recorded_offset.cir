Writes an offset bench's raw file with a known signed offset, for the offset measurement's tests
* The offset bench's data (benches/offset_pattern.sp, 50 ns edges) into a 1 ohm load inside a
* stand-in for the receiver (instance xrx, so the raw file holds v(xrx.op) and v(xrx.on) as the
* bench's does): x = v(on) - v(op) is the photocurrent less 10 uA times 1e6 V/A (the data's half
* swing A = 150 mV) plus the loop's residual $b, and rxd is a slicer of x whose trip lies at
* $b + $trip. The signed offset is $trip x 0.15 uA / 150 mV: $trip in mV reads as nA.
.include $root/benches/offset_pattern.sp
.subckt rxstub rxd
Xph a 0 rx_photocurrent
Rl a 0 1
Bon on 0 V = 1 + 0.5*((v(a) - 10u)*1e6 + $b)
Bop op 0 V = 1 - 0.5*((v(a) - 10u)*1e6 + $b)
Brxd rxd 0 V = 0.9 + 0.9*tanh((v(on) - v(op) - $b - ($trip))/10m)
.ends rxstub
Xrx rxd rxstub
Rr rxd 0 1k
.control
set num_threads=1
tran 0.5n 22.2u 11u 0.5n
write $outfile v(rxd) v(xrx.op) v(xrx.on)
.endc
.end
