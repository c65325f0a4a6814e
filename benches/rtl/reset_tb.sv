// ==========================================================================
// reset_tb.sv  Unknown outputs of eld_ctrl after reset
// ==========================================================================
`timescale 1ns/1fs

module reset_tb;

  // ---- settings ----------------------------------------------------------
  localparam real TCLK       = 7.8125;
  localparam real TS         = 2.0 * TCLK;
  localparam real CLOCK_ON   = 10.0;
  localparam real RESET_ON   = 20.0;
  localparam real RELEASE    = 50.0;    // in a low phase of clk
  localparam real LINE_DELAY = 5.0;
  localparam real STOP_DELAY = 0.2;
  localparam real STEP       = 0.05;
  localparam int  PERIODS    = 6;
  localparam int  OUTPUTS    = 8;

  // ---- device ------------------------------------------------------------
  // Every input starts unknown. clk runs from CLOCK_ON and rst_n is driven
  // low at RESET_ON, while cmp, clkd and the stop inputs stay unknown until
  // the release.
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic cmp = 1'bx;
  logic clkd = 1'bx;
  logic stop_rise = 1'bx;
  logic stop_fall = 1'bx;
  logic clk0, dout, doutb, up, dn, md, rst3, rst_sync_n;
  bit   defined = 0;

  eld_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .clkd(clkd),
    .stop_rise(stop_rise), .stop_fall(stop_fall),
    .clk0(clk0), .dout(dout), .doutb(doutb), .up(up), .dn(dn),
    .md(md), .rst3(rst3), .rst_sync_n(rst_sync_n)
  );

  initial begin
    #(CLOCK_ON) clk = 1'b0;
    forever #(TCLK / 2.0) clk = ~clk;
  end

  initial begin
    #(RESET_ON) rst_n = 1'b0;
    #(RELEASE - RESET_ON);
    rst_n = 1'b1;
    defined = 1;
    clkd = clk0;
    stop_rise = dout;
    stop_fall = ~dout;
    cmp = 1'b0;
  end

  // ---- defined inputs after the release ----------------------------------
  always @(clk0) if (defined) clkd <= #(LINE_DELAY) clk0;
  always @(dout) if (defined) begin
    stop_rise <= #(STOP_DELAY) dout;
    stop_fall <= #(STOP_DELAY) ~dout;
  end
  always @(posedge clk0) cmp <= #(1.0) ~cmp;

  // ---- unknown outputs ---------------------------------------------------
  string names [OUTPUTS] = '{"clk0", "dout", "doutb", "up", "dn", "md", "rst3", "rst_sync_n"};
  bit    unknown [OUTPUTS];
  int    samples = 0;
  int    count = 0;

  logic [OUTPUTS-1:0] levels;

  assign levels = {rst_sync_n, rst3, md, dn, up, doutb, dout, clk0};

  initial begin
    #(RELEASE);
    repeat (int'((PERIODS + 1) * TS / STEP)) begin
      #(STEP);
      samples++;
      for (int index = 0; index < OUTPUTS; index++)
        if (levels[index] !== 1'b0 && levels[index] !== 1'b1 && !unknown[index]) begin
          unknown[index] = 1;
          count++;
          $display("unknown %s at %.3f ns", names[index], $realtime);
        end
    end
    $display("reset summary samples=%0d unknowns=%0d", samples, count);
    $finish;
  end

endmodule
