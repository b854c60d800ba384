Writes an offset bench's raw file with a known signed offset, for the recorded-runs tests
* The offset bench's test current (benches/offset.sp): a 200 kHz triangle of +-250 nA from 28 us
* through the ammeter Vtst. rxd is a slicer whose trip lies at $trip of test current, so the
* trip centre lies $trip from the triangle's centre: the signed offset is $trip.
Itst 0 tst pwl(0 0 28u 0 28.001u 250n 30.5u -250n 33u 250n 35.5u -250n 38u 250n 40.5u -250n 43u 250n)
Vtst tst 0 0
Brxd rxd 0 V = 0.9 + 0.9*tanh((i(vtst) - ($trip))/1n)
Rr rxd 0 1k
.control
set num_threads=1
tran 5n 43u
write $outfile v(rxd) i(vtst)
.endc
.end
