* Trim procedure on rxd (read by python3 -m boltrx.trim_rxd, which adds the models, the
* netlist, the code and the .tran): the whole receiver on 10 uA of background with no data and
* the seeded noise current of rx, while a 1 MHz disturbance on pd_ret grows from 5 mV at 15 us
* by a factor of 80 over 30 us (ret_theta = -ln(80)/30 us). The loop wakes as the sequencer
* runs it with its clock stopped once pwr has risen (the datasheet's procedure): pwr at 0.2 us
* and fast held, so the loop stays in its fast mode, where the decision-directed restoration
* is off (with no data it would hold rxd like a hysteresis); bench sources through kit buffers.
* Netlist: spice/boltrx.sp, every leaf block as its schematic; loads: receiver_env.inc.
.include benches/receiver_env.inc
.param ret_va=5m ret_td=15u ret_theta=-1.4607e5
Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Vpw pws 0 pwl(0 0 0.2u 0 0.2005u {vddd})
XBP pws 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
XBF vddd 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2
Ibg pd_ret pd_in dc 10u
.param in_circ=5.3n ibg=10u dt_n=10n
.param s_n={in_circ*in_circ/10e6 + 2*1.602e-19*ibg}
.param sig_n={sqrt(s_n/(2*dt_n))}
Inz pd_ret pd_in dc 0 trrandom(2 {dt_n} 0 {sig_n} 0)
.save v(rxd) v(pd_ret)
