// Sideband frame receiver behind a two-flop synchroniser, sampling each bit at its middle.
module huixt_sb_receive (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sb_in,
  output logic       frame_valid,
  output logic [3:0] command,
  output logic [7:0] data,
  output logic       frame_error
);

  logic        line;
  logic        busy;
  logic [1:0]  tick;
  logic [3:0]  bit_index;
  logic [12:0] shift;        // command, data and parity, LSB first

  huixt_sync #(.RESET_VALUE(1'b1)) line_sync (
    .clk(clk), .rst_n(rst_n), .d(sb_in), .q(line)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      tick        <= 2'd0;
      bit_index   <= 4'd0;
      shift       <= 13'd0;
      frame_valid <= 1'b0;
      frame_error <= 1'b0;
      command     <= 4'd0;
      data        <= 8'd0;
    end else begin
      frame_valid <= 1'b0;
      frame_error <= 1'b0;

      if (!busy) begin
        if (!line) begin
          busy      <= 1'b1;
          tick      <= 2'd1;
          bit_index <= 4'd0;
        end
      end else begin
        tick <= tick + 2'd1;
        if (tick == 2'd2) begin
          bit_index <= bit_index + 4'd1;

          // start bit must still be low at its middle
          if (bit_index == 4'd0) begin
            if (line) begin
              busy        <= 1'b0;
              frame_error <= 1'b1;
            end
          end else if (bit_index <= 4'd13) begin
            shift <= {line, shift[12:1]};
          end else begin
            busy <= 1'b0;
            if (line && !(^shift)) begin
              frame_valid <= 1'b1;
              command     <= shift[3:0];
              data        <= shift[11:4];
            end else begin
              frame_error <= 1'b1;
            end
          end
        end
      end
    end
  end

endmodule
