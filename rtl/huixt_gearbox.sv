// 16-to-8 gearbox from the core clock onto the word clock, low byte first, with the codes beside it.
module huixt_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic [15:0] word_core,
  input  logic [4:0]  code_core,    // {sgn, mag}
  output logic [7:0]  word,
  output logic [4:0]  code
);

  logic core_toggle;
  logic seen_toggle;
  logic low_half;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      core_toggle <= 1'b0;
    else
      core_toggle <= !core_toggle;
  end

  // The edge of clk_word between two clk edges sees the toggle already flipped. That edge takes
  // the low byte and the new code, so a code change lands with the first byte of its word. The
  // clk to clk_word paths are timed as synchronous, since both clocks come from one source.
  assign low_half = core_toggle != seen_toggle;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      seen_toggle <= 1'b0;
      word        <= 8'd0;
      code        <= 5'd0;
    end else begin
      seen_toggle <= core_toggle;
      if (low_half) begin
        word <= word_core[7:0];
        code <= code_core;
      end else begin
        word <= word_core[15:8];
      end
    end
  end

endmodule
