// Byte pairs from the word clock into the core clock through an eight-entry gray-coded FIFO.
module huixt_rx_fifo (
  input  logic        wclk,
  input  logic        rst_wclk_n,
  input  logic [7:0]  din,
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word,
  output logic        valid,
  output logic        underflow,    // pulse, ran empty after it started
  output logic        overflow      // pulse, a word arrived while full and was dropped
);

  // Reading starts at this synchronised fill, which leaves the FIFO about half full.
  localparam int START_FILL = 1;

  logic [15:0] memory [8];
  logic        high_half;
  logic [7:0]  low_byte;
  logic [3:0]  write_binary;
  logic [3:0]  write_gray;
  logic [3:0]  read_gray_meta;
  logic [3:0]  read_gray_sync;
  logic [3:0]  read_binary_sync;
  logic        full;
  logic [3:0]  read_binary;
  logic [3:0]  read_gray;
  logic [3:0]  write_gray_meta;
  logic [3:0]  write_gray_sync;
  logic [3:0]  fill;
  logic        started;
  logic        dropping;          // the last word was dropped
  logic        drop_toggle;       // flips at the first dropped word of a run
  logic        drop_seen;
  logic        drop_last;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    gray_to_binary[3] = gray[3];
    for (int i = 2; i >= 0; i--)
      gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
  endfunction

  // WRITE SIDE
  assign read_binary_sync = gray_to_binary(read_gray_sync);
  assign full             = (write_binary - read_binary_sync) == 4'd8;

  always_ff @(posedge wclk or negedge rst_wclk_n) begin
    if (!rst_wclk_n) begin
      high_half      <= 1'b0;
      low_byte       <= 8'd0;
      write_binary   <= 4'd0;
      write_gray     <= 4'd0;
      dropping       <= 1'b0;
      drop_toggle    <= 1'b0;
      read_gray_meta <= 4'd0;
      read_gray_sync <= 4'd0;
      for (int i = 0; i < 8; i++)
        memory[i] <= 16'd0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
      high_half      <= !high_half;
      if (!high_half) begin
        low_byte <= din;
      end else if (!full) begin
        memory[write_binary[2:0]] <= {din, low_byte};
        write_binary <= write_binary + 4'd1;
        write_gray   <= (write_binary + 4'd1) ^ ((write_binary + 4'd1) >> 1);
        dropping     <= 1'b0;
      end else begin
        dropping <= 1'b1;
        if (!dropping)
          drop_toggle <= !drop_toggle;
      end
    end
  end

  // One toggle a run of dropped words, so a stopped core clock cannot hide it by an even count.
  huixt_sync drop_sync (.clk(clk), .rst_n(rst_n), .d(drop_toggle), .q(drop_seen));

  // READ SIDE
  assign fill = gray_to_binary(write_gray_sync) - read_binary;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_binary     <= 4'd0;
      read_gray       <= 4'd0;
      write_gray_meta <= 4'd0;
      write_gray_sync <= 4'd0;
      started         <= 1'b0;
      word            <= 16'd0;
      valid           <= 1'b0;
      underflow       <= 1'b0;
      overflow        <= 1'b0;
      drop_last       <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      valid           <= 1'b0;
      underflow       <= 1'b0;
      overflow        <= drop_seen != drop_last;
      drop_last       <= drop_seen;

      if (!started && fill >= 4'(START_FILL))
        started <= 1'b1;

      if (started) begin
        if (fill != 4'd0) begin
          word        <= memory[read_binary[2:0]];
          valid       <= 1'b1;
          read_binary <= read_binary + 4'd1;
          read_gray   <= (read_binary + 4'd1) ^ ((read_binary + 4'd1) >> 1);
        end else begin
          underflow <= 1'b1;
        end
      end
    end
  end

endmodule
