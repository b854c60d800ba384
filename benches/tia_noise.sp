tia_noise: input-referred noise of the core with the offset loop closed, 10 kHz to 10 MHz
* Measures: in_rms_na, the input-referred noise at the comparator's input, v(on,op) (the fda's
* outputs), with the pd_in current source as input, integrated over 10 kHz-10 MHz (nA rms).
* The photocurrent's shot noise is excluded (the source is ideal); the photodiode's 100 Mohm is
* counted. Why the fda's outputs and not the TIAs' (tp, tn): below the loop's corner (about
* 0.76 MHz) the loop writes the noise of what follows the TIAs (the fda, the ota's input) into
* the sink's current to hold op - on, so it shows at tp - tn though the comparator never sees it,
* and referred through the loop's high-passed gain it grows as 1/f down to 10 kHz: 9.2 nA at
* tp - tn against 7.1 nA at op - on at tt (a design run on the first cut of the fast loop; the fda
* alone 5.9 nA at tp - tn, 0.8 at op - on). With the old 35 kHz loop both read the same.
* Netlist and loads: core_fixture_loop of benches/core_fixture.inc (the core as extracted from
* its layout, capacitance only, with tia_ac's surroundings), whose vg is the receiver's: the
* offset loop closed on transistors, core -> fda -> ocl_ota (slow mode, on) -> vg -> the sink,
* at 10 uA of background. So the ota's noise at vg is in the figure, reaching pd_in through the
* sink, and the figure stays input-referred: a source at pd_in is high-passed by the loop as
* the data is, and so is the core's own noise. tia_ac keeps vg's stand-in (core_fixture).
* Operating point: the settled loop, printed on the check line (the fixture holds the ota's
* decision input high: no comparator, no data; the restoration is high-passed, so a held
* decision adds nothing at DC). If op - on is beyond 5 mV or vg outside the ota's receiving
* range 0.46-0.92 V, the loop has not settled: in_rms_na is not printed and the run fails.
* The integral is taken here from the spectrum (trapezoids over 50 points a decade); the
* check line prints ngspice's own integrated total beside it (they agree within 0.1 % at tt).
* Check: the poly resistors must make noise (kit models that mark them noiseless would
* pass this bench silently low): a lone res_high_po of R_F's size must give its thermal
* noise sqrt(4kTR) within -25/+30 % (300 K), or in_rms_na is not printed and the run fails. (The
* extracted core's devices are renumbered, so R_F is not probed by name.)
* Figures (signoff sim, this deck): 6.65 / 5.48 / 7.90 nA rms at tt / ss / ff (the old loop, at
* tp - tn: 6.60 / 5.34 / 8.03). At tt, of 7.06 nA before the ota's mirrors were made quieter:
* the core's transistors 3.2 nA, the ota 4.5 nA (its pair 3.3, its nfet mirror 2.2, its pfet
* diodes and copies 2.1), the fda 0.8 nA; read from ngspice's noise of each device in this
* circuit's .noise (a design run, not a bench).

.include spice/core.sp
.include benches/core_fixture.inc

XF tp tn core_fixture_loop

* The check: a lone res_high_po of R_F's size, fed by 1 A of AC (its impedance is then |v|).
XRC rc 0 0 sky130_fd_pr__res_high_po w=0.35 l=101
ICK 0 rc dc 0 ac 1

.control
set num_threads=1
* the loop's operating point: settled when op - on sits at the ota's offset and vg inside
* its receiving range. Found by ngspice's transient op alone (60 us of the powered circuit), as
* the trim search and psr find theirs, so that no Newton search from scratch decides which state
* the loop is in (the old loop had a second DC solution that such a search could land on).
optran 0 0 0 100n 60u 0
op
let vg_v = v(xf.vg)
let dop_mv = (v(xf.op) - v(xf.on)) * 1e3
set vg_op = "$&vg_v"
set dop_op = "$&dop_mv"
* the core's input-referred noise, kept in a variable across the check's analyses
noise v(xf.on,xf.op) i.xf.iph dec 50 10k 10meg 1
setplot previous
* the spectrum itself, for the datasheet's noise density plot (doc/plots.py)
write tia_noise.raw inoise_spectrum
let ni = integ(inoise_spectrum^2)
let last = length(ni) - 1
let in_na = sqrt(ni[last]) * 1e9
set in_rms = "$&in_na"
setplot next
let tot_na = inoise_total * 1e9
set tot = "$&tot_na"
* the check: the lone resistor's noise density against sqrt(4kTR) at 300 K (the corners'
* -40 to 85 C move that by -12 to +9 %)
noise v(rc) ick dec 1 1meg 10meg 1
setplot previous
let vn = onoise_spectrum[0]
set vn_r = "$&vn"
ac lin 1 1meg 1meg
let r_ohm = mag(v(rc))
let ratio = $vn_r / sqrt(4 * 1.380649e-23 * 300 * r_ohm)
echo "check: the loop's operating point: vg $vg_op V, op - on $dop_op mV"
echo "check: ngspice's integrated total inoise_total $tot nA rms; a lone res_high_po of $&r_ohm ohm makes $&ratio of the thermal noise of 300 K"
let vg_chk = $vg_op
let dop_chk = abs($dop_op)
if dop_chk > 5 or vg_chk < 0.46 or vg_chk > 0.92
  echo "error: the offset loop has not settled at the operating point (op - on beyond 5 mV or vg outside 0.46-0.92 V); no figure"
else
  if ratio > 0.75 and ratio < 1.3
    echo "in_rms_na = $in_rms"
  else
    echo "error: poly resistors make no noise (or not their thermal noise); no figure"
  end
end
.endc
.end
