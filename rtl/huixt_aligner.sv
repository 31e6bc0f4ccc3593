// Word aligner over two received words, with the marker search at every bit offset.
module huixt_aligner (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] raw,
  input  logic        raw_valid,
  input  logic [3:0]  offset,
  output logic [15:0] raw_out,       // raw word, registered beside the aligned one
  output logic [15:0] aligned,
  output logic        aligned_valid,
  output logic        found,         // marker at found_offset in the last two words
  output logic [3:0]  found_offset
);

  localparam logic [15:0] MARKER = 16'h0f35;

  logic [15:0] previous;
  logic [31:0] window;             // previous word in the low half: earlier on the line
  logic [15:0] shifted;
  logic        match_any;
  logic [3:0]  match_offset;

  assign window  = {raw, previous};
  assign shifted = 16'(window >> offset);

  always_comb begin
    match_any    = 1'b0;
    match_offset = 4'd0;
    for (int k = 15; k >= 0; k--) begin
      if (window[k +: 16] == MARKER) begin
        match_any    = 1'b1;
        match_offset = 4'(k);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous      <= 16'd0;
      raw_out       <= 16'd0;
      aligned       <= 16'd0;
      aligned_valid <= 1'b0;
      found         <= 1'b0;
      found_offset  <= 4'd0;
    end else begin
      aligned_valid <= raw_valid;
      if (raw_valid) begin
        previous     <= raw;
        raw_out      <= raw;
        aligned      <= shifted;
        found        <= match_any;
        found_offset <= match_offset;
      end
    end
  end

endmodule
