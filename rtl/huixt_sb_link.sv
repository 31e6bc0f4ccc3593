// One end of the sideband: commands out with ACK time-out and retries, ACKs back for commands in.
module huixt_sb_link (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sb_in,
  output logic        sb_out,
  input  logic [15:0] t_ack,

  // outgoing request
  input  logic        request,        // pulse, taken when request_busy is low
  input  logic [3:0]  request_command,
  input  logic [7:0]  request_data,
  input  logic        abort,
  output logic        request_busy,
  output logic        request_done,   // pulse, matching ACK received
  output logic        request_fail,   // pulse, no ACK after three retries
  output logic        retry,          // pulse, frame sent again

  // incoming commands
  output logic        command_valid,
  output logic [3:0]  command,
  output logic [7:0]  command_data,
  output logic        frame_error,

  // ACK for an applied command
  input  logic        acknowledge,
  input  logic [3:0]  acknowledge_command,
  input  logic [7:0]  acknowledge_data
);

  typedef enum logic [1:0] {IDLE, SEND, WAIT} request_state_t;

  request_state_t state;
  logic [3:0]  held_command;
  logic [7:0]  held_data;
  logic [1:0]  retries;
  logic [15:0] timer;
  logic        ack_pending;
  logic [3:0]  ack_command;
  logic [7:0]  ack_data;
  logic        sending_request;

  logic        frame_valid;
  logic [3:0]  frame_command;
  logic [7:0]  frame_data;
  logic        send_start;
  logic [3:0]  send_command;
  logic [7:0]  send_data;
  logic        send_busy;
  logic        send_done;
  logic        ack_match;

  huixt_sb_receive receiver (
    .clk(clk), .rst_n(rst_n), .sb_in(sb_in),
    .frame_valid(frame_valid), .command(frame_command), .data(frame_data),
    .frame_error(frame_error)
  );

  huixt_sb_send sender (
    .clk(clk), .rst_n(rst_n), .start(send_start), .command(send_command), .data(send_data),
    .busy(send_busy), .done(send_done), .line(sb_out)
  );

  // INCOMING FRAMES
  assign command_valid = frame_valid && !frame_command[3];
  assign command       = frame_command;
  assign command_data  = frame_data;
  assign ack_match     = frame_valid && frame_command == {1'b1, held_command[2:0]}
                         && frame_data == held_data && state != IDLE;

  // SENDER ARBITRATION
  always_comb begin
    send_start   = 1'b0;
    send_command = ack_command;
    send_data    = ack_data;
    if (!send_busy) begin
      if (ack_pending) begin
        send_start = 1'b1;
      end else if (state == SEND && !abort) begin
        send_start   = 1'b1;
        send_command = held_command;
        send_data    = held_data;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_pending <= 1'b0;
      ack_command <= 4'd0;
      ack_data    <= 8'd0;
    end else if (acknowledge) begin
      ack_pending <= 1'b1;
      ack_command <= acknowledge_command | 4'h8;
      ack_data    <= acknowledge_data;
    end else if (send_start && ack_pending) begin
      ack_pending <= 1'b0;
    end
  end

  // REQUESTER
  assign request_busy = state != IDLE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      held_command    <= 4'd0;
      held_data       <= 8'd0;
      retries         <= 2'd0;
      timer           <= 16'd0;
      sending_request <= 1'b0;
      request_done    <= 1'b0;
      request_fail    <= 1'b0;
      retry           <= 1'b0;
    end else begin
      request_done <= 1'b0;
      request_fail <= 1'b0;
      retry        <= 1'b0;

      if (send_start)
        sending_request <= !ack_pending;
      else if (send_done)
        sending_request <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else if (ack_match) begin
        state        <= IDLE;
        request_done <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            if (request) begin
              state        <= SEND;
              held_command <= request_command;
              held_data    <= request_data;
              retries      <= 2'd0;
            end
          end

          SEND: begin
            if (send_start && !ack_pending) begin
              timer <= 16'd0;
              state <= WAIT;
            end
          end

          // the ACK time-out runs from the end of the frame
          WAIT: begin
            if (!sending_request)
              timer <= timer + 16'd1;
            if (!sending_request && timer + 16'd1 >= t_ack) begin
              if (retries == 2'd3) begin
                state        <= IDLE;
                request_fail <= 1'b1;
              end else begin
                retries <= retries + 2'd1;
                retry   <= 1'b1;
                state   <= SEND;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
