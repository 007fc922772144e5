// ------------------------------------------------------------------------------
// tahra_loop_tb.sv  --  file-driven runs of the loop model
// ------------------------------------------------------------------------------
// The bits file holds one 0 or 1 per clock, bit n being v[n+1], in lines of
// 64, and ends with the line "end N" for N bits.

`timescale 1ns / 1ps

module tahra_loop_tb;

  localparam int PERIOD = 10;
  localparam int LINE   = 64;
  localparam int COUNT  = 20;
  localparam real PI    = 3.14159265358979323846;

  const string NAMES [COUNT] = '{
    "int1_gain", "int1_dac_pos", "int1_dac_neg", "int1_leak", "int1_offset",
    "int1_deadzone", "int1_settle",
    "int2_gain", "int2_dac_pos", "int2_dac_neg", "int2_leak", "int2_offset",
    "int2_deadzone", "int2_settle",
    "cmp_offset", "cmp_hysteresis",
    "noise_cs1", "noise_cs2", "noise_amp1", "noise_amp2"
  };

  logic clk   = 1'b0;
  logic noisy = 1'b1;
  real  u     = 0.0;
  logic dout;

  tahra_loop dut (
    .clk   (clk),
    .noisy (noisy),
    .u     (u),
    .dout  (dout)
  );

  // ----------------------------------------------------------------------------
  // Text parsing
  // ----------------------------------------------------------------------------

  function automatic bit blank(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == 13;
  endfunction

  function automatic string trim(input string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // Text before a '#', trimmed
  function automatic string content(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        if (i == 0) return "";
        return trim(line.substr(0, i - 1));
      end
    return trim(line);
  endfunction

  function automatic bit has_digit(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] >= "0" && text[i] <= "9") return 1'b1;
    return 1'b0;
  endfunction

  function automatic int parameter_index(input string name);
    foreach (NAMES[i])
      if (NAMES[i] == name) return i;
    return -1;
  endfunction

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  real given [COUNT];
  bit  seen  [COUNT];

  task automatic read_parameters(input string path);
    int    source;
    int    row = 0;
    int    equals;
    int    index;
    string line;
    string text;
    string name;
    string field;
    string extra;
    real   value;

    source = $fopen(path, "r");
    if (source == 0)
      $fatal(1, "tahra_loop_tb: cannot open %s", path);
    while ($fgets(line, source) != 0) begin
      row++;
      text = content(line);
      if (text == "") continue;

      equals = -1;
      for (int i = 0; i < text.len() && equals < 0; i++)
        if (text[i] == "=") equals = i;
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "tahra_loop_tb: %s:%0d: expected name = value, got '%s'", path, row, text);
      name  = trim(text.substr(0, equals - 1));
      field = trim(text.substr(equals + 1, text.len() - 1));
      if (name == "" || $sscanf(name, "%s%s", name, extra) != 1)
        $fatal(1, "tahra_loop_tb: %s:%0d: bad name in '%s'", path, row, text);
      if (!has_digit(field) || $sscanf(field, "%f%s", value, extra) != 1)
        $fatal(1, "tahra_loop_tb: %s:%0d: value of %s is not a number", path, row, name);

      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "tahra_loop_tb: %s:%0d: unknown parameter %s", path, row, name);
      if (seen[index])
        $fatal(1, "tahra_loop_tb: %s:%0d: %s is given twice", path, row, name);
      given[index] = value;
      seen[index]  = 1'b1;
    end
    $fclose(source);

    foreach (NAMES[i]) begin
      if (!seen[i])
        $fatal(1, "tahra_loop_tb: %s: parameter %s is missing", path, NAMES[i]);
      if (!dut.set_parameter(NAMES[i], given[i]))
        $fatal(1, "tahra_loop_tb: the model has no parameter %s", NAMES[i]);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  // A sine of amplitude A at bin k of the whole record, or DC segments read
  // from a file of "level clocks" lines.

  real levels  [$];
  int  lengths [$];

  task automatic read_segments(input string path);
    int    source;
    int    row = 0;
    int    length;
    string line;
    string text;
    string extra;
    real   level;

    source = $fopen(path, "r");
    if (source == 0)
      $fatal(1, "tahra_loop_tb: cannot open %s", path);
    while ($fgets(line, source) != 0) begin
      row++;
      text = content(line);
      if (text == "") continue;
      if ($sscanf(text, "%f %d%s", level, length, extra) != 2 || length <= 0)
        $fatal(1, "tahra_loop_tb: %s:%0d: expected 'level clocks', got '%s'", path, row, text);
      levels.push_back(level);
      lengths.push_back(length);
    end
    $fclose(source);
    if (levels.size() == 0)
      $fatal(1, "tahra_loop_tb: %s holds no segment", path);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  string  params_path;
  string  bits_path;
  string  segments_path;
  real    amplitude;
  int     tone_bin;
  int     clocks = 0;
  int     seed   = 1;
  int     sink;
  bit     sine;
  int     n;

  // Bits leave in whole lines, since one $fwrite per bit added about 15 % to
  // the run time.
  logic [LINE-1:0] line_bits;

  task clock(input real level);
    u = level;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    line_bits[LINE - 1 - n % LINE] = dout;
    n++;
    if (n % LINE == 0) $fwrite(sink, "%b\n", line_bits);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "tahra_loop_tb: +params=FILE is missing");
    if (!$value$plusargs("bits=%s", bits_path))
      $fatal(1, "tahra_loop_tb: +bits=FILE is missing");
    void'($value$plusargs("seed=%d", seed));
    noisy = !$test$plusargs("noiseless");

    sine = $value$plusargs("amplitude=%f", amplitude);
    if (sine == $value$plusargs("segments=%s", segments_path))
      $fatal(1, "tahra_loop_tb: give either +amplitude=A with +bin=K and +clocks=N, %s",
             "or +segments=FILE");
    if (sine) begin
      if (!$value$plusargs("bin=%d", tone_bin) || !$value$plusargs("clocks=%d", clocks)
          || clocks <= 0)
        $fatal(1, "tahra_loop_tb: a sine needs +bin=K and +clocks=N");
    end else begin
      read_segments(segments_path);
    end

    read_parameters(params_path);
    dut.seed_noise(seed);

    sink = $fopen(bits_path, "w");
    if (sink == 0)
      $fatal(1, "tahra_loop_tb: cannot open %s", bits_path);

    n = 0;
    if (sine) begin
      for (int i = 0; i < clocks; i++)
        clock(amplitude * $sin(2.0 * PI * ((longint'(tone_bin) * i) % clocks) / clocks));
    end else begin
      foreach (levels[s])
        for (int i = 0; i < lengths[s]; i++)
          clock(levels[s]);
    end

    for (int i = 0; i < n % LINE; i++)
      $fwrite(sink, "%b", line_bits[LINE - 1 - i]);
    if (n % LINE != 0) $fwrite(sink, "\n");
    $fwrite(sink, "end %0d\n", n);
    $fclose(sink);
    $finish(0);
  end

endmodule
