* Test input for scripts/seq_netlist.py: a made-up cell library in the form of a kit's SPICE.
* The flop's ports are in an unusual order (D before CLK, VNB before VGND, VPB last of the
* supplies), so that the generator is seen to take the order from here.
.subckt tiny__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB nmos_test w=0.65 l=0.15
X1 VPWR A Y VPB pmos_test w=1 l=0.15
.ends

.subckt tiny__dff_1 D CLK VNB VGND VPWR VPB Q Q_N
X0 VGND D Q VNB nmos_test w=0.42 l=0.15
.ends

.subckt tiny__fill_1 VGND VNB VPB VPWR
.ends

.subckt tiny__tap_1 VGND VPWR
.ends

.subckt tiny__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB pmos_test w=0.87 l=0.59
X1 VGND VPWR VGND VNB nmos_test w=0.55 l=0.59
.ends
