// Sideband frame sender: start, command, data, even parity, stop, then one idle bit.
module huixt_sb_send (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] command,
  input  logic [7:0] data,
  output logic       busy,
  output logic       done,     // one clock after the idle bit
  output logic       line
);

  logic [14:0] shift;        // command, data, parity, stop and idle bits still to go
  logic [3:0]  bit_index;
  logic [1:0]  tick;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift     <= 15'h7fff;
      bit_index <= 4'd0;
      tick      <= 2'd0;
      busy      <= 1'b0;
      done      <= 1'b0;
      line      <= 1'b1;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) begin
          shift     <= {1'b1, 1'b1, ^{data, command}, data, command};
          bit_index <= 4'd0;
          tick      <= 2'd0;
          busy      <= 1'b1;
          line      <= 1'b0;
        end
      end else begin
        tick <= tick + 2'd1;
        if (tick == 2'd3) begin
          if (bit_index == 4'd15) begin
            busy <= 1'b0;
            done <= 1'b1;
            line <= 1'b1;
          end else begin
            bit_index <= bit_index + 4'd1;
            shift     <= {1'b1, shift[14:1]};
            line      <= shift[0];
          end
        end
      end
    end
  end

endmodule
