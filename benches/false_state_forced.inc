* The offset loop's false state, forced: included by benches/false_state.sp's control block into
* its own netlist at start = 1 (parameters vg_false, op_false, on_false from that deck).
* - .nodeset at the state that the old loop held (vg, and op and on about the fda outputs'
*   common mode): the op command starts its Newton iterations there and then releases them; it
*   can land on the state only where it is a DC solution, and need not even then (see the deck);
* - .ic on vg alone: the transient's operating point holds vg at vg_false (every other node at
*   its DC value under that hold: the sink then takes less than the background, and op - on
*   goes to the fda's negative limit at the corner), and releases it at t = 0.
.nodeset v(xrx.vg)={vg_false} v(xrx.op)={op_false} v(xrx.on)={on_false}
.ic v(xrx.vg)={vg_false}
* the deck checks that this file was read at start = 1 and only then
.param forced=1
