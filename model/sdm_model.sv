// ==========================================================================
// sdm_model.sv  Loop model with a behavioural control logic
// ==========================================================================
`timescale 1ns / 1fs

module sdm_model;

  // ---- run settings, from plusargs ---------------------------------------
  real    ts        = 15.625;   // ns
  real    tau_d     = 0.5;      // Ts
  real    amplitude = 0.25;     // share of full scale
  real    frequency = 0.0;      // Hz, 0 gives a DC input
  real    phase     = 0.0;      // rad at the first clk0 edge after the release
  real    full_scale = 0.5;     // V differential peak
  real    input_step = 1.953125; // ns, Ts/8
  integer clocks    = 4096;
  integer settle    = 32;
  integer comp_on   = 1;
  string  out_name  = "model.bits";
  real    t_dac_ns;

  // ---- loop ---------------------------------------------------------------
  real  vin;
  logic rst_n, clk0, dout, up, dn, md, rst3;
  logic cmp, stop_rise, stop_fall;
  real  v1, v2;

  sdm_analog analog (
    .vin(vin), .rst_n(rst_n), .clk0(clk0), .dout(dout), .up(up), .dn(dn),
    .md(md), .rst3(rst3), .cmp(cmp), .stop_rise(stop_rise),
    .stop_fall(stop_fall), .v1(v1), .v2(v2)
  );

  // ---- input --------------------------------------------------------------
  real t_release;

  initial begin
    vin = 0.0;
    forever begin
      if (frequency > 0.0)
        vin = amplitude * full_scale
            * $sin(6.283185307179586 * frequency * ($realtime - t_release - 0.5 * ts) * 1e-9
                   + phase);
      else
        vin = amplitude * full_scale;
      #(input_step);
    end
  end

  // ---- control logic ------------------------------------------------------
  // The DAC2 output crosses t_dac after dout, so dout is launched at
  // tau_d - t_dac to put the transition at tau_d.
  logic y_old;
  logic window;
  integer period;

  initial begin
    rst_n = 1'b0;
    clk0 = 1'b0;
    dout = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    md = 1'b1;
    rst3 = 1'b0;
    y_old = 1'b0;
    window = 1'b0;
    period = 0;
  end

  always @(posedge clk0) begin
    y_old  = dout;
    md     = 1'b0;
    rst3   = 1'b0;
    window = 1'b1;
    up     = ~y_old & comp_on[0];
    dn     =  y_old & comp_on[0];
  end

  always @(posedge clk0) begin
    #(tau_d * ts - t_dac_ns);
    dout = cmp;
  end

  always @(posedge stop_rise or posedge stop_fall)
    if (window) begin
      window = 1'b0;
      up = 1'b0;
      dn = 1'b0;
      md = comp_on[0];
    end

  task automatic end_of_window();
    window = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    if (!md) rst3 = 1'b1;
  endtask

  // ---- record -------------------------------------------------------------
  integer fd;
  real v1_max, v1_min, v2_max, v2_min;

  // The outputs are sampled at every model step after the settling clocks,
  // which catches the feedthrough bumps that last about a nanosecond.
  always #(analog.step * 1e9)
    if (period >= settle) begin
      if (v1 > v1_max) v1_max = v1;
      if (v1 < v1_min) v1_min = v1;
      if (v2 > v2_max) v2_max = v2;
      if (v2 < v2_min) v2_min = v2;
    end

  initial begin
    void'($value$plusargs("tau_d=%f", tau_d));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("comp=%d", comp_on));
    void'($value$plusargs("out=%s", out_name));
    v1_max = 0.0;
    v1_min = 0.0;
    v2_max = 0.0;
    v2_min = 0.0;
    #0.001;
    t_dac_ns = analog.t_dac * 1e9;
    if (tau_d * ts - t_dac_ns < 0.0) $fatal(1, "sdm_model: tau_d shorter than t_dac");
    fd = $fopen(out_name, "w");
    if (fd == 0) $fatal(1, "sdm_model: cannot write %s", out_name);

    // Reset, then conversion from the zero state
    #(2.0 * ts);
    t_release = $realtime;
    rst_n = 1'b1;
    #(0.5 * ts);
    for (period = 0; period < settle + clocks; period++) begin
      clk0 = 1'b1;
      #(0.5 * ts);
      clk0 = 1'b0;
      #(0.25 * ts);
      end_of_window();
      #(0.25 * ts);
      if (period >= settle) $fwrite(fd, "%0d\n", dout);
    end
    $fwrite(fd, "# v1_max %.6e\n# v1_min %.6e\n", v1_max, v1_min);
    $fwrite(fd, "# v2_max %.6e\n# v2_min %.6e\n", v2_max, v2_min);
    $fclose(fd);
    $finish;
  end

endmodule
