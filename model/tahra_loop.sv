// ------------------------------------------------------------------------------
// tahra_loop.sv  --  real-number model of the modulator loop
// ------------------------------------------------------------------------------
// Units are full scale (0.9 V differential). One rising CLK edge is one clock
// of the loop: the edge takes u[n] and leaves v[n+1] on dout.

`timescale 1ns / 1ps

module tahra_loop (
  input  logic clk,
  input  logic noisy,
  input  real  u,
  output logic dout
);

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  real int1_gain,  int1_dac_pos, int1_dac_neg;
  real int1_leak,  int1_offset,  int1_deadzone, int1_settle;
  real int2_gain,  int2_dac_pos, int2_dac_neg;
  real int2_leak,  int2_offset,  int2_deadzone, int2_settle;
  real cmp_offset, cmp_hysteresis;
  real noise_cs1,  noise_cs2,    noise_amp1,    noise_amp2;

  // Returns 0 for a name the model does not have.
  function automatic bit set_parameter(input string name, input real value);
    set_parameter = 1'b1;
    if      (name == "int1_gain")      int1_gain      = value;
    else if (name == "int1_dac_pos")   int1_dac_pos   = value;
    else if (name == "int1_dac_neg")   int1_dac_neg   = value;
    else if (name == "int1_leak")      int1_leak      = value;
    else if (name == "int1_offset")    int1_offset    = value;
    else if (name == "int1_deadzone")  int1_deadzone  = value;
    else if (name == "int1_settle")    int1_settle    = value;
    else if (name == "int2_gain")      int2_gain      = value;
    else if (name == "int2_dac_pos")   int2_dac_pos   = value;
    else if (name == "int2_dac_neg")   int2_dac_neg   = value;
    else if (name == "int2_leak")      int2_leak      = value;
    else if (name == "int2_offset")    int2_offset    = value;
    else if (name == "int2_deadzone")  int2_deadzone  = value;
    else if (name == "int2_settle")    int2_settle    = value;
    else if (name == "cmp_offset")     cmp_offset     = value;
    else if (name == "cmp_hysteresis") cmp_hysteresis = value;
    else if (name == "noise_cs1")      noise_cs1      = value;
    else if (name == "noise_cs2")      noise_cs2      = value;
    else if (name == "noise_amp1")     noise_amp1     = value;
    else if (name == "noise_amp2")     noise_amp2     = value;
    else                               set_parameter  = 1'b0;
  endfunction

  // ----------------------------------------------------------------------------
  // Noise
  // ----------------------------------------------------------------------------
  // Each source draws from its own seed, and only when its rms is above zero,
  // so it keeps its samples when the other sources are switched off.

  // $dist_normal returns integers, so it draws in millionths of one rms.
  localparam int SCALE = 1_000_000;

  integer seed_cs1  = 4;
  integer seed_amp1 = 5;
  integer seed_cs2  = 6;
  integer seed_amp2 = 7;

  task seed_noise(input integer seed);
    seed_cs1  = 4 * seed;
    seed_amp1 = 4 * seed + 1;
    seed_cs2  = 4 * seed + 2;
    seed_amp2 = 4 * seed + 3;
  endtask

  // ----------------------------------------------------------------------------
  // Loop
  // ----------------------------------------------------------------------------
  // The steps are written out, since function calls took about a third of
  // the run time in Icarus.

  real y1 = 0.0;
  real y2 = 0.0;
  real v  = -1.0;
  real e_cs1, e_amp1, e_cs2, e_amp2;
  real d1, d2, s1, s2;

  always @(posedge clk) begin
    e_cs1  = 0.0;
    e_amp1 = 0.0;
    e_cs2  = 0.0;
    e_amp2 = 0.0;
    if (noisy) begin
      if (noise_cs1  != 0.0) e_cs1  = noise_cs1  * $dist_normal(seed_cs1,  0, SCALE) / SCALE;
      if (noise_amp1 != 0.0) e_amp1 = noise_amp1 * $dist_normal(seed_amp1, 0, SCALE) / SCALE;
      if (noise_cs2  != 0.0) e_cs2  = noise_cs2  * $dist_normal(seed_cs2,  0, SCALE) / SCALE;
      if (noise_amp2 != 0.0) e_amp2 = noise_amp2 * $dist_normal(seed_amp2, 0, SCALE) / SCALE;
    end

    // first integrator
    d1 = (v > 0.0) ? int1_dac_pos : int1_dac_neg;
    s1 = int1_gain * (u + e_cs1 + e_amp1) - d1 + int1_offset;
    y1 = (1.0 - int1_leak) * y1 + s1
         - int1_deadzone * ((s1 > 0.0) ? 1.0 : (s1 < 0.0) ? -1.0 : 0.0)
         - int1_settle * s1 * ((s1 < 0.0) ? -s1 : s1);

    // second integrator
    d2 = (v > 0.0) ? int2_dac_pos : int2_dac_neg;
    s2 = int2_gain * (y1 + e_cs2 + e_amp2) - d2 + int2_offset;
    y2 = (1.0 - int2_leak) * y2 + s2
         - int2_deadzone * ((s2 > 0.0) ? 1.0 : (s2 < 0.0) ? -1.0 : 0.0)
         - int2_settle * s2 * ((s2 < 0.0) ? -s2 : s2);

    // comparator
    v = (y2 + cmp_offset > -v * cmp_hysteresis / 2.0) ? 1.0 : -1.0;
  end

  assign dout = (v > 0.0);

endmodule
