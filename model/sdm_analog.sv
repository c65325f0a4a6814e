// ==========================================================================
// sdm_analog.sv  Real-number model of the modulator's analog part
// ==========================================================================
`timescale 1ns / 1fs

module sdm_analog (
  input  real  vin,
  input  logic rst_n,
  input  logic clk0,
  input  logic dout,
  input  logic up,
  input  logic dn,
  input  logic md,
  input  logic rst3,
  output logic cmp,
  output logic stop_rise,
  output logic stop_fall,
  output real  v1,
  output real  v2
);

  // ---- parameters, SI units, overwritten from +params=FILE ----------------
  real r_in           = 10e3;
  real r_dac1         = 10e3;
  real c1             = 6e-12;
  real r2             = 42e3;
  real r_dac2         = 80e3;
  real c2             = 2e-12;
  real vref           = 0.5;            // vrefp - vrefn
  real vref_comp      = 0.25;           // vrefp - vcm, across the replica of R_dac2
  real a1             = 560.0;
  real gbw1           = 250e6;
  real a2             = 1000.0;
  real gbw2           = 250e6;
  real z1             = 0.0;            // peak output feedthrough per unit summing current
  real z2             = 0.0;
  real swing1         = 0.8;
  real swing2         = 0.8;
  real cmp_offset     = 0.0;
  real cmp_hysteresis = 0.0;            // threshold moves against the last decision
  real t_cmp          = 0.3e-9;
  real t_dac          = 0.1e-9;
  real t_stop         = 0.1e-9;
  real cc             = 0.2e-12;
  real charge_gain    = 1.0;
  real tau_dump       = 0.4e-9;
  real noise_white    = 0.0;            // input-referred, V^2/Hz
  real noise_kf       = 0.0;            // input-referred flicker, S(f) = noise_kf / f
  real noise_kt       = 0.0;            // 1 adds sqrt(kT*Cc) per transition
  real temp           = 300.15;
  real step           = 0.125e-9;
  real noise_step     = 1e-9;
  real seed           = 1.0;

  // ---- parameter file -----------------------------------------------------
  string file_name;
  string line;
  string name;
  real   value;
  integer fd;
  integer fields;

  // Icarus does not match strings in a case statement, hence the chain.
  function automatic bit set_param(string key, real x);
    if      (key == "r_in"       ) r_in        = x;
    else if (key == "r_dac1"     ) r_dac1      = x;
    else if (key == "c1"         ) c1          = x;
    else if (key == "r2"         ) r2          = x;
    else if (key == "r_dac2"     ) r_dac2      = x;
    else if (key == "c2"         ) c2          = x;
    else if (key == "vref"       ) vref        = x;
    else if (key == "vref_comp"  ) vref_comp   = x;
    else if (key == "a1"         ) a1          = x;
    else if (key == "gbw1"       ) gbw1        = x;
    else if (key == "a2"         ) a2          = x;
    else if (key == "gbw2"       ) gbw2        = x;
    else if (key == "z1"         ) z1          = x;
    else if (key == "z2"         ) z2          = x;
    else if (key == "swing1"     ) swing1      = x;
    else if (key == "swing2"     ) swing2      = x;
    else if (key == "cmp_offset" ) cmp_offset  = x;
    else if (key == "cmp_hysteresis") cmp_hysteresis = x;
    else if (key == "t_cmp"      ) t_cmp       = x;
    else if (key == "t_dac"      ) t_dac       = x;
    else if (key == "t_stop"     ) t_stop      = x;
    else if (key == "cc"         ) cc          = x;
    else if (key == "charge_gain") charge_gain = x;
    else if (key == "tau_dump"   ) tau_dump    = x;
    else if (key == "noise_white") noise_white = x;
    else if (key == "noise_kf"   ) noise_kf    = x;
    else if (key == "noise_kt"   ) noise_kt    = x;
    else if (key == "temp"       ) temp        = x;
    else if (key == "step"       ) step        = x;
    else if (key == "noise_step" ) noise_step  = x;
    else if (key == "seed"       ) seed        = x;
    else return 1'b0;
    return 1'b1;
  endfunction

  // Names that the model does not use (corner labels, tau_d of the
  // controller) may sit in the same file, so they are passed over here and
  // checked by the caller.
  initial begin
    if ($value$plusargs("params=%s", file_name)) begin
      fd = $fopen(file_name, "r");
      if (fd == 0) $fatal(1, "sdm_analog: cannot open %s", file_name);
      while (!$feof(fd)) begin
        line = "";
        void'($fgets(line, fd));
        for (int k = 0; k < line.len(); k++)
          if (line[k] == "#") begin
            line = line.substr(0, k - 1);
            break;
          end
        name = "";
        fields = $sscanf(line, "%s %f", name, value);
        if (fields == 2) void'(set_param(name, value));
        else if (fields == 1) $fatal(1, "sdm_analog: no value for %s in %s", name, file_name);
      end
      $fclose(fd);
    end
  end

  // ---- state --------------------------------------------------------------
  // vc1 and vc2 are the differential voltages across C1 and C2 (summing
  // node minus output, with the inversion of each half folded in), q the
  // charge on the ccp plate of Cc against vcm. ccn holds -q.
  real vc1, vc2, q;
  real s1, s2;
  real x1, x2;
  real high1, high2, bump1, bump2;
  real t_last;
  real noise_in;
  real pink [0:6];
  integer rng;

  logic dac_bit;
  logic rst_n_q, up_q, dn_q, md_q, rst3_q, dac_q;
  real  vin_q;

  initial begin
    vc1 = 0.0; vc2 = 0.0; q = 0.0;
    v1 = 0.0;  v2 = 0.0;
    s1 = 0.0;  s2 = 0.0;
    x1 = 0.0;  x2 = 0.0;
    high1 = 0.0; high2 = 0.0; bump1 = 0.0; bump2 = 0.0;
    t_last = 0.0;
    noise_in = 0.0;
    for (int k = 0; k < 7; k++) pink[k] = 0.0;
    cmp = 1'b0;
    dac_bit = 1'b0;
    stop_rise = 1'b0;
    stop_fall = 1'b1;
  end

  // ---- seeded noise -------------------------------------------------------
  real spare;
  bit  have_spare = 1'b0;

  function automatic real gauss();
    real u1, u2, radius;
    if (have_spare) begin
      have_spare = 1'b0;
      return spare;
    end
    u1 = (($random(rng) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (($random(rng) & 32'h7fffffff) + 1.0) / 2147483649.0;
    radius = $sqrt(-2.0 * $ln(u1));
    spare = radius * $sin(6.283185307179586 * u2);
    have_spare = 1'b1;
    return radius * $cos(6.283185307179586 * u2);
  endfunction

  // Flicker noise as seven first-order processes one decade apart (10 Hz to
  // 10 MHz). Equal variance per decade, noise_kf * ln(10), gives 1/f. A new
  // sample is drawn every noise_step, far above the band.
  real pole [0:6];
  real kick [0:6];

  task automatic noise_setup();
    rng = $rtoi(seed);
    for (int k = 0; k < 7; k++) begin
      pole[k] = $exp(-6.283185307179586 * (10.0 ** (k + 1)) * noise_step);
      kick[k] = $sqrt((1.0 - pole[k] * pole[k]) * noise_kf * 2.302585093);
    end
  endtask

  task automatic new_noise_sample();
    real sum;
    sum = 0.0;
    if (noise_kf > 0.0)
      for (int k = 0; k < 7; k++) begin
        pink[k] = pole[k] * pink[k] + kick[k] * gauss();
        sum += pink[k];
      end
    noise_in = sum;
    if (noise_white > 0.0) noise_in += $sqrt(noise_white / (2.0 * noise_step)) * gauss();
  endtask

  // ---- integrators and Cc -------------------------------------------------
  // Each OTA is a single pole, A/(1 + s A / (2 pi GBW)), driving its
  // integrating capacitor. Its state s follows the capacitor voltage with
  // the closed-loop time constant, solved exactly over each step.
  //
  // A step of summing current first flows through the capacitor into the
  // output's load, before the OTA takes it over, so the output moves
  // against the integration for about one time constant. The bump is the
  // current through s tau/(1 + s tau)^2, scaled to the peak z measured on
  // the loaded integrator. The summing-node error x still follows s.
  task automatic integrate(real h);
    real i1, i2, vdac1, vdac2, i_comp, decay, dumped, tau1, tau2, g1, g2, a, b;

    vdac1 = dac_q ? vref : -vref;
    vdac2 = dac_q ? vref : -vref;
    g1 = 1.0 / r_in + 1.0 / r_dac1;
    g2 = 1.0 / r2 + 1.0 / r_dac2;
    tau1 = a1 / (6.283185307179586 * gbw1 * (a1 + 1.0));
    tau2 = a2 / (6.283185307179586 * gbw2 * (a2 + 1.0));

    // int1
    i1  = (vin_q + noise_in) / r_in - vdac1 / r_dac1 - x1 * g1;
    vc1 = vc1 + i1 * h / c1;

    // int2, with the compensation charge dumped from Cc
    dumped = 0.0;
    if (md_q) begin
      decay  = $exp(-h / tau_dump);
      dumped = q * (1.0 - decay);
      q      = q * decay;
    end
    i2  = v1 / r2 - vdac2 / r_dac2 - x2 * g2 + 2.0 * dumped / h;
    vc2 = vc2 + i2 * h / c2;

    // Cc, charged by the steered sources
    i_comp = 2.0 * vref_comp / r_dac2 * charge_gain;
    if (up_q) q = q - i_comp * h;
    if (dn_q) q = q + i_comp * h;
    if (rst3_q) q = 0.0;

    // OTA states, clipped at the linear swing
    s1 = a1 / (a1 + 1.0) * vc1 + (s1 - a1 / (a1 + 1.0) * vc1) * $exp(-h / tau1);
    s2 = a2 / (a2 + 1.0) * vc2 + (s2 - a2 / (a2 + 1.0) * vc2) * $exp(-h / tau2);
    if (s1 >  swing1) s1 =  swing1;
    if (s1 < -swing1) s1 = -swing1;
    if (s2 >  swing2) s2 =  swing2;
    if (s2 < -swing2) s2 = -swing2;
    x1 = vc1 - s1;
    x2 = vc2 - s2;

    // feedthrough bumps
    a = $exp(-h / tau1);
    b = $exp(-h / tau2);
    high1 = a * high1 + (1.0 - a) * i1;
    high2 = b * high2 + (1.0 - b) * i2;
    bump1 = a * bump1 + (1.0 - a) * (i1 - high1);
    bump2 = b * bump2 + (1.0 - b) * (i2 - high2);
    v1 = s1 - 2.718281828459045 * z1 * bump1;
    v2 = s2 - 2.718281828459045 * z2 * bump2;

    if (!rst_n_q) begin
      vc1 = 0.0; vc2 = 0.0; q = 0.0;
      v1 = 0.0;  v2 = 0.0;
      s1 = 0.0;  s2 = 0.0;
      x1 = 0.0;  x2 = 0.0;
      high1 = 0.0; high2 = 0.0; bump1 = 0.0; bump2 = 0.0;
    end
  endtask

  // Brings the state up to now with the inputs held since the last call.
  // The caller passes $realtime, because Verilator rounds $realtime read
  // inside a task to whole nanoseconds.
  task automatic advance(real now_ns);
    real now, h;
    now = now_ns * 1e-9;
    while (now - t_last > 1e-18) begin
      h = now - t_last;
      if (h > step) h = step;
      integrate(h);
      t_last = t_last + h;
    end
  endtask

  task automatic take_inputs();
    rst_n_q = rst_n;
    up_q    = up;
    dn_q    = dn;
    md_q    = md;
    rst3_q  = rst3;
    dac_q   = dac_bit;
    vin_q   = vin;
  endtask

  initial begin
    #0 take_inputs();
    noise_setup();
    new_noise_sample();
    forever begin
      #(step * 1e9);
      advance($realtime);
      take_inputs();
    end
  end

  // Both loops wait for the parameter file at time 0 before their first delay.
  initial begin
    #0;
    forever begin
      #(noise_step * 1e9);
      advance($realtime);
      new_noise_sample();
    end
  end

  always @(rst_n or up or dn or md or rst3 or dac_bit) begin
    advance($realtime);
    take_inputs();
  end

  // ---- kT/C of Cc ---------------------------------------------------------
  // The window closes when up or dn falls, and the switch leaves its
  // thermal charge on Cc.
  always @(negedge up or negedge dn)
    if (noise_kt > 0.0) begin
      advance($realtime);
      q = q + $sqrt(1.380649e-23 * temp * cc) * gauss();
    end

  // ---- comparator ---------------------------------------------------------
  always @(posedge clk0) begin
    advance($realtime);
    cmp <= #(t_cmp * 1e9) (v2 > cmp_offset + (cmp ? -cmp_hysteresis : cmp_hysteresis));
  end

  // ---- DAC switches and stop path -----------------------------------------
  always @(dout) begin
    dac_bit   <= #(t_dac * 1e9) dout;
    stop_rise <= #(t_stop * 1e9) dout;
    stop_fall <= #(t_stop * 1e9) ~dout;
  end

endmodule
