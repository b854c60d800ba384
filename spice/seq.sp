* seq: the module seq of rtl/seq.sv as routed by the stock flow, in the kit's standard cells.
* GENERATED FILE: do not edit by hand; make it again with the command below.
* Made by: python3 scripts/seq_netlist.py build/seq_flow/orfs/results/sky130hd/seq/base -o spice/seq.sp
* From the flow run in build/seq_flow/orfs/results/sky130hd/seq/base:
*   6_final.v sha256 c4adeb825b0d2ed2e3f22e9b8fbdb8e0cd46dc9580766d808a32fba7c9d4144e
*   6_final.def sha256 7657fa6e3eeea44f0c228a0e03a1b946d750523b61dce7fcfcfbf91a146ae2a3
*   6_final.spef sha256 1f2dd7ea2c714fea807154b98b049a1dfe6c438236b29555778aa3b7f19d32bb (less its *DATE line; dated 02:36:18 Monday December 21, 2026)
* RTL: rtl/seq.sv sha256 900f63cc153931011a36054a7457f1bfe2bb4ca87478ad26e58951090afba918
* Cells: the kit's SPICE in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice, ports in its .subckt order; VPWR and VPB on vpwr,
* VGND and VNB on vgnd. Unconnected outputs on nodes nc_INSTANCE_PIN.
* Instances: 45 logic, 259 fill, 30 tap. Wires: 47 nets, each its total capacitance from the SPEF lumped to vgnd.
.subckt seq clk en pwr fast vpwr vgnd
X_29_ count_1_ vgnd vgnd vpwr vpwr _00_ sky130_fd_sc_hd__inv_1
X_30_ count_1_ count_2_ net3 net2 vgnd vgnd vpwr vpwr _12_ sky130_fd_sc_hd__nand4_1
X_31_ count_3_ count_4_ count_0_ vgnd vgnd vpwr vpwr _13_ sky130_fd_sc_hd__nand3_1
X_32_ _12_ _13_ vgnd vgnd vpwr vpwr _14_ sky130_fd_sc_hd__nor2_1
X_33_ count_5_ _14_ vgnd vgnd vpwr vpwr _04_ sky130_fd_sc_hd__xor2_1
X_34_ _03_ net3 net2 vgnd vgnd vpwr vpwr _15_ sky130_fd_sc_hd__and3_1
X_35_ count_3_ count_2_ _15_ vgnd vgnd vpwr vpwr _16_ sky130_fd_sc_hd__nand3_1
X_36_ count_4_ _16_ vgnd vgnd vpwr vpwr _05_ sky130_fd_sc_hd__xnor2_1
X_37_ count_0_ vgnd vgnd vpwr vpwr _17_ sky130_fd_sc_hd__inv_1
X_38_ _17_ _12_ vgnd vgnd vpwr vpwr _18_ sky130_fd_sc_hd__nor2_1
X_39_ count_3_ _18_ vgnd vgnd vpwr vpwr _06_ sky130_fd_sc_hd__xor2_1
X_40_ count_2_ vgnd vgnd vpwr vpwr _19_ sky130_fd_sc_hd__inv_1
X_41_ count_3_ _01_ count_4_ count_6_ vgnd vgnd vpwr vpwr _20_ sky130_fd_sc_hd__nand4_2
X_42_ count_5_ _20_ _15_ _19_ vgnd vgnd vpwr vpwr _21_ sky130_fd_sc_hd__o211ai_1
X_43_ _19_ _15_ _21_ vgnd vgnd vpwr vpwr _07_ sky130_fd_sc_hd__o21ai_0
X_44_ net3 net2 vgnd vgnd vpwr vpwr _22_ sky130_fd_sc_hd__and2_1
X_45_ count_5_ count_2_ _20_ _22_ vgnd vgnd vpwr vpwr _23_ sky130_fd_sc_hd__o31a_1
X_46_ _00_ _02_ _23_ vgnd vgnd vpwr vpwr _08_ sky130_fd_sc_hd__mux2i_1
X_47_ _17_ _23_ vgnd vgnd vpwr vpwr _09_ sky130_fd_sc_hd__xnor2_1
X_48_ count_5_ count_2_ _20_ vgnd vgnd vpwr vpwr _24_ sky130_fd_sc_hd__nor3_1
X_49_ net3 _24_ net2 vgnd vgnd vpwr vpwr _10_ sky130_fd_sc_hd__a21boi_0
X_50_ count_5_ count_3_ count_4_ vgnd vgnd vpwr vpwr _25_ sky130_fd_sc_hd__and3_1
X_51_ count_2_ _15_ _25_ vgnd vgnd vpwr vpwr _26_ sky130_fd_sc_hd__nand3_1
X_52_ count_6_ _26_ vgnd vgnd vpwr vpwr _11_ sky130_fd_sc_hd__xnor2_1
X_53_ count_0_ _00_ vgnd vgnd vpwr vpwr _01_ _02_ sky130_fd_sc_hd__ha_1
X_54_ count_0_ count_1_ vgnd vgnd vpwr vpwr _03_ _27_ sky130_fd_sc_hd__ha_1
Xclkbuf_0_clk clk vgnd vgnd vpwr vpwr clknet_0_clk sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_0__f_clk clknet_0_clk vgnd vgnd vpwr vpwr clknet_1_0__leaf_clk sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_1__f_clk clknet_0_clk vgnd vgnd vpwr vpwr clknet_1_1__leaf_clk sky130_fd_sc_hd__clkbuf_8
Xclkload0 clknet_1_1__leaf_clk vgnd vgnd vpwr vpwr nc_clkload0_X sky130_fd_sc_hd__clkbuf_1
Xcount_0___DFFE_PN0P_ clknet_1_0__leaf_clk _09_ net4 vgnd vgnd vpwr vpwr count_0_ sky130_fd_sc_hd__dfrtp_1
Xcount_1___DFFE_PN0P_ clknet_1_0__leaf_clk _08_ net4 vgnd vgnd vpwr vpwr count_1_ sky130_fd_sc_hd__dfrtp_1
Xcount_2___DFFE_PN0P_ clknet_1_1__leaf_clk _07_ net4 vgnd vgnd vpwr vpwr count_2_ sky130_fd_sc_hd__dfrtp_1
Xcount_3___DFFE_PN0P_ clknet_1_1__leaf_clk _06_ net4 vgnd vgnd vpwr vpwr count_3_ sky130_fd_sc_hd__dfrtp_1
Xcount_4___DFFE_PN0P_ clknet_1_1__leaf_clk _05_ net4 vgnd vgnd vpwr vpwr count_4_ sky130_fd_sc_hd__dfrtp_1
Xcount_5___DFFE_PN0P_ clknet_1_1__leaf_clk _04_ net4 vgnd vgnd vpwr vpwr count_5_ sky130_fd_sc_hd__dfrtp_1
Xcount_6___DFFE_PN0P_ clknet_1_1__leaf_clk _11_ net4 vgnd vgnd vpwr vpwr count_6_ sky130_fd_sc_hd__dfrtp_1
Xfast__DFFE_PN1P_ clknet_1_0__leaf_clk _10_ net4 vgnd vgnd vpwr vpwr net2 sky130_fd_sc_hd__dfstp_1
Xinput2 en vgnd vgnd vpwr vpwr net1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput3 net2 vgnd vgnd vpwr vpwr fast sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput4 net3 vgnd vgnd vpwr vpwr pwr sky130_fd_sc_hd__clkdlybuf4s15_1
Xplace5 net1 vgnd vgnd vpwr vpwr net4 sky130_fd_sc_hd__buf_4
Xpwr__DFF_PN0_ clknet_1_0__leaf_clk sync1 net4 vgnd vgnd vpwr vpwr net3 sky130_fd_sc_hd__dfrtp_1
Xsync1__DFF_PN0_ clknet_1_0__leaf_clk net net4 vgnd vgnd vpwr vpwr sync1 sky130_fd_sc_hd__dfrtp_1
Xsync1__DFF_PN0__1 vgnd vgnd vpwr vpwr net nc_sync1__DFF_PN0__1_LO sky130_fd_sc_hd__conb_1
XFILLER_0_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_0_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_0_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_55 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_0_59 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_0_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_69 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_77 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_85 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_0_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_0_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_0_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_10_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_10_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_10_35 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_10_41 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_10_45 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_10_86 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_10_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_10_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_101 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_11_105 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_11_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_32 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_11_34 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_11_55 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_11_59 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_11_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_69 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_77 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_85 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_11_93 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_12_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_12_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_12_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_12_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_12_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_12_43 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_12_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_12_73 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_12_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_12_81 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_12_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_12_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_12_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_13_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_13_105 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_13_20 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_13_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_13_50 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_13_54 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_13_56 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_13_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_13_73 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_13_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_13_81 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_13_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_13_97 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_14_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_14_19 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_14_27 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_14_29 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_14_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_14_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_14_4 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_14_67 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_14_75 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_14_83 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_14_87 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_14_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_14_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_14_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_15_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_15_106 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_15_11 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_15_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_15_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_15_51 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_15_59 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_15_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_15_82 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_15_90 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_15_98 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_16_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_16_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_16_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_55 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_63 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_71 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_79 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_87 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_16_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_16_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_16_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_17_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_17_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_55 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_17_59 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_17_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_69 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_77 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_85 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_17_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_17_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_17_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_101 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_1_105 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_1_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_32 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_40 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_48 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_56 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_1_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_69 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_77 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_85 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_1_93 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_2_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_2_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_55 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_63 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_71 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_79 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_87 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_2_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_2_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_2_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_101 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_3_105 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_3_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_32 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_40 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_48 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_56 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_3_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_69 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_77 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_85 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_3_93 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_4_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_4_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_55 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_63 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_71 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_79 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_87 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_4_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_4_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_4_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_101 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_5_105 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_5_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_24 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_5_28 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_5_39 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_55 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_5_59 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_5_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_69 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_77 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_85 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_5_93 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_6_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_6_16 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_6_23 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_6_27 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_6_29 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_6_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_6_35 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_6_37 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_6_43 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_6_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_6_66 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_6_71 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_6_79 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_6_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_6_87 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_6_89 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_6_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_6_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_7_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_7_10 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_7_106 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_7_19 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_7_43 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_7_47 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_7_49 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_7_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_7_74 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_7_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_7_82 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_7_90 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_7_98 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_18 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_26 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_8_31 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_8_35 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_8_40 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_48 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_8_50 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_1
XFILLER_8_58 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_66 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_74 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_8 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_8_82 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_91 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_8_99 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_0 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_9_101 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_4
XFILLER_9_105 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_9_34 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_4 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_9_42 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_50 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_58 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_2
XFILLER_9_61 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_69 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_77 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_85 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XFILLER_9_93 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__fill_8
XTAP_TAPCELL_ROW_0_0 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_0_1 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_0_2 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_10_16 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_10_17 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_11_18 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_12_19 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_12_20 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_13_21 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_14_22 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_14_23 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_15_24 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_16_25 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_16_26 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_27 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_28 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_29 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_1_3 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_2_4 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_2_5 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_3_6 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_4_7 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_4_8 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_5_9 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_6_10 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_6_11 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_7_12 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_8_13 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_8_14 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_9_15 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1
Cw1 _00_ vgnd 1.508e-15
Cw2 _01_ vgnd 2.567e-15
Cw3 _02_ vgnd 4.884e-16
Cw4 _03_ vgnd 1.935e-16
Cw5 _04_ vgnd 7.407e-16
Cw6 _05_ vgnd 1.122e-15
Cw7 _06_ vgnd 2.959e-16
Cw8 _07_ vgnd 1.971e-15
Cw9 _08_ vgnd 9.989e-16
Cw10 _09_ vgnd 3.5e-16
Cw11 _10_ vgnd 6.481e-16
Cw12 _11_ vgnd 1.076e-15
Cw13 _12_ vgnd 2.778e-15
Cw14 _13_ vgnd 1.326e-15
Cw15 _14_ vgnd 6.704e-16
Cw16 _15_ vgnd 2.561e-15
Cw17 _16_ vgnd 2.021e-16
Cw18 _17_ vgnd 1.711e-15
Cw19 _18_ vgnd 2.487e-15
Cw20 _19_ vgnd 6.679e-16
Cw21 _20_ vgnd 2.479e-15
Cw22 _21_ vgnd 3.985e-16
Cw23 _22_ vgnd 6.526e-16
Cw24 _23_ vgnd 3.689e-15
Cw25 _24_ vgnd 1.27e-15
Cw26 _25_ vgnd 8.209e-16
Cw27 _26_ vgnd 1.265e-15
Cw28 clk vgnd 3.142e-15
Cw29 count_0_ vgnd 5.885e-15
Cw30 count_1_ vgnd 3.051e-15
Cw31 count_2_ vgnd 6.106e-15
Cw32 count_3_ vgnd 6.878e-15
Cw33 count_4_ vgnd 4.739e-15
Cw34 count_5_ vgnd 7.496e-15
Cw35 count_6_ vgnd 2.44e-15
Cw36 net1 vgnd 6.019e-17
Cw37 net2 vgnd 6.684e-15
Cw38 net3 vgnd 6.777e-15
Cw39 sync1 vgnd 2.829e-16
Cw40 net vgnd 2.785e-16
Cw41 en vgnd 8.459e-16
Cw42 fast vgnd 9.793e-16
Cw43 pwr vgnd 1.673e-15
Cw44 net4 vgnd 9.949e-15
Cw45 clknet_0_clk vgnd 3.137e-15
Cw46 clknet_1_0__leaf_clk vgnd 4.456e-15
Cw47 clknet_1_1__leaf_clk vgnd 5.496e-15
.ends seq
