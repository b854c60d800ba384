* comparator: preamp with internal hysteresis, differential-to-single stage, CMOS driver in
* the vddd domain. out (vddd level) is high when inp > inn.
* Preamp: nfet_01v8_lvt pair into pfet_01v8_lvt diode loads, each paralleled by a cross-coupled
* pfet alpha = 1.5 times the diode's size: the positive feedback gives a hysteresis of about
* 2 * n*kT/q * ln(alpha) in weak inversion, more in moderate inversion: 24-32 mV full width
* over corners (cmp_tran). After a decision the off side of the preamp swings up to vdda, and
* undoing that swing sets most of the delay (about 9 ns with 10 ns input edges); both edges
* undo the same swing with the same currents, so the skew stays under 0.5 ns.
* The d2s stage mirrors the two load currents into one node (o) that both charges and
* discharges with the difference of the same two currents, so its rise and fall match (delay
* skew). Three inverters sharpen o and drive the output.
* Measured (schematic, cmp_tran at tt/ss/ff): hysteresis 31.4/24.2/28.8 mV, delay 9.8/9.3/10.0 ns
* rising and 9.4/8.8/9.8 ns falling, skew 0.36/0.48/0.21 ns, 40/38/41 uA. Offset sigma 2.5 mV
* over 30 mismatch seeds at tt (cmp_tran's triangle run by hand with the kit's mismatch on).
*
* Ports:
*   inp, inn    inputs, CM about 1.0 V (the fda outputs); data +-0.15 V differential
*   out         vddd-level output; drives a sky130_fd_sc_hd__inv_1 input and 100 fF
*   decn        the decision at the vdda level, low while inp > inn (out high): ocl_ota's
*               decision-directed restoration takes it (a few fF of gates and 100 um of wire)
*   ib          10 uA sourced by the bias block into an nfet diode here (pin at about 0.75 V)
*   pwr         1 (vddd level) = on, 0 = power-down: no current, out low, o at vdda; out
*               is held low for about 0.7 us after pwr rises (start-up hold)
*   vdda, vssa  analog supply (preamp, d2s, first inverter)
*   vddd, vssd  digital supply (output driver)
.subckt comparator inp inn out decn ib pwr vdda vssa vddd vssd
* Bias: 4/1 nfet diode at 10 uA; the tail copies it 4x (40 uA).
XMB0 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMT s ib vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
* Input pair, nfet_01v8_lvt 16/1 each (four fingers), weak inversion at 20 uA: area and a
* high gm/I for an offset sigma under 4 mV with the loads (8/1 gave 3.8 mV over 24 seeds);
* V_S about 0.45 V at 1.0 V CM leaves the tail in saturation at ss.
XM1 da inp s vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
XM2 db inn s vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
* Loads: pfet_01v8_lvt diodes 4/2 (W/L = 2, strong inversion: their mismatch is referred to
* the input through gm_p/gm_n, kept low), and cross-coupled pfets 6/2 (alpha = 1.5) for the
* hysteresis.
XMLA da da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMLB db db vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMXA da db vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMXB db da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
* d2s: copies of the diode currents (1:1). da's copy feeds an nfet mirror that sinks from o;
* db's copy sources into o. inp > inn -> da's current wins -> o low -> out high.
XMDA na da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMDB o db vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNA na na vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNB o na vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* First inverter on vdda, small so it loads o little; its pfet is strong enough to put the
* threshold a little above mid-rail, which evens out o's slightly slower fall.
* Devices that are off in power-down and see the full supply have L = 0.25: at L = 0.15 they
* leaked 200 nA at ff, 85 C; their W grows with L to keep the edges as they were.
* It is a NOR with the start-up hold (below): while hold is high, o1 is low and out low.
* The hold pfet is in series on the supply side and wide (R_on about a tenth of XMI1P's),
* so the threshold and the edges stay as they were; the hold nfet adds 1 fF to o1.
XMH1P o1h hold vdda vdda sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 as=1.334 ad=1.334 ps=9.78 pd=9.78
XMI1P o1 o o1h vdda sky130_fd_pr__pfet_01v8 w=2.3 l=0.25 as=0.667 ad=0.667 ps=5.18 pd=5.18
XMI1N o1 o vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 as=0.203 ad=0.203 ps=1.98 pd=1.98
XMH1N o1 hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Start-up hold: out stays low for about 0.7 us after pwr rises, while the bias, the fda's
* common mode and the preamp settle (without it, rx gave a 6 ns pulse on rxd 0.11 us after
* pwr rose, before any data). pwr through R_H = 1 Mohm (res_high_po, 0.35 x 1010 um) onto
* C_H = 1 pF (MIM 22.4 x 22.4 um): tau 1 us, h crosses the inverter's mid-rail threshold
* after 0.7 us. In power-down pwr = 0 discharges h through R_H (1 us): a restart is held as
* well. The inverter is long (L = 1 um) and narrow: h rises slowly, so its crossing current
* stays small and brief. No static current in either state.
XRH pwr h vssa sky130_fd_pr__res_high_po w=0.35 l=1010
XCH h vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMHP hold h vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMHN hold h vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* The decision for ocl_ota: one minimum inverter on vdda from o1, so that o1 sees 1 fF more
* and the wire to the ota hangs on decn.
XMDNP decn o1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDNN decn o1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Driver in the vddd domain: two inverters, fan-out about 3, the last one sized for an inv_1
* input plus 100 fF (edges under 0.5 ns).
XMI2P o2 o1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
XMI2N o2 o1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.05 l=0.25 as=0.305 ad=0.305 ps=2.68 pd=2.68
XMI3P out o2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16
XMI3N out o2 vssd vssd sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2 as=0.522 ad=0.522 ps=4.18 pd=4.18
* Power-down: inverter for pwrb (vdda); tail gate to vssa; da, db and o to vdda (the d2s
* pfets off, o high so out is low); na to vssa. s follows the input gates through the pair
* (a switch on s would conduct through the pair from da and db).
XMPI1 pwrb pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPI2 pwrb pwr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS1 ib pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS2 da pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS3 db pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS4 o pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS5 na pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Cw1 s vssa 3f    $ wire load estimate, dropped once drawn
Cw2 da vssa 3f   $ wire load estimate, dropped once drawn
Cw3 db vssa 3f   $ wire load estimate, dropped once drawn
Cw4 na vssa 2f   $ wire load estimate, dropped once drawn
Cw5 o vssa 2f    $ wire load estimate, dropped once drawn
Cw6 o1 vssa 2f   $ wire load estimate, dropped once drawn
Cw7 o2 vssa 2f   $ wire load estimate, dropped once drawn
Cw8 ib vssa 3f   $ wire load estimate, dropped once drawn
Cw9 pwrb vssa 2f $ wire load estimate, dropped once drawn
Cw10 hold vssa 2f $ wire load estimate, dropped once drawn
Cw11 o1h vssa 1f $ wire load estimate, dropped once drawn
.ends comparator
