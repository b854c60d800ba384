* dummy_cap: the dummy input's stand-in for the photodiode: 0.46 pF fixed plus
* 30/60/120 fF units switched to pd_ret. Dummy input C = 0.46 pF + 30 fF x code.
*
*   in     dummy input (the dummy TIA's input)
*   pd_ret photodiode return (its cathode, at vdda): far plates of the array
*   trim2..trim0  vddd-level code, 1 = unit connected
*   vdda, vssa    the gate drivers' supply
*
* An off unit's far plate floats (only its switch's drain junction and a wire, a few fF,
* hang on it), so the input sees only the coded C: an off unit adds its series
* combination with those, a few fF. The units are 30 fF MIM squares, one, two and four
* of them, separate instances for common centroid (0.46 pF is no whole number of units,
* hence the fixed plate). Far plates on pd_ret, like the photodiode's cathode, so a
* disturbance on pd_ret reaches both inputs alike at the matching code. The floating
* far plates are the block's only undriven nodes, by design, in power-down too (they
* sit at the switches' n-well level through the junctions).
.subckt dummy_cap in pd_ret trim2 trim1 trim0 vdda vssa

* Fixed plate: 14.5 x 14.5 um, 429 fF (the kit model: 377 / 429 / 484 fF at ff / tt / ss).
* Not the 459 fF of a 15 um plate: drawn, the dummy input carries about 21 fF of its own wiring
* to pd_ret (core_ac) that pd_in does not, and its off units reach pd_ret a little through the
* bit lines' coupling (extracted: 12-15 fF between bit lines, 12 fF from bit 2's to pd_ret).
* With 15 um the best code at ss lay below code 0 (trim: 29.7 dB at code 0). With 14.5 um the
* best codes are 3 / 1 / 6 at tt / ss / ff (trim, extracted core: 39.9 / 37.9 / 42.1 dB), each
* corner's best between two codes inside 0..7: the range is centred on the corners' spread.
XC0 in pd_ret sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* Unit: 3.72 x 3.72 um, 30 fF (the kit model at tt).
XC10 in b0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC20 in b1 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC21 in b1 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC40 in b2 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC41 in b2 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC42 in b2 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC43 in b2 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* Switches: pfet_01v8 to pd_ret (source at vdda level, so a full 1.62..1.98 V of gate
* drive), on with the gate at vssa (code bit 1), n-well at vdda. W = 1 um per unit:
* about 2 kohm on, so a unit's RC is under 0.1 ns; the drain junction an off unit keeps
* is about 1 fF per um.
XS0 b0 g0 pd_ret vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 b1 g1 pd_ret vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 b2 g2 pd_ret vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate drivers: minimum inverters on vdda/vssa (trim is vddd-level, the same value),
* code bit 1 -> gate at vssa. No static current.
XP0 g0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN0 g0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 g1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 g1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 g2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 g2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends dummy_cap
