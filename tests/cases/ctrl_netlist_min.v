// A hand-written stand-in for ctrl's routed netlist, for tests/test_to_spice.py: the
// flow's form (flat module, escaped instance names, physical-only cells, an open output)
// with every port of ctrl, on a few kit cells.
module ctrl (ben, benb, en, ga1_0, ga1_1, ga1_2, ga1_3, ga1_4, ga2_0, ga2_1, ga2_2, ga2_3,
    ga2_4, gb1_0, gb1_1, gb1_2, gb1_3, gb1_4, gb2_0, gb2_1, gb2_2, gb2_3, gb2_4,
    trim0, trim1, trim2, trim3, trim4);
 output ben;
 output benb;
 input en;
 output ga1_0, ga1_1, ga1_2, ga1_3, ga1_4, ga2_0, ga2_1, ga2_2, ga2_3, ga2_4;
 output gb1_0, gb1_1, gb1_2, gb1_3, gb1_4, gb2_0, gb2_1, gb2_2, gb2_3, gb2_4;
 input trim0, trim1, trim2, trim3, trim4;
 wire net1;
 sky130_fd_sc_hd__inv_1 _0_ (.A(en),
    .Y(benb));
 sky130_fd_sc_hd__and2_1 \g_bit[0].u_ga1/_0_  (.A(trim0),
    .B(net1),
    .X(ga1_0));
 sky130_fd_sc_hd__buf_2 input1 (.A(en),
    .X(net1));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_2 ();
 sky130_fd_sc_hd__buf_2 output2 (.A(net1),
    .X());
endmodule
