tia_ac: core transimpedance tp-tn, photodiode model, sink at 10 uA background
* The same deck is the bench core_ac of the core's own configuration (signoff/core.toml),
* whose post script (layout/netcaps.py) adds the extracted capacitance of the core's inputs
* and of C_F's nets. spice/fda.sp is included for that configuration, where the fda is no
* cell; in the receiver's configuration signoff supplies the fda and drops this copy.
* Measures: bw_mhz (-3 dB of v(tp,tn) against its 100 kHz level), rt_kohm (|v(tp,tn)| per
* amp at 100 kHz), peak_db (peaking above the 100 kHz level, 0 if none).
* Netlist: the core as extracted from its layout (capacitance only; its schematic with
* --schematic), in benches/core_fixture.inc: photodiode 0.57 pF + 100 Mohm + a current
* source (10 uA background, AC 1 A) into pd_in; tp and tn loaded by the fda (its outputs by
* 60 fF each); vg from a diode of the sink cell at 12 uA behind a low-pass; ibp and i0
* through kit mirrors; trim code 3; supplies and pd_ret through 1 ohm.

.include spice/core.sp
.include spice/fda.sp
.include benches/core_fixture.inc

XF tp tn core_fixture

.save v(tp) v(tn)
.control
set num_threads=1
ac dec 50 10k 1g
let z = mag(v(tp) - v(tn))
meas ac z0 find z at=100k
let zn = z / z0
meas ac zmax max zn from=100k to=1g
meas ac f3 when zn=0.70711 fall=1
let rt_kohm = z0 / 1e3
let bw_mhz = f3 / 1e6
let peak_db = 20 * log10(zmax)
print rt_kohm bw_mhz peak_db
write tia_ac.raw v(tp) v(tn)
.endc
.end
