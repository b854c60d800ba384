boltrx ocl_loop: the offset cancellation loop's gain at vg, slow and fast mode, and its corners with data
* Measures: pm_slow_deg, pm_fast_deg (phase margin at the unity-gain frequency), fhp_slow_khz,
*   fhp_fast_khz (that frequency: the loop's high-pass corner for the data); and, with
*   data present (the rx pattern), fhp_data_fast_khz and fhp_data_slow_khz: the corner from
*   vg's settling after a 120 nA step of the background in each mode, by
*   python3 -m boltrx.measure loop from the raw file this deck writes. A loop whose ota slews on
*   the data (integrating the sign of its error) would settle linearly and much slower.
* Method: Middlebrook voltage injection in series with vg between the ota's output (the
*   integrating node, high impedance on C_int) and the sink's gate (a small capacitance), so
*   T = -v(vgo)/v(vgs). Operating point: 10 uA background (the pattern's level at t = 0),
*   slow or fast mode. The transient wakes from power-down at 0.5 us with data present, in fast
*   mode until 25 us; the step (+120 nA at 15 us, removed at 28 us in slow mode) keeps op - on
*   inside the slew window with the data (0.12 + 0.15 V < 0.3 V).
* Netlist: the blocks of spice/boltrx.sp wired as there, with the probe in the vg wire; every
*   leaf block as its schematic; wire loads as in spice/boltrx.sp. Loads: receiver_env.inc.
.include spice/core.sp
.include benches/receiver_env.inc
.include benches/rx_pattern.sp

Xbias ibias pwr ibp i0 ib_fda ib_cmp ib_ota vdda 0 bias
Xcore pd_in pd_ret tp tn vgs trim2 trim1 trim0 ibp i0 pwr vdda 0 core
Xfda  tp tn op on ib_fda pwr vdda 0 fda
Xota  on op vgo fast decn ib_ota pwr vdda 0 ocl_ota
Xcmp  on op rxd decn ib_cmp pwr vdda 0 vddd 0 comparator
Vinj  vgs vgo dc 0 ac 1
Cw_tp tp 0 10f
Cw_tn tn 0 10f
Cw_op op 0 10f
Cw_on on 0 10f
Cw_vg vgo 0 15f
Cw_dec decn 0 10f
Cw_ibp ibp 0 20f
Cw_i0 i0 0 20f
Cw_ibf ib_fda 0 20f
Cw_ibc ib_cmp 0 20f
Cw_ibo ib_ota 0 20f

* pwr and fast through 1 kohm: pwr is on from t = 0 while pw0 = 1 (AC runs); with pw0 = 0 it
* rises at 0.5 us (the transient). fast is fast_on until 25 us, then fast_after.
.param pw0=1 fast_on=0 fast_after=0
Vpw pws 0 pulse({vddd*pw0} {vddd} 0.5u 0.5n 0.5n 1 2)
Rpw pws pwr 1k
Vfa fas 0 pwl(0 {vddd*fast_on} 25u {vddd*fast_on} 25.0005u {vddd*fast_after})
Rfa fas fast 1k
* Photocurrent: the rx pattern (10 uA background and 0.3 uA pp of data), and the step through
* the ammeter Vstp.
Xph pd_in pd_ret rx_photocurrent
Istp pd_ret stp pwl(0 0 15u 0 15.01u 120n 28u 120n 28.01u 0)
Vstp stp pd_in 0

.control
set num_threads=1
* slow mode. The operating point first, checked: the loop's DC problem has a second solution
* (op - on near -0.85 V, the slew path's current into X through R_s alone; boltrx/trim.py),
* and a loop gain taken there would mean nothing. Settled: |op - on| <= 5 mV, vg in 0.46-0.92 V.
op
let dop_s = abs(v(op) - v(on)) * 1e3
let vg_s = v(vgo)
echo "check: slow mode's operating point: vg $&vg_s V, |op - on| $&dop_s mV"
set dop_s_op = "$&dop_s"
set vg_s_op = "$&vg_s"
ac dec 40 10 100meg
let dop_s = $dop_s_op
let vg_s = $vg_s_op
let t = -v(vgo)/v(vgs)
let tm = mag(t)
let tph = 180/pi*cph(t)
meas ac phl_slow find tph at=100
meas ac fhp_s when tm=1 fall=1
meas ac ph_s find tph at=fhp_s
let pm_slow = 180 + ph_s
let fhs = fhp_s/1e3
if dop_s > 5 or vg_s < 0.46 or vg_s > 0.92
  echo "error: the loop is not settled at slow mode's operating point; no figure"
else
  if phl_slow < 0
    echo "pm_slow_deg = $&pm_slow"
    echo "fhp_slow_khz = $&fhs"
  else
    echo "ocl_loop: positive feedback in slow mode (low-frequency phase $&phl_slow deg)"
  end
end
* fast mode
alterparam fast_on=1
alterparam fast_after=1
reset
op
let dop_f = abs(v(op) - v(on)) * 1e3
let vg_f = v(vgo)
echo "check: fast mode's operating point: vg $&vg_f V, |op - on| $&dop_f mV"
set dop_f_op = "$&dop_f"
set vg_f_op = "$&vg_f"
ac dec 40 10 100meg
let dop_f = $dop_f_op
let vg_f = $vg_f_op
let t = -v(vgo)/v(vgs)
let tm = mag(t)
let tph = 180/pi*cph(t)
meas ac phl_fast find tph at=100
meas ac fhp_f when tm=1 fall=1
meas ac ph_f find tph at=fhp_f
let pm_fast = 180 + ph_f
let fhf = fhp_f/1e3
if dop_f > 5 or vg_f < 0.46 or vg_f > 0.92
  echo "error: the loop is not settled at fast mode's operating point; no figure"
else
  if phl_fast < 0
    echo "pm_fast_deg = $&pm_fast"
    echo "fhp_fast_khz = $&fhf"
  else
    echo "ocl_loop: positive feedback in fast mode (low-frequency phase $&phl_fast deg)"
  end
end
* from power-down with data present: the wake, then the steps
alterparam fast_on=1
alterparam fast_after=0
alterparam pw0=0
reset
tran 2n 45u 0 10n
write ocl_data.raw v(vgo) i(vstp)
.endc
.end
