// Encoder with stimulus player for d_cosim

`timescale 1ns / 1ps

module encoder_player #(
  parameter int DEPTH = 8192
) (
  input  logic [1:0]  control,
  output logic [31:0] unit_on,
  output logic [5:0]  bin_rtz_on
);

  // The ngspice Icarus shim moves at most 32 bits through one port, so the
  // outputs are two ports. Their bits follow the deck's output vector in
  // declaration order, MSB first: unit_on[31] ... unit_on[0], then
  // bin_on[4] ... bin_on[0] and last rtz_on.

  logic clk;
  logic rst_n;

  assign {rst_n, clk} = control;

  // Load words {rtz_en, rtc_en, test_en, test_sel[4:0], code[9:0]}
  logic [17:0] words [DEPTH];
  int          count;

  initial begin
    string       path;
    string       line;
    int          file;
    int          first;
    logic [31:0] value;

    if (!$value$plusargs("stimulus:%s", path))
      $fatal(1, "encoder_player: no +stimulus:FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "encoder_player: cannot open %s", path);

    // Read one hex word a line, skipping blank lines and // comments
    count = 0;
    while ($fgets(line, file) != 0) begin
      first = 0;
      while (first < line.len() && line[first] <= " ")
        first++;
      if (first == line.len() || line.substr(first, first + 1) == "//")
        continue;
      if ($sscanf(line, "%h", value) != 1 || $isunknown(value) || value >= 2 ** 18)
        $fatal(1, "encoder_player: bad word %0d in %s: %s", count, path, line);
      if (count == DEPTH)
        $fatal(1, "encoder_player: more than %0d words in %s", DEPTH, path);
      words[count] = value[17:0];
      count++;
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "encoder_player: no words in %s", path);
    $display("encoder_player: %0d words from %s", count, path);
  end

  // Apply one word a clock like the upstream register, hold the last word
  logic [17:0] word;
  int          index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word  <= '0;
      index <= 0;
    end else begin
      word <= words[index];
      if (index < count - 1)
        index <= index + 1;
    end
  end

  rtc_encoder #(.N(32)) encoder (
    .clk      (clk),
    .rst_n    (rst_n),
    .code     (word[9:0]),
    .rtc_en   (word[16]),
    .rtz_en   (word[17]),
    .test_en  (word[15]),
    .test_sel (word[14:10]),
    .unit_on  (unit_on),
    .bin_on   (bin_rtz_on[5:1]),
    .rtz_on   (bin_rtz_on[0])
  );

endmodule
