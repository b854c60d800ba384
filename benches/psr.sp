boltrx psr: supply rejection, ripple on vdda referred to the signal input
* Measures: psr_na_per_mv, the ripple on vdda referred to pd_in, worst over 100 kHz-10 MHz and
*   over two cases, vdda alone (psr_vdda_na_per_mv) and vdda with pd_ret in phase
*   (psr_ret_na_per_mv: pd_ret is held at vdda off-macro, so its ripple arrives with vdda's),
*   by python3 -m boltrx.measure psr from the raw files this deck writes. The ripple's
*   v(op,on) is referred to pd_in through the same path's photocurrent response:
*   psr = |v(op,on)|_ripple / |v(op,on)|_photocurrent, in A/V, printed in nA/mV (1 A/V =
*   1e6 nA/mV): the photocurrent at pd_in that gives the output that 1 mV of ripple gives.
* Path: ripple on vdda reaches the signal input mainly through the offset loop's output, the
*   sink's gate vg (ocl_ota's output is referred to vssa and held by C_L; before it was, vg
*   followed vdda above the loop amplifier's pole and this bench read 42 / 36 / 53 nA/mV), and
*   pd_ret's through the photodiode's 0.57 pF less the dummy array's trimmed capacitance.
* Netlist: spice/boltrx.sp (the top cell boltrx, the offset loop closed on transistors), every
*   leaf block as its schematic and the core as extracted; pwr and fast from DC sources through
*   1 kohm at the levels the sequencer gives while receiving (pwr = 1, fast = 0: slow mode), as
*   benches/ocl_loop.sp drives them. Loads: receiver_env.inc (vdda from its source sup_a through
*   1 ohm, pd_ret from its own source sup_r through 1 ohm, ibias from its own supply sup_b,
*   which carries no ripple).
* Stimulus: 10 uA of background. First the trim, as the datasheet's procedure sets it on a die:
*   1 V at 1 MHz on pd_ret's source alone at each of the 8 codes, and the code with the least
*   |v(op,on)| kept (its line in the log); then three AC runs at that code, 40 points a decade
*   from 100 kHz to 10 MHz: (a) 1 V on vdda's source Vsa alone; (b) 1 V on Vsa and on pd_ret's
*   source Vret, in phase; (c) 1 A on the photocurrent Iph (the reference).
* Operating point: the loop's DC problem has a second solution (op - on near -0.85 V, the slew
*   path's current into the integrator's summing node through R_s alone), so it is found as
*   boltrx/trim.py finds it, by ngspice's transient op alone (60 us of the powered circuit,
*   no Newton from scratch), and checked before any AC as there and in benches/ocl_loop.sp:
*   |op - on| <= 5 mV and vg within 0.46-0.92 V. An unsettled loop runs no AC and writes no
*   raw file: the deck says why and exits 1, and no figure is printed. Each AC analysis finds
*   its own operating point by the same transient op; each raw file carries the checked state
*   (op_vg in V, op_dop_mv in mV) for the post script to check again.
* Figures (signoff sim psr at tt / ss / ff, ocl_ota with its output referred to vssa):
*   psr_na_per_mv 0.68 / 0.71 / 0.81 nA/mV, at trimmed codes 3 / 1 / 6, each the top of the
*   band (10 MHz); at 1 MHz about 0.1 nA/mV. At the fixed code 3, pd_ret's ripple left 4.6 and
*   3.8 nA/mV at ss and ff (the untrimmed photodiode current).
.include spice/core.sp
.include spice/boltrx.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Vpw pws 0 {vddd}
Rpw pws pwr 1k
Vfa fas 0 0
Rfa fas fast 1k
* the photocurrent: the background, and the reference's AC (off until case (c))
Iph pd_ret pd_in dc 10u ac 0

.control
set num_threads=1
optran 0 0 0 100n 60u 0
* The trim first: pd_ret's ripple reaches pd_in through the photodiode's 0.57 pF, which the
* dummy array cancels only at the die's trimmed code (the datasheet's procedure). So, as the
* trim search does, 1 V at 1 MHz on pd_ret's source alone for each code, and the code with the
* least |v(op,on)| is kept for the three runs below (each code's operating point by the same
* transient op; the code set through the bench's parameters, then reset).
alter @vsa[acmag] = 0
alter @iph[acmag] = 0
let best = 1e9
let best_code = -1
let code = 0
while code < 8
  let b2 = floor(code / 4)
  let b1 = floor(code / 2) - 2 * b2
  let b0 = code - 2 * floor(code / 2)
  alterparam tcode2 = $&b2
  alterparam tcode1 = $&b1
  alterparam tcode0 = $&b0
  reset
  alter @vsa[acmag] = 0
  alter @iph[acmag] = 0
  alter @vret[acmag] = 1
  ac lin 1 1meg 1meg
  let r = mag(v(xrx.op) - v(xrx.on))
  if r < best
    let best = r
    let best_code = code
  end
  setplot const
  let code = code + 1
end
let bc2 = floor(best_code / 4)
let bc1 = floor(best_code / 2) - 2 * bc2
let bc0 = best_code - 2 * floor(best_code / 2)
echo "psr: trimmed code $&best_code (the least pd_ret ripple at op - on at 1 MHz)"
alterparam tcode2 = $&bc2
alterparam tcode1 = $&bc1
alterparam tcode0 = $&bc0
reset
op
let psr_vg = v(xrx.vg)
let psr_dop = (v(xrx.op) - v(xrx.on)) * 1e3
echo "check: the operating point: vg $&psr_vg V, op - on $&psr_dop mV"
set psr_vg_op = "$&psr_vg"
set psr_dop_op = "$&psr_dop"
if abs(psr_dop) > 5 or psr_vg < 0.46 or psr_vg > 0.92
  echo "error: psr: the offset loop has not settled at the operating point (|op - on| over 5 mV or vg outside 0.46-0.92 V): no AC run, no figure"
  quit 1
end
* (a) vdda alone
alter @vsa[acmag] = 1
alter @vret[acmag] = 0
alter @iph[acmag] = 0
ac dec 40 100k 10meg
let op_vg = 0 * real(frequency) + $psr_vg_op
let op_dop_mv = 0 * real(frequency) + $psr_dop_op
write psr_vdda.raw v(xrx.op) v(xrx.on) op_vg op_dop_mv
* (b) vdda and pd_ret together, in phase
alter @vret[acmag] = 1
ac dec 40 100k 10meg
let op_vg = 0 * real(frequency) + $psr_vg_op
let op_dop_mv = 0 * real(frequency) + $psr_dop_op
write psr_ret.raw v(xrx.op) v(xrx.on) op_vg op_dop_mv
* (c) the reference: 1 A on the photocurrent, the supplies quiet
alter @vsa[acmag] = 0
alter @vret[acmag] = 0
alter @iph[acmag] = 1
ac dec 40 100k 10meg
let op_vg = 0 * real(frequency) + $psr_vg_op
let op_dop_mv = 0 * real(frequency) + $psr_dop_op
write psr_iph.raw v(xrx.op) v(xrx.on) op_vg op_dop_mv
.endc
.end
