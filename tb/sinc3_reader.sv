// ------------------------------------------------------------------------------
// sinc3_reader.sv  --  file-driven sinc3 wrapper for bitstream readings
// ------------------------------------------------------------------------------
// Each valid word is written as "edge word", where edge counts the clock edges
// since reset and edge 1 takes the first bit. The last line is "end N", with N
// the number of bits read.
`timescale 1ns / 1ps

module sinc3_reader;

  localparam int PERIOD = 10;
  localparam int FLUSH  = 8;

  logic               clk   = 1'b0;
  logic               rst_n;
  logic               ratio = 1'b0;
  logic               din   = 1'b0;
  logic signed [25:0] word;
  logic               valid;

  sinc3 dut (
    .clk   (clk),
    .rst_n (rst_n),
    .ratio (ratio),
    .din   (din),
    .word  (word),
    .valid (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  string bits_path;
  string words_path;
  int    select;
  int    source;
  int    sink;
  int    character;
  int    edges = 0;
  bit    bits [$];

  always @(posedge clk)
    if (rst_n === 1'b1) edges++;

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if ($isunknown(valid) || (valid && $isunknown(word)))
        $fatal(1, "sinc3_reader: unknown output at edge %0d", edges);
      if (valid)
        $fdisplay(sink, "%0d %0d", edges, word);
    end
  end

  initial begin
    if (!$value$plusargs("bits=%s", bits_path))
      $fatal(1, "sinc3_reader: +bits=FILE is missing");
    if (!$value$plusargs("words=%s", words_path))
      $fatal(1, "sinc3_reader: +words=FILE is missing");
    if (!$value$plusargs("ratio=%d", select) || (select != 0 && select != 1))
      $fatal(1, "sinc3_reader: +ratio=0 or +ratio=1 is required");

    // bitstream
    source = $fopen(bits_path, "r");
    if (source == 0)
      $fatal(1, "sinc3_reader: cannot open %s", bits_path);
    character = $fgetc(source);
    while (character != -1) begin
      case (character)
        "0":                 bits.push_back(1'b0);
        "1":                 bits.push_back(1'b1);
        " ", "\t", "\n", 13: ;
        default: $fatal(1, "sinc3_reader: character %0d in %s is not a bit", character, bits_path);
      endcase
      character = $fgetc(source);
    end
    $fclose(source);

    sink = $fopen(words_path, "w");
    if (sink == 0)
      $fatal(1, "sinc3_reader: cannot open %s", words_path);

    // reset, then one bit per clock
    ratio = select[0];
    #1 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    foreach (bits[i]) begin
      din = bits[i];
      @(negedge clk);
    end

    // The last words leave the pipeline a few clocks after their last bit.
    din = 1'b0;
    repeat (FLUSH) @(negedge clk);

    $fdisplay(sink, "end %0d", bits.size());
    $fclose(sink);
    $finish(0);
  end

endmodule
