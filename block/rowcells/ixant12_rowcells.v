// ixant12_rowcells: a block of the row cells between its ports (issue 14).
// Every row cell with a function is instanced here: a chain through inv_1, inv_2,
// buf_1 and buf_2; a buf_2 fanning out to four cells; a buffer tree; a clock-leaf
// buffer (clkbuf_4) driving four inverters; a tie-high and a tie-low driving outputs.  tap_1, decap_4/8 and fill_1/2/4/8 are added by the
// flow (block/flow/openroad.tcl): tapcell, insert_decap, filler_placement.
module ixant12_rowcells (a, b, c, d, y_chain, y_fan0, y_fan1, y_fan2, y_fan3,
                         y_tree0, y_tree1, y_tree2, y_tree3, y_leaf0, y_leaf1, y_leaf2, y_leaf3, y_hi, y_lo);
  input a, b, c, d;
  output y_chain, y_fan0, y_fan1, y_fan2, y_fan3;
  output y_tree0, y_tree1, y_tree2, y_tree3, y_leaf0, y_leaf1, y_leaf2, y_leaf3, y_hi, y_lo;
  wire ch1, ch2, ch3, ch4, fan, tr, tr_l, tr_r, leaf;

  // chain: a -> inv_1 -> inv_2 -> buf_1 -> buf_2 -> inv_1 -> y_chain
  ixant12__inv_1 chain_1 (.A(a), .Y(ch1));
  ixant12__inv_2 chain_2 (.A(ch1), .Y(ch2));
  ixant12__buf_1 chain_3 (.A(ch2), .X(ch3));
  ixant12__buf_2 chain_4 (.A(ch3), .X(ch4));
  ixant12__inv_1 chain_5 (.A(ch4), .Y(y_chain));

  // fan-out: b -> buf_2 -> four cells, one output each
  ixant12__buf_2 fan_drv (.A(b), .X(fan));
  ixant12__inv_1 fan_0 (.A(fan), .Y(y_fan0));
  ixant12__inv_2 fan_1 (.A(fan), .Y(y_fan1));
  ixant12__buf_1 fan_2 (.A(fan), .X(y_fan2));
  ixant12__buf_2 fan_3 (.A(fan), .X(y_fan3));

  // tree: c -> buf_2 -> two buf_1 -> two inverters each
  ixant12__buf_2 tree_root (.A(c), .X(tr));
  ixant12__buf_1 tree_l (.A(tr), .X(tr_l));
  ixant12__buf_1 tree_r (.A(tr), .X(tr_r));
  ixant12__inv_1 tree_0 (.A(tr_l), .Y(y_tree0));
  ixant12__inv_1 tree_1 (.A(tr_l), .Y(y_tree1));
  ixant12__inv_2 tree_2 (.A(tr_r), .Y(y_tree2));
  ixant12__inv_2 tree_3 (.A(tr_r), .Y(y_tree3));

  // clock leaf: d -> clkbuf_4 -> four inverters
  ixant12__clkbuf_4 leaf_drv (.A(d), .X(leaf));
  ixant12__inv_1 leaf_0 (.A(leaf), .Y(y_leaf0));
  ixant12__inv_1 leaf_1 (.A(leaf), .Y(y_leaf1));
  ixant12__inv_2 leaf_2 (.A(leaf), .Y(y_leaf2));
  ixant12__inv_2 leaf_3 (.A(leaf), .Y(y_leaf3));

  // constants
  ixant12__tiehi_1 tie_hi (.HI(y_hi));
  ixant12__tielo_1 tie_lo (.LO(y_lo));
endmodule
