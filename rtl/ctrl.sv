// ctrl: the static logic of clepipe (architecture plan, section 7 "Logic, model,
// measurements"). Combinational; en and trim[4:0] are static pins (1.8 V logic).
//   en        -> ben (buffered enable, high = on) and benb (its complement), for the
//                bias block and the cells' power-down devices
//   trim[4:0] -> ga1/gb1 (cell 1's C1 and C2 bank bits) and ga2/gb2 (cell 2's banks);
//                a bit high switches its capacitor in, so the cut-off falls as the code
//                rises
//
// Power-down (design review R9, "every gate line at a defined off level with en low"):
// every bank gate line is trim[k] AND en, so with en low all twenty switch gates sit at
// vss (switch off) whatever the trim pins do. The trim pins may still be settling, or be
// left undriven, while the macro is off; gated by en, no bank line follows them then, and
// a floating trim pin reaches only the and2's series nfet stack, which en holds off. With
// en high each line is its trim bit, as in the first hand netlist.
//
// One driver per bank and bit (ctrl_drv, kept as its own module through synthesis, see
// flow/config.mk): a fault or a load on one bank's gates cannot pull another bank's.
//
// Port order is the SPICE subckt's (spice/ctrl.spice, generated from this block's routed
// netlist by flow/to_spice.py): vdd vss en trim0..trim4 ben benb ga1_0..ga1_4
// gb1_0..gb1_4 ga2_0..ga2_4 gb2_0..gb2_4. The supplies are not RTL ports; the netlist
// converter adds them.

module ctrl (
  input  logic en,
  input  logic trim0, trim1, trim2, trim3, trim4,
  output logic ben, benb,
  output logic ga1_0, ga1_1, ga1_2, ga1_3, ga1_4,
  output logic gb1_0, gb1_1, gb1_2, gb1_3, gb1_4,
  output logic ga2_0, ga2_1, ga2_2, ga2_3, ga2_4,
  output logic gb2_0, gb2_1, gb2_2, gb2_3, gb2_4
);
  logic [4:0] trim;
  logic [4:0] ga1, gb1, ga2, gb2;

  assign trim = {trim4, trim3, trim2, trim1, trim0};

  // enable: the complement, and the true level through a driver of its own
  ctrl_en u_en (.en(en), .ben(ben), .benb(benb));

  // one gated driver per bank and bit
  for (genvar k = 0; k < 5; k++) begin : g_bit
    ctrl_drv u_ga1 (.t(trim[k]), .en(en), .g(ga1[k]));
    ctrl_drv u_gb1 (.t(trim[k]), .en(en), .g(gb1[k]));
    ctrl_drv u_ga2 (.t(trim[k]), .en(en), .g(ga2[k]));
    ctrl_drv u_gb2 (.t(trim[k]), .en(en), .g(gb2[k]));
  end

  assign {ga1_4, ga1_3, ga1_2, ga1_1, ga1_0} = ga1;
  assign {gb1_4, gb1_3, gb1_2, gb1_1, gb1_0} = gb1;
  assign {ga2_4, ga2_3, ga2_2, ga2_1, ga2_0} = ga2;
  assign {gb2_4, gb2_3, gb2_2, gb2_1, gb2_0} = gb2;
endmodule

// enable driver: benb = not en, ben = en through its own cell
module ctrl_en (
  input  logic en,
  output logic ben, benb
);
  assign benb = ~en;
  assign ben  = en;
endmodule

// one bank gate line: the trim bit, forced to the switch's off level (low) with en low
module ctrl_drv (
  input  logic t, en,
  output logic g
);
  assign g = t & en;
endmodule
