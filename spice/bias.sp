* bias: the macro's reference currents, from the 10 uA ibias pin.
*
* ibias   in   10 uA sourced into the pin from vdda (off-macro pfet mirror); the pin sits
*              at V_GS(MN0) + the switch drop, about 0.7-0.8 V. Opened in power-down.
* pwr     in   1 (vddd level) = on, 0 = power-down.
* ibp     out  10 uA sunk (nfet_01v8 mirror output) from the core's pfet_01v8_lvt diode.
* i0      out  2 uA sourced (pfet_01v8_lvt mirror output) into the core's nfet diode.
* ib_fda, ib_cmp, ib_ota  out  10 uA sourced each into the blocks' nfet diodes (0.5-0.9 V).
* Supply current of the block itself: 10 uA (pfet diode branch) + 32 uA sourced = 42 uA;
* the 10 uA of ibp is drawn from the core's supply. Power-down: the switch is open, every
* gate parked at a rail and every output device off; what is left is leakage, about 9 nA at
* ff/85 C plus 4 nA into the ibias pin (a transient outside the benches; no bias bench yet).
*
* Mirror devices are long (L = 4 um nfet, 4 um pfet) so the output currents hold within a
* few percent over 0.4 V of output voltage without cascodes: at 1.62 V a pfet cascode would
* leave under 0.2 V for the sourced outputs that must reach 0.9 V.
.subckt bias ibias pwr ibp i0 ib_fda ib_cmp ib_ota vdda vssa

* Power-down inverter (vdda domain; pwr comes at the same supply value).
XMIP pwrb pwr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIN pwrb pwr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Series switch in the ibias input: opens the 10 uA reference in power-down, so the pin
* draws nothing. nfet_01v8_lvt W/L = 4/0.15: at ss/-40 C the diode sits at ~0.9 V and a
* regular nfet would leave too little V_GS - V_T; R_on a few kohm, tens of mV at 10 uA.
XMSW nin pwr ibias vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Reference diode: 10 uA in W/L = 8/4 (V_ov ~ 0.15 V), matched to MN1 and MN2.
XMN0 nin nin vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* Power-down: park the nfet mirror gate at vssa.
XMNPD nin pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ibp: 10 uA sunk, 1:1 copy of MN0. Its drain sits at vdda-0.6..1.1 V (the core's diode).
XMN1 ibp nin vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 10 uA into the pfet reference diode MP0.
XMN2 pg nin vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* pfet_01v8_lvt mirror: unit W/L = 2/4 at 2 uA (V_ov ~ 0.15 V); diode of 5 units for 10 uA.
* lvt keeps V_SG under 0.9 V at ss/-40 C, so the outputs reach 0.9 V at vdda = 1.62 V.
XMP0 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Power-down: park the pfet mirror gate at vdda.
XMPPU pg pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Sourced outputs: 5 units (10 uA) each for the fda, comparator and OTA; 1 unit (2 uA)
* for the core's pedestal.
XMPF ib_fda pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPC ib_cmp pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPO ib_ota pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPI i0 pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Wire load estimates, dropped once drawn.
CW1 pwrb vssa 2f
CW2 nin vssa 5f
CW3 pg vssa 10f
.ends bias
