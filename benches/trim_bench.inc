* Trim search bench (read by python3 -m boltrx.trim, which adds the models, the netlist and the
* sweep): the whole receiver receiving 10 uA of background in slow mode, its AC sources off
* until the sweep turns one on. pwr and fast are held through 1 kohm at the logic levels the
* sequencer gives while receiving (pwr = 1, fast = 0).
* Netlist: spice/boltrx.sp, every leaf block as its schematic; loads: receiver_env.inc.
.include benches/receiver_env.inc
Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Vpw pws 0 {vddd}
Rpw pws pwr 1k
Vfa fas 0 0
Rfa fas fast 1k
Ibg pd_ret pd_in dc 10u
Iac pd_ret pd_in dc 0 ac 0
