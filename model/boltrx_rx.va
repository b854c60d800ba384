// boltrx_rx: behavioural model of the boltrx receiver's signal chain, photocurrent to rxd.
//
// Continuous time only (OpenVAF): every pole is a ddt on an internal node with a unit
// conductance (the integrator's node vi holds C_int), the hysteresis is a tanh latch, nothing
// uses cross, timer, transition, idtmod or absdelay. The equations are the datasheet's:
//
//   TIA input     pd_in sits at v_in (the TIA's virtual ground, r_in); the TIA takes
//                 i_t = I(pd_in) - i_sink, the photocurrent less the sink's.
//   sink          i_sink = gm_sink * (V(vg) - vt_sink): linear in vg, its slope taken at the
//                 working point (12 uA). Its pedestal I0 and the replica's I0 at the dummy
//                 input cancel in tp - tn and are left out.
//   TIA pair      tp = v_t0 - R_T * H(s) * i_t,  tn = v_t0 - R_T * H(s) * i_d,
//                 H(s) = 1 / (1 + s/(w0*q) + s^2/w0^2): R_T with its two poles (natural
//                 frequency f0, quality factor q), fitted with the 0.57 pF photodiode on pd_in,
//                 so the model holds for that photodiode only.
//   dummy path    i_d = c_dum * d(V(pd_ret))/dt: the trimmed array from pd_ret into the dummy
//                 input, which cancels what pd_ret puts through the photodiode into pd_in.
//   fda           op - on = A_fda * (tp - tn) / (1 + s/wp), about v_cm.
//   offset loop   (ocl_ota, slow mode; its slew path lies outside the data's +-0.15 V and is
//                 not modelled) the integrator takes the error less the decided data:
//                   e = V(on) - V(op) - V_dd * HP(d),   HP(d) = d - l,   tau_dd * dl/dt = d - l,
//                   C_int * dvi/dt = Gm * e,
//                 d the decision (below), HP its first-order high-pass (the restoration's
//                 capacitive dividers, time constant tau_dd), V_dd the restoration's level as an
//                 equivalent on - op. The one-stage amplifier adds its excess to the integrator:
//                   vg = (1 - s*tz_ota) / (1 + s/(wo*q_ota) + s^2/wo^2) * vi,   wo = 2*pi*f0_ota,
//                 the zero (right-half plane for tz_ota > 0) being C_int's feed-through from the
//                 summing node to vg, (1 - s*tz_ota)*vi = vi - tz_ota * Gm/C_int * e, and the pole
//                 pair that of vg on C_L closed through C_int: together 16-19 deg of the loop's
//                 phase at its corner (the model bench's fits), which the model needs there.
//   comparator    x = V(on) - V(op) (inp = on); latch tau_l * dy/dt = tanh(k*(x + a*y)) - y,
//                 bistable for k*a = m > 1, trip points at +-hyst/2; its delay as one pole
//                 tau_d * dz/dt = y - z.
//   decision      d = tanh(k_drv * z)^3: +1 while decided on > op, -1 otherwise, as the driver
//                 (the transistors' decn leaves the comparator beside its output). Cubed, so
//                 that it has no small-signal gain at the latch's undecided middle, where the
//                 operating point puts it: an AC analysis holds the linear loop alone, as the
//                 transistors' does with their comparator decided.
//   driver        rxd = V(vddd) * (1 + tanh(k_drv * z)) / 2 through r_out: high for more light.
//
// Ports:
//   pd_in   photodiode anode: the photocurrent enters here (held at v_in)
//   pd_ret  photodiode return (cathode, held at vdda off-macro): draws c_dum*dV/dt, the array
//   tp, tn  TIA outputs (driven, V)      op, on  fda outputs (driven, V)
//   vg      the sink's gate (driven, V)
//   rxd     output, 0..V(vddd) through r_out; vddd, vss: supply and reference
//
// DC: the integrator forces e = 0, and HP(d) = 0 at DC, so V(on) = V(op): the operating point
// is the settled loop at whatever photocurrent flows at t = 0; there the latch sits at its
// middle (y = 0, rxd = vddd/2, d = 0) until its input moves.
// Parameters: the defaults are the model bench's fit at tt; python3 -m boltrx.model fits
// r_t, f0, q, gm_sink, a_fda, fp_fda, gm_ota, c_int, tz_ota, f0_ota, q_ota, v_dd, tau_dd, hyst
// and tau_d at each corner from block simulations of the transistors and writes them on the
// .model line.

`include "disciplines.vams"
`include "constants.vams"

module boltrx_rx(pd_in, pd_ret, tp, tn, op, on, vg, rxd, vddd, vss);
    inout pd_in, pd_ret, vddd, vss;
    output tp, tn, op, on, vg, rxd;
    electrical pd_in, pd_ret, tp, tn, op, on, vg, rxd, vddd, vss;
    electrical ys, zs, yd, zd, od, y, z, vi, ga, gb, dl;

    // TIA pair and sink
    parameter real r_in = 10.0 from (0:inf);          // input resistance of the virtual ground, ohm
    parameter real v_in = 0.69 from [0:2];            // pd_in level, V
    parameter real v_t0 = 0.91 from [0:2];            // TIA output level (tp = tn settled), V
    parameter real r_t = 100e3 from (0:inf);          // transimpedance R_T, ohm
    parameter real f0 = 59e6 from (0:inf);            // natural frequency of the TIA's two poles, Hz
    parameter real q = 0.36 from (0:inf);             // their quality factor
    parameter real c_dum = 0.58e-12 from [0:inf);     // dummy array, F (0.46 pF + 30 fF x code 4)
    parameter real gm_sink = 54e-6 from (0:inf);      // sink transconductance, S
    parameter real vt_sink = 0.565 from [0:2];        // vg where the sink carries only its I0, V
    // fda
    parameter real a_fda = 10.5 from (0:inf);         // differential gain, V/V
    parameter real fp_fda = 65e6 from (0:inf);        // its pole, Hz
    parameter real v_cm = 1.0 from [0:2];             // output common mode, V
    // offset loop (slow mode)
    parameter real gm_ota = 825e-9 from (0:inf);      // ocl_ota Gm, S
    parameter real c_int = 10.3e-12 from (0:inf);     // its integrating capacitor, F
    parameter real tz_ota = 30e-9;                    // the integrator's zero as a time, s (> 0: right half plane)
    parameter real f0_ota = 12e6 from (0:inf);        // natural frequency of the amplifier's pole pair, Hz
    parameter real q_ota = 0.6 from (0:inf);          // their quality factor
    parameter real v_dd = 0.136 from [0:inf);         // the restoration's level, V of on - op
    parameter real tau_dd = 3.0e-6 from (0:inf);      // its high-pass time constant, s
    // comparator and driver
    parameter real hyst = 32e-3 from (0:inf);         // full width of the hysteresis, V
    parameter real m_latch = 10 from (1:inf);         // latch loop gain k*a
    parameter real tau_l = 0.5e-9 from (0:inf);       // latch time constant, s
    parameter real tau_d = 11.2e-9 from (0:inf);      // delay pole, s
    parameter real k_drv = 20 from (0:inf);           // driver sharpness
    parameter real r_out = 500 from (0:inf);          // driver output resistance, ohm

    real w0, wp, wo, it, id, xs, xd, x, ys_, a, k, fold, dz, d, e;

    analog begin
        w0 = 2 * `M_PI * f0;
        wp = 2 * `M_PI * fp_fda;
        wo = 2 * `M_PI * f0_ota;
        // latch: fold of y = tanh(k*(x + a*y)) at y* = sqrt(1 - 1/m) lies at
        // x = +-(a*y* - atanh(y*)/k); a is chosen so that this equals hyst/2.
        ys_ = sqrt(1 - 1 / m_latch);
        fold = ys_ - 0.5 * ln((1 + ys_) / (1 - ys_)) / m_latch;
        a = hyst / 2 / fold;
        k = m_latch / a;

        // TIA input: virtual ground, sink from pd_in to vss
        I(pd_in, vss) <+ (V(pd_in, vss) - v_in) / r_in;
        I(pd_in, vss) <+ gm_sink * (V(vg, vss) - vt_sink);
        it = (V(pd_in, vss) - v_in) / r_in;
        // dummy path: the array from pd_ret into the dummy input (held at v_in)
        I(pd_ret, vss) <+ c_dum * ddt(V(pd_ret, vss));
        id = c_dum * ddt(V(pd_ret, vss));

        // TIA pair: x'' / w0^2 + x' / (w0*q) + x = R_T * i, with zs = x' / w0
        xs = r_t * it;
        I(ys) <+ ddt(V(ys)) / w0 - V(zs);
        I(zs) <+ ddt(V(zs)) / w0 + V(zs) / q + V(ys) - xs;
        xd = r_t * id;
        I(yd) <+ ddt(V(yd)) / w0 - V(zd);
        I(zd) <+ ddt(V(zd)) / w0 + V(zd) / q + V(yd) - xd;
        V(tp, vss) <+ v_t0 - V(ys);
        V(tn, vss) <+ v_t0 - V(yd);

        // fda: one pole
        I(od) <+ V(od) + ddt(V(od)) / wp - a_fda * V(tp, tn);
        V(op, vss) <+ v_cm + V(od) / 2;
        V(on, vss) <+ v_cm - V(od) / 2;

        // comparator: tanh latch with hysteresis, then the delay pole
        x = V(on, op);
        I(y) <+ V(y) + tau_l * ddt(V(y)) - tanh(k * (x + a * V(y)));
        I(z) <+ V(z) + tau_d * ddt(V(z)) - V(y);

        // decision, cubed (no small-signal gain at the undecided middle), and its low-pass l
        dz = tanh(k_drv * V(z));
        d = dz * dz * dz;
        I(dl) <+ V(dl) + tau_dd * ddt(V(dl)) - d;

        // offset loop: Gm*e into C_int on vi, then the amplifier's zero and pole pair to vg
        e = V(on, op) - v_dd * (d - V(dl));
        I(vi) <+ c_int * ddt(V(vi)) - gm_ota * e;
        I(ga) <+ ddt(V(ga)) / wo - V(gb);
        I(gb) <+ ddt(V(gb)) / wo + V(gb) / q_ota + V(ga) - (V(vi) - tz_ota * gm_ota / c_int * e);
        V(vg, vss) <+ V(ga);

        // driver to vddd
        I(rxd, vss) <+ (V(rxd, vss) - V(vddd, vss) * (1 + tanh(k_drv * V(z))) / 2) / r_out;
    end
endmodule
