// boltrx_rx: behavioural model of the boltrx receiver's signal chain, photocurrent to rxd.
//
// Continuous time only (OpenVAF): every pole is a ddt on an internal node with a unit
// conductance, the hysteresis is a tanh latch, nothing uses cross, timer, transition, idtmod
// or absdelay. The equations are the datasheet's:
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
//   offset loop   C_int * dV(vg)/dt = Gm * (V(on) - V(op))   (ocl_ota, slow mode, linear part;
//                 its slew path lies outside the data's +-0.15 V and is not modelled).
//   comparator    x = V(on) - V(op) (inp = on); latch tau_l * dy/dt = tanh(k*(x + a*y)) - y,
//                 bistable for k*a = m > 1, trip points at +-hyst/2; its delay as one pole
//                 tau_d * dz/dt = y - z.
//   driver        rxd = V(vddd) * (1 + tanh(k_drv * z)) / 2 through r_out: high for more light.
//
// Ports:
//   pd_in   photodiode anode: the photocurrent enters here (held at v_in)
//   pd_ret  photodiode return (cathode, held at vdda off-macro): draws c_dum*dV/dt, the array
//   tp, tn  TIA outputs (driven, V)      op, on  fda outputs (driven, V)
//   vg      the sink's gate, on C_int inside the model (leave it unloaded)
//   rxd     output, 0..V(vddd) through r_out; vddd, vss: supply and reference
//
// DC: the integrator forces V(on) = V(op), so the operating point is the settled loop at
// whatever photocurrent flows at t = 0; there the latch sits at its middle (y = 0,
// rxd = vddd/2) until its input moves.
// Parameters: the defaults are the model bench's fit at tt; python3 -m boltrx.model fits
// r_t, f0, q, gm_sink, a_fda, fp_fda, gm_ota, c_int, hyst and tau_d at each corner from block
// simulations of the transistors and writes them on the .model line.

`include "disciplines.vams"
`include "constants.vams"

module boltrx_rx(pd_in, pd_ret, tp, tn, op, on, vg, rxd, vddd, vss);
    inout pd_in, pd_ret, vddd, vss;
    output tp, tn, op, on, vg, rxd;
    electrical pd_in, pd_ret, tp, tn, op, on, vg, rxd, vddd, vss;
    electrical ys, zs, yd, zd, od, y, z;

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
    parameter real gm_ota = 78e-9 from (0:inf);       // ocl_ota Gm, S
    parameter real c_int = 20e-12 from (0:inf);       // its integrating capacitor, F
    // comparator and driver
    parameter real hyst = 32e-3 from (0:inf);         // full width of the hysteresis, V
    parameter real m_latch = 10 from (1:inf);         // latch loop gain k*a
    parameter real tau_l = 0.5e-9 from (0:inf);       // latch time constant, s
    parameter real tau_d = 11.2e-9 from (0:inf);      // delay pole, s
    parameter real k_drv = 20 from (0:inf);           // driver sharpness
    parameter real r_out = 500 from (0:inf);          // driver output resistance, ohm

    real w0, wp, it, id, xs, xd, x, ys_, a, k, fold;

    analog begin
        w0 = 2 * `M_PI * f0;
        wp = 2 * `M_PI * fp_fda;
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

        // offset loop: current Gm*(on - op) into C_int on vg
        I(vg, vss) <+ c_int * ddt(V(vg, vss)) - gm_ota * V(on, op);

        // comparator: tanh latch with hysteresis, then the delay pole
        x = V(on, op);
        I(y) <+ V(y) + tau_l * ddt(V(y)) - tanh(k * (x + a * V(y)));
        I(z) <+ V(z) + tau_d * ddt(V(z)) - V(y);

        // driver to vddd
        I(rxd, vss) <+ (V(rxd, vss) - V(vddd, vss) * (1 + tanh(k_drv * V(z))) / 2) / r_out;
    end
endmodule
