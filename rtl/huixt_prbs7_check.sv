// Self-synchronising PRBS7 checker, sixteen bits a clock.
module huixt_prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        valid,
  output logic [4:0]  errors,       // error flags in the last valid word
  output logic        errors_valid
);

  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] flags;
  logic [4:0]  count;

  assign stream = {word, history};

  // A bit that ends seven zeros in a row is an error too: PRBS7 never sends more than six, and
  // the recurrence alone reads an all-zero stream as error-free.
  always_comb begin
    count = 5'd0;
    for (int i = 0; i < 16; i++) begin
      flags[i] = (stream[i + 7] ^ stream[i + 1] ^ stream[i]) || stream[i + 1 +: 7] == 7'd0;
      count    = count + {4'd0, flags[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history      <= 7'd0;
      errors       <= 5'd0;
      errors_valid <= 1'b0;
    end else begin
      errors_valid <= valid;
      if (valid) begin
        history <= word[15:9];
        errors  <= count;
      end
    end
  end

endmodule
