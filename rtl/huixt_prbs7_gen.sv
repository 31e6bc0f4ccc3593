// PRBS7 (x^7 + x^6 + 1) generator, sixteen bits a clock, bit 0 first.
module huixt_prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0]  state;   // last seven bits sent, bit 6 the latest
  logic [22:0] stream;

  always_comb begin
    stream = {16'h0000, state};
    for (int i = 0; i < 16; i++)
      stream[i + 7] = stream[i + 1] ^ stream[i];
  end

  assign word = stream[22:7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= 7'h7f;
    else if (advance)
      state <= stream[22:16];
  end

endmodule
