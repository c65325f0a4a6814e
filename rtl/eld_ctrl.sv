// ==========================================================================
// eld_ctrl.sv  Loop-delay compensation control logic
// ==========================================================================

module eld_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic cmp,
  input  logic clkd,
  input  logic stop_rise,
  input  logic stop_fall,
  output logic clk0,
  output logic dout,
  output logic doutb,
  output logic up,
  output logic dn,
  output logic md,
  output logic rst3,
  output logic rst_sync_n
);

  // ---- reset synchroniser ------------------------------------------------
  // rst_n comes from the power manager and is asynchronous to clk. Its
  // release is taken on a clk edge, so that the first clk0 period is never
  // short. One stage is kept because the release happens once after
  // power-up, and the stage has a whole clk period to settle before the
  // divider samples.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync_n <= 1'b0;
    else        rst_sync_n <= 1'b1;

  // ---- clock divider -----------------------------------------------------
  logic divide;
  logic divide_delayed;
  logic divide_held;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) divide <= 1'b0;
    else             divide <= ~divide;

  // The delay cells hold clk0 back so that RST2 is released at least
  // 0.3 ns before the window flip-flop is clocked, also at the fast corner.
  (* keep *) sg13g2_dlygate4sd3_1 clk0_delay  (.X(divide_delayed), .A(divide));
  (* keep *) sg13g2_dlygate4sd2_1 clk0_hold   (.X(divide_held), .A(divide_delayed));
  (* keep *) sg13g2_buf_4         clk0_driver (.X(clk0), .A(divide_held));

  // ---- period resets -----------------------------------------------------
  logic rst2_n;
  logic clear_n;

  assign rst2_n  = clk | clk0;
  assign clear_n = rst2_n & rst_sync_n;
  assign rst3    = ~(clk | clk0 | md);

  // ---- retiming ----------------------------------------------------------
  (* keep *) sg13g2_dfrbp_1 retime (
    .Q(dout), .Q_N(doutb), .CLK(clkd), .D(cmp), .RESET_B(rst_sync_n)
  );

  // y_old is taken when RST2 is released, after the window is cleared,
  // to avoid a race between its clock-to-Q and the clear of the window.
  logic y_old;

  always_ff @(posedge rst2_n or negedge rst_sync_n)
    if (!rst_sync_n) y_old <= 1'b0;
    else             y_old <= dout;

  // ---- window stop delay -------------------------------------------------
  // stop_rise and stop_fall come from the copy of the DAC2 gate buffer, so
  // they cross mid-rail when the DAC2 gates do. The DAC2 output crosses
  // later, when the NMOS switch above vrefn takes over, and the window also
  // loses time in the open path and at the compensation switches. One delay
  // cell on each stop input makes that up and tracks the logic corners.
  logic stop_rise_late;
  logic stop_fall_late;

  (* keep *) sg13g2_dlygate4sd1_1 stop_rise_delay (.X(stop_rise_late), .A(stop_rise));
  (* keep *) sg13g2_dlygate4sd1_1 stop_fall_delay (.X(stop_fall_late), .A(stop_fall));

  // ---- window and transition flip-flops ----------------------------------
  logic window_unused, window_n;
  logic rise_seen, rise_unused;
  logic fall_seen, fall_unused;

  (* keep *) sg13g2_dfrbp_1 window_ff (
    .Q(window_unused), .Q_N(window_n), .CLK(clk0), .D(1'b1), .RESET_B(clear_n)
  );
  (* keep *) sg13g2_dfrbp_1 rise_ff (
    .Q(rise_seen), .Q_N(rise_unused), .CLK(stop_rise_late), .D(1'b1), .RESET_B(clear_n)
  );
  (* keep *) sg13g2_dfrbp_1 fall_ff (
    .Q(fall_seen), .Q_N(fall_unused), .CLK(stop_fall_late), .D(1'b1), .RESET_B(clear_n)
  );

  // ---- window gates ------------------------------------------------------
  // The window opens on a rise through three PMOS in series and closes on
  // a fall through one NMOS. The opening edge enters on C, next to the
  // output, and the double-strength gate keeps the rise short under the
  // switch load.
  (* keep *) sg13g2_nor3_2 up_gate (.Y(up), .A(y_old),  .B(rise_seen), .C(window_n));
  (* keep *) sg13g2_nor3_2 dn_gate (.Y(dn), .A(~y_old), .B(fall_seen), .C(window_n));

  // ---- dump latch --------------------------------------------------------
  // md is stored inverted because the kit has no flip-flop with an
  // asynchronous set: a transition clears md_n, the next clk0 edge loads 1.
  logic md_n;
  logic md_clear_n;

  assign md_clear_n = rst_sync_n & ~(rise_seen | fall_seen);

  always_ff @(posedge clk0 or negedge md_clear_n)
    if (!md_clear_n) md_n <= 1'b0;
    else             md_n <= 1'b1;

  assign md = ~md_n;

endmodule
