// ------------------------------------------------------------------------------
// sinc3.sv  --  sinc3 decimator, ratio 64 or 256
// ------------------------------------------------------------------------------
// Latency: word and valid are registered at the third clock edge after the
// edge that takes sample m*R, the last sample of the word's window.

`timescale 1ns / 1ps

module sinc3 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               ratio,
  input  logic               din,
  output logic signed [25:0] word,
  output logic               valid
);

  localparam int WIDTH = 26;

  logic              [7:0] count;
  logic              [2:0] instants;
  logic                    armed;
  logic                    ratio_q;
  logic signed [WIDTH-1:0] integ1, integ2, integ3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;
  logic signed [WIDTH-1:0] sample;
  logic                    clear;
  logic                    wrap;
  logic                    strobe;

  // ----------------------------------------------------------------------------
  // Control
  // ----------------------------------------------------------------------------
  // The change detector is disarmed on the first edge after reset because
  // ratio_q has no reset value that matches both settings of ratio.
  assign clear  = armed && (ratio != ratio_q);
  assign wrap   = ratio ? (count == 8'd255) : (count == 8'd63);
  assign sample = din ? WIDTH'(1) : -WIDTH'(1);

  // The third integrator lags the input by two samples, so the combs take it
  // when count is 2. The first strobe after a clear carries only zeros and is
  // counted as instant 0, so valid is first set at instant 4.
  assign strobe = (count == 8'd2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed   <= 1'b0;
      ratio_q <= 1'b0;
    end else begin
      armed   <= 1'b1;
      ratio_q <= ratio;
    end
  end

  // sample counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else if (clear || wrap)
      count <= '0;
    else
      count <= count + 8'd1;
  end

  // instants since clear, saturating
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      instants <= '0;
    else if (clear)
      instants <= '0;
    else if (strobe && instants != 3'd4)
      instants <= instants + 3'd1;
  end

  // ----------------------------------------------------------------------------
  // Integrators, input rate
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else if (clear) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + sample;
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // ----------------------------------------------------------------------------
  // Combs, output rate
  // ----------------------------------------------------------------------------
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
    end else if (clear) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= strobe && (instants == 3'd4);
      if (strobe) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
      end
    end
  end

endmodule
