* seq_drive: the sequencer as the receiver benches see it.
*   en_in, clk_in  bench sources (vddd level); each passes a kit inverter pair (real edges
*                  and input load).
*   clk is gated by the kit clock gate sky130_fd_sc_hd__dlclkp_1 (GATE = en), as kit
*   transistors, so the sequencer's clock stops in power-down while clk keeps toggling.
*   {en, gated clk} -> adc_bridge -> d_cosim (rtl/seq.sv through rtl/seq_cosim.v, built by
*   `make cosim` into build/seq_cosim.so) -> dac_bridge (0.2 ns edges) -> kit buf_2 cells,
*   which drive pwr and fast with kit-transistor edges.
* The bridges and the d_cosim model are bench models of the logic; everything between the
* pins and the logic, and from the logic to pwr and fast, is kit transistors.
.subckt seq_drive en_in clk_in pwr fast vddd vssd

XIE1 en_in vssd vssd vddd vddd en_n sky130_fd_sc_hd__inv_1
XIE2 en_n vssd vssd vddd vddd en_b sky130_fd_sc_hd__inv_1
XIC1 clk_in vssd vssd vddd vddd clk_n sky130_fd_sc_hd__inv_1
XIC2 clk_n vssd vssd vddd vddd clk_b sky130_fd_sc_hd__inv_1

* Clock gate: GCLK = CLK while the latched GATE (en) is 1.
XCG clk_b en_b vssd vssd vddd vddd gclk sky130_fd_sc_hd__dlclkp_1

* Into the logic: thresholds at 0.6 and 1.0 V (inside the kit cells' swing at 1.62-1.98 V).
AADC [en_b gclk] [d_en d_clk] seq_adc
.model seq_adc adc_bridge in_low=0.6 in_high=1.0

* The sequencer: input vector {en, clk}, output vector {pwr, fast}, most significant first.
ASEQ [d_en d_clk] [d_pwr d_fast] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/seq_cosim.so"

* Out of the logic at vddd level, then through kit buffers.
ADAC [d_pwr d_fast] [pwr_l fast_l] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
XBP pwr_l vssd vssd vddd vddd pwr sky130_fd_sc_hd__buf_2
XBF fast_l vssd vssd vddd vddd fast sky130_fd_sc_hd__buf_2
.ends seq_drive
