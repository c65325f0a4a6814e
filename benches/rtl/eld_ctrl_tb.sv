// ==========================================================================
// eld_ctrl_tb.sv  Self-checking bench of eld_ctrl around the loop model
// ==========================================================================
// The kit's Verilog cells have no delay, so clk0, the RST2 release and the
// window clock fall in one time step, ordered by delta cycles alone. This
// bench checks the sequence of every period and the window length that the
// clkd and stop edges set. Window timing, skew and recovery on the cells
// are left to the transistor-level ctrl and comp benches and to the flow.
`timescale 1ns/1fs

module eld_ctrl_tb;

  // ---- settings ----------------------------------------------------------
  localparam real TCLK      = 7.8125;
  localparam real TS        = 2.0 * TCLK;
  localparam real RELEASE   = 50.0;    // rst_n, in a low phase of clk
  localparam real T_FORCED  = 0.5;     // forced comparator output after clk0
  localparam real TOLERANCE = 0.005;   // every edge time, 5 ps
  localparam real AMPLITUDE = 0.25;    // sine, -6 dBFS
  localparam real FREQUENCY = 250e3;
  localparam int  SHOWN     = 10;
  localparam int  SIGNALS   = 8;

  string pattern;
  string params;
  real   tau_d;
  real   t_dac;
  real   line_delay;
  int    periods;
  bit    forced;

  // ---- device and loop model ---------------------------------------------
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clkd = 1'b0;
  logic cmp, cmp_model, cmp_forced = 1'b0;
  logic stop_rise, stop_fall;
  logic clk0, dout, doutb, up, dn, md, rst3, rst_sync_n;
  real  vin = 0.0;
  real  v1, v2;

  eld_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .clkd(clkd),
    .stop_rise(stop_rise), .stop_fall(stop_fall),
    .clk0(clk0), .dout(dout), .doutb(doutb), .up(up), .dn(dn),
    .md(md), .rst3(rst3), .rst_sync_n(rst_sync_n)
  );

  sdm_analog loop_model (
    .vin(vin), .rst_n(rst_sync_n), .clk0(clk0), .dout(dout),
    .up(up), .dn(dn), .md(md), .rst3(rst3),
    .cmp(cmp_model), .stop_rise(stop_rise), .stop_fall(stop_fall),
    .v1(v1), .v2(v2)
  );

  assign cmp = forced ? cmp_forced : cmp_model;

  // ---- clock, delay line and input ---------------------------------------
  always #(TCLK / 2.0) clk = ~clk;

  // Transport delay, so that both clkd edges follow clk0 by line_delay.
  always @(clk0) clkd <= #(line_delay) clk0;

  always #(0.25)
    if (!forced) vin = AMPLITUDE * $sin(2.0 * 3.14159265358979 * FREQUENCY * $realtime * 1e-9);

  int driven = 0;

  always @(posedge clk0) begin
    cmp_forced <= #(T_FORCED) pattern_bit(driven);
    driven++;
  end

  function automatic logic pattern_bit(int index);
    return pattern[index % pattern.len()] == "1";
  endfunction

  // ---- run settings and the DAC delay of the model -----------------------
  function automatic real parameter_value(string file, string wanted);
    int    fd;
    string line, name;
    real   value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", file);
    while ($fgets(line, fd) != 0) begin
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      if ($sscanf(line, "%s %f", name, value) == 2 && name == wanted) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "%s has no %s", file, wanted);
    return 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("pattern=%s", pattern)) $fatal(1, "no +pattern");
    if (!$value$plusargs("tau_d=%f", tau_d))     $fatal(1, "no +tau_d");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "no +periods");
    if (!$value$plusargs("params=%s", params))   $fatal(1, "no +params");
    forced = pattern != "sine";
    if (forced)
      for (int i = 0; i < pattern.len(); i++)
        if (pattern[i] != "0" && pattern[i] != "1") $fatal(1, "bad pattern %s", pattern);

    // Loop delay runs from clk0 to the DAC2 transition, so the line gives
    // tau_d less the model's DAC switch delay. At the nominal values the
    // model's stop path has the same delay, so the window must close
    // exactly tau_d after clk0.
    t_dac = 1e9 * parameter_value(params, "t_dac");
    line_delay = tau_d - t_dac;
    if (line_delay <= T_FORCED)
      $fatal(1, "line delay %.4f ns leaves no time for the comparator", line_delay);
  end

  // ---- reset and run length ----------------------------------------------
  int checked = 0;
  int failures = 0;
  int transitions = 0;
  real window_error = 0.0;

  initial begin
    #(RELEASE) rst_n = 1'b1;
    #((periods + 4) * TS);
    finish_run();
  end

  task automatic finish_run();
    $display("summary pattern=%s tau_d_ns=%.4f periods=%0d requested=%0d transitions=%0d failures=%0d window_error_ps=%.3f",
             pattern, tau_d, checked, periods, transitions, failures, 1e3 * window_error);
    $finish;
  endtask

  // ---- output edges ------------------------------------------------------
  // Every change of an output is logged with its time, so that a glitch of
  // no width shows as two edges.
  string names [SIGNALS] = '{"clk0", "dout", "doutb", "up", "dn", "md", "rst3", "rst_sync_n"};
  real   edge_time [$];
  int    edge_signal [$];
  logic  edge_value [$];

  task automatic log_edge(int index, logic value);
    edge_time.push_back($realtime);
    edge_signal.push_back(index);
    edge_value.push_back(value);
  endtask

  always @(clk0)       log_edge(0, clk0);
  always @(dout)       log_edge(1, dout);
  always @(doutb)      log_edge(2, doutb);
  always @(up)         log_edge(3, up);
  always @(dn)         log_edge(4, dn);
  always @(md)         log_edge(5, md);
  always @(rst3)       log_edge(6, rst3);
  always @(rst_sync_n) log_edge(7, rst_sync_n);

  // ---- bit reference -----------------------------------------------------
  // The retiming flip-flop takes cmp on the clkd edge of the same period.
  logic bit_now;
  int   clkd_edges = 0;

  always @(posedge clkd) begin
    bit_now = cmp;
    clkd_edges++;
  end

  // ---- period check ------------------------------------------------------
  // A period runs from one clk0 rise to the next. y_old is the bit of the
  // period before, and the reset state (md high) counts as a transition.
  real  start = -1.0;
  logic bit_before = 1'b0;
  logic moved_before = 1'b1;

  real  expect_time [$];
  logic expect_value [$];
  real  got_time [$];
  logic got_value [$];

  always @(posedge clk0) begin
    if (rst_n === 1'b1 && checked < periods) begin
      if (start >= 0.0) check_period($realtime);
      else drop_edges($realtime);
      if (checked == periods) finish_run();
      start = $realtime;
      clkd_edges = 0;
    end
  end

  task automatic drop_edges(real now);
    while (edge_time.size() > 0 && edge_time[0] < now) begin
      void'(edge_time.pop_front());
      void'(edge_signal.pop_front());
      void'(edge_value.pop_front());
    end
  endtask

  task automatic check_period(real now);
    logic moved;
    real  close;
    real  opened, shut;
    int   index;

    moved = bit_now !== bit_before;
    close = moved ? tau_d : 0.75 * TS;
    if (moved) transitions++;

    if (forced && bit_now !== pattern_bit(checked))
      report("cmp", $sformatf("bit %b, pattern bit %b", bit_now, pattern_bit(checked)));
    if (clkd_edges != 1)
      report("clkd", $sformatf("%0d rising edges", clkd_edges));
    if (now - start > TS + TOLERANCE || now - start < TS - TOLERANCE)
      report("clk0", $sformatf("period %.4f ns", now - start));

    for (index = 0; index < SIGNALS; index++) begin
      expect_time.delete();
      expect_value.delete();
      case (index)
        0: begin expect_edge(0.0, 1'b1); expect_edge(TS / 2.0, 1'b0); end
        1: if (moved) expect_edge(line_delay, bit_now);
        2: if (moved) expect_edge(line_delay, ~bit_now);
        3: if (!bit_before) begin expect_edge(0.0, 1'b1); expect_edge(close, 1'b0); end
        4: if (bit_before) begin expect_edge(0.0, 1'b1); expect_edge(close, 1'b0); end
        5: begin
             if (moved_before) expect_edge(0.0, 1'b0);
             if (moved) expect_edge(tau_d, 1'b1);
           end
        6: begin
             if (!moved_before) expect_edge(0.0, 1'b0);
             if (!moved) expect_edge(0.75 * TS, 1'b1);
           end
        default: ;
      endcase
      take_edges(index, now);
      compare_edges(index);

      // Window against the loop delay, from the pulse on up or dn
      if (moved && index == (bit_before ? 4 : 3)) begin
        if (got_time.size() == 2 && got_value[0] === 1'b1 && got_value[1] === 1'b0) begin
          opened = got_time[0];
          shut = got_time[1];
          if (abs_value(shut - opened - tau_d) > abs_value(window_error))
            window_error = shut - opened - tau_d;
          if (abs_value(shut - opened - tau_d) > TOLERANCE)
            report("window", $sformatf("%.4f ns against tau_d %.4f ns", shut - opened, tau_d));
        end else
          report("window", "no single pulse");
      end
    end

    drop_edges(now);
    bit_before = bit_now;
    moved_before = moved;
    checked++;
  endtask

  task automatic expect_edge(real offset, logic value);
    expect_time.push_back(offset);
    expect_value.push_back(value);
  endtask

  task automatic take_edges(int index, real now);
    got_time.delete();
    got_value.delete();
    foreach (edge_time[i])
      if (edge_time[i] < now && edge_signal[i] == index) begin
        got_time.push_back(edge_time[i] - start);
        got_value.push_back(edge_value[i]);
      end
  endtask

  task automatic compare_edges(int index);
    bit same;
    same = got_time.size() == expect_time.size();
    if (same)
      foreach (got_time[i])
        if (got_value[i] !== expect_value[i] || abs_value(got_time[i] - expect_time[i]) > TOLERANCE)
          same = 0;
    if (!same)
      report(names[index], {"expected", expected_text(), ", got", got_text()});
  endtask

  function automatic string expected_text();
    string text;
    text = "";
    foreach (expect_time[i]) text = {text, $sformatf(" %b@%.4f", expect_value[i], expect_time[i])};
    if (text.len() == 0) text = " none";
    return text;
  endfunction

  function automatic string got_text();
    string text;
    text = "";
    foreach (got_time[i]) text = {text, $sformatf(" %b@%.4f", got_value[i], got_time[i])};
    if (text.len() == 0) text = " none";
    return text;
  endfunction

  function automatic real abs_value(real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic report(string what, string detail);
    failures++;
    if (failures <= SHOWN)
      $display("failure pattern=%s tau_d_ns=%.4f period=%0d %s: %s", pattern, tau_d, checked, what, detail);
  endtask

endmodule
