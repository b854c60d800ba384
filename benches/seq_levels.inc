* The sequencer's wake-up as levels (included at the top level of a deck): pwr rises at 0.2 us
* and fast falls at 9.2 us, as the sequencer gives them 90 clocks apart, from bench sources
* through kit buffers (real edges). For decks where the sequencer's logic plays no part and its
* 10 MHz clock would only cost time (offset, ocl_step, trim_rxd); rx and pdown run the
* sequencer itself (seq_drive.inc).
Vpw pws 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Vfa fas 0 pwl(0 {vddd} 9.2u {vddd} 9.2005u 0)
XBP pws 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
XBF fas 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2
