* core: the signal and dummy TIAs, the dummy capacitor array, the background sink at
* the signal input and its replica at the dummy input, with their power-down.
*
*   pd_in  photodiode anode: photocurrent in (signal + 0..15 uA background). Sits at
*          V_GS of the TIA input: 0.64 / 0.69 / 0.74 V (ff / tt / ss).
*   pd_ret photodiode return (cathode, held at vdda off-macro); far plates of the array
*   tp     signal TIA output; more photocurrent -> tp falls. R_T 100 kohm (tt).
*   tn     dummy TIA output: dummy input + I0*R_F, 0.85 / 0.91 / 0.97 V (ff / tt / ss)
*   vg     gate of the signal sink, from ocl_ota: 0.46..0.92 V from dark to 15 uA over
*          the corners; held at vdda in power-down (the sink then holds pd_in low).
*          gm_sink = dI/dvg = 56 uS at 12 uA (54 / 56 / 59 uS at ss / tt / ff; set by its
*          source resistor, so nearly flat); C_gg of the sink 0.58 pF.
*   trim2..trim0  dummy code (vddd level): C = 0.46 pF + 30 fF x code
*   ibp    10 uA sunk by the bias block: two pfet_01v8_lvt half-diodes, one in each TIA;
*          pin at vdda - 0.64 / 0.79 / 0.95 V (ff / tt / ss)
*   i0     2 uA sourced by the bias block into the replica's gate diode; pin at
*          0.47 / 0.54 / 0.61 V (ff / tt / ss)
*   pwr    1 = receive, 0 = power-down (vddd level)
*   vdda, vssa
*
* Receiving, 10 uA background: 238 / 245 / 251 uA from vdda (ss / tt / ff), the two
* TIAs with their bias and the ibp current; the sink's and replica's currents come from
* the photodiode and i0.
* Power-down (pwr = 0, vg at vdda, bias off): every branch off; no node floats but the
* dummy array's off far plates, which float by design. 0.19 uA from vdda at ff.
* DC levels, currents and the power-down current above are operating points and a
* transient of the tia_ac bench's circuit at each corner (design runs, not benches).
.subckt core pd_in pd_ret tp tn vg trim2 trim1 trim0 ibp i0 pwr vdda vssa

* The two TIAs, identical; the core ties each input to its input device's gate.
XTS pd_in pd_in tp ibp pwr vdda vssa tia
XTN din din tn ibp pwr vdda vssa tia

* Dummy capacitor array at the dummy input, far plates to pd_ret like the photodiode's.
XDC din pd_ret trim2 trim1 trim0 vdda vssa dummy_cap

* Background sink at pd_in (gate vg), and its replica at the dummy input: the same cell,
* separate instances; the replica's gate comes from a diode of the same cell fed by i0,
* so it carries I0 and never follows vg.
XSK pd_in vg vssa sink
XSR din ng vssa sink
XSD i0 i0 vssa sink
* The replica's gate is the diode's voltage through a low-pass (150 kohm, 1.5 pF:
* 700 kHz, 0.23 us). Unfiltered, the noise currents of the diode and of whatever feeds
* i0 reach the dummy input 1:1: 2.7 nA rms at tt with the bench's i0 mirror (tia_noise
* deck's per-device split); filtered, they and the filter's resistor add 1.6 nA, and
* the core's total falls from 5.7 to 5.3 nA. A slower filter (300 kohm) saved only
* 0.03 nA more and delayed the dummy output's settling after power-up by 1.9 us.
* res_high_po w = 0.35, l = 137; MIM 27 x 27 um.
XRG i0 ng vssa sky130_fd_pr__res_high_po w=0.35 l=137
XCG ng vssa sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Power-down: pwrb (an inverter on vdda) drives three pull-downs: i0 to vssa (the
* replica off, its filter discharged through XRG); both inputs to vssa through equal
* switches (the signal side is also held by the sink, with vg at vdda), so that the two
* inputs keep equal capacitance while receiving. Minimum devices: 1-2 fF an input.
XPI pwrb pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI pwrb pwr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND1 i0 pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 pd_in pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND3 din pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends core
