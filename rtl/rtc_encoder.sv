// RTC encoder

module rtc_encoder #(
  parameter int N = 32,
  parameter logic [15:0] SEED = 16'hACE1
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [$clog2(N)+4:0] code,
  input  logic                 rtc_en,
  input  logic                 rtz_en,
  input  logic                 test_en,
  input  logic [$clog2(N)-1:0] test_sel,
  output logic [N-1:0]         unit_on,
  output logic [4:0]           bin_on,
  output logic                 rtz_on
);

  localparam int W = $clog2(N);
  localparam int PERIOD = 4;

  // Check parameters
  if (SEED == 16'd0) begin : g_seed_check
    $error("rtc_encoder: SEED must be nonzero, the LFSR would stay at zero");
  end
  if (N < 2 || N != 2 ** W) begin : g_ring_check
    $error("rtc_encoder: N must be a power of two");
  end

  // Input register
  logic [W+4:0] code_q;
  logic         rtc_q;
  logic         rtz_q;
  logic         test_q;
  logic [W-1:0] sel_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      rtc_q  <= 1'b0;
      rtz_q  <= 1'b0;
      test_q <= 1'b0;
      sel_q  <= '0;
    end else begin
      code_q <= code;
      rtc_q  <= rtc_en;
      rtz_q  <= rtz_en;
      test_q <= test_en;
      sel_q  <= test_sel;
    end
  end

  // Pointer, period count and LFSR
  logic [W-1:0]                  pointer;
  logic [$clog2(PERIOD+1)-1:0]   count;
  logic [15:0]                   lfsr;
  logic                          regenerate;
  logic [W-1:0]                  start;
  logic [15:0]                   lfsr_leap;

  // Step x^16 + x^14 + x^13 + x^11 + 1 once, shifting right
  function automatic logic [15:0] lfsr_step(input logic [15:0] state);
    return {state[0] ^ state[2] ^ state[3] ^ state[5], state[15:1]};
  endfunction

  // Leap W steps in one clock. Each pointer then takes W fresh bits of the
  // sequence, where a single step would shift the old pointer by one bit.
  function automatic logic [15:0] leap(input logic [15:0] state);
    for (int step = 0; step < W; step++)
      state = lfsr_step(state);
    return state;
  endfunction

  // Take the new pointer from the state after the leap, that is from bits
  // 2W-1 to W of the state before it, so SEED sets the first pointer there.
  assign lfsr_leap  = leap(lfsr);
  assign regenerate = rtc_q && !test_q && count == PERIOD;
  assign start      = !rtc_q ? '0 : regenerate ? lfsr_leap[W-1:0] : pointer;

  // A test sample clears the count, so the next RTC sample opens a full
  // period on the pointer that stands. A thermometer sample (rtc_en low) also
  // parks the pointer at 0. Neither steps the LFSR, which resumes its sequence.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= '0;
      count   <= '0;
      lfsr    <= SEED;
    end else if (test_q) begin
      count <= '0;
    end else if (!rtc_q) begin
      pointer <= '0;
      count   <= '0;
    end else begin
      pointer <= start;
      count   <= regenerate ? 1 : count + 1'b1;
      if (regenerate)
        lfsr <= lfsr_leap;
    end
  end

  // Select k units from the start pointer round the ring
  logic [N-1:0] selection;
  logic [W-1:0] units;

  assign units = code_q[W+4:5];

  always_comb begin
    for (int i = 0; i < N; i++)
      selection[i] = W'(i - start) < units;
  end

  // Output register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unit_on <= '0;
      bin_on  <= '0;
      rtz_on  <= 1'b0;
    end else if (test_q) begin
      unit_on <= N'(1) << sel_q;
      bin_on  <= '0;
      rtz_on  <= rtz_q;
    end else begin
      unit_on <= selection;
      bin_on  <= code_q[4:0];
      rtz_on  <= rtz_q;
    end
  end

endmodule
