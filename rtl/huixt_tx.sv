// Transmit end of the lane logic: word source, gearbox, crosstalk code, sideband and registers.
module huixt_tx (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk_word,
  output logic [7:0]  word,
  input  logic [15:0] payload,
  output logic        payload_take,
  output logic        xt_sgn,
  output logic [3:0]  xt_mag,
  output logic        pden,
  output logic [6:0]  phase,
  input  logic        sb_in,
  output logic        sb_out,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  localparam logic [15:0] MARKER       = 16'h0f35;
  localparam logic [1:0]  MODE_PRBS    = 2'd0;
  localparam logic [1:0]  MODE_MARKER  = 2'd1;
  localparam logic [1:0]  MODE_PAYLOAD = 2'd2;
  localparam logic [3:0]  CMD_SET_CODE  = 4'h1;
  localparam logic [3:0]  CMD_SET_MODE  = 4'h2;
  localparam logic [3:0]  CMD_SET_PHASE = 4'h3;
  localparam logic [3:0]  CMD_RESET     = 4'h4;
  localparam logic [6:0]  QUIET_CLOCKS  = 7'd64;   // a sideband frame and its idle bit
  localparam logic [15:0] T_ACK_MIN     = 16'd64;

  logic rst_core_n;
  logic rst_word_n;

  huixt_reset_sync core_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_core_n));
  huixt_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_n_sync(rst_word_n));

  // REGISTERS
  logic [1:0]  mode;
  logic [4:0]  code;              // {sgn, mag}
  logic [6:0]  phase_reg;
  logic        pden_reg;
  logic [15:0] t_ack;
  logic        sticky_sideband;
  logic        sticky_range;
  logic [15:0] count_applied;
  logic [15:0] count_drop;
  logic [15:0] count_retry;
  logic        reset_request;
  logic        reset_pending;
  logic [6:0]  reset_quiet;       // core clocks of idle line left before the first RESET
  logic        marker_pending;

  // SIDEBAND
  logic        request;
  logic        request_busy;
  logic        request_done;
  logic        request_fail;
  logic        retry;
  logic        command_valid;
  logic [3:0]  command;
  logic [7:0]  command_data;
  logic        frame_error;
  logic        acknowledge;
  logic [3:0]  acknowledge_command;
  logic [7:0]  acknowledge_data;

  huixt_sb_link link (
    .clk(clk), .rst_n(rst_core_n), .sb_in(sb_in), .sb_out(sb_out), .t_ack(t_ack),
    .request(request), .request_command(CMD_RESET), .request_data(8'h00), .abort(1'b0),
    .request_busy(request_busy), .request_done(request_done), .request_fail(request_fail),
    .retry(retry),
    .command_valid(command_valid), .command(command), .command_data(command_data),
    .frame_error(frame_error),
    .acknowledge(acknowledge), .acknowledge_command(acknowledge_command),
    .acknowledge_data(acknowledge_data)
  );

  // command check
  logic command_legal;
  logic signed [7:0] command_phase;

  assign command_phase = command_data;

  always_comb begin
    case (command)
      CMD_SET_CODE:  command_legal = command_data[7:5] == 3'd0;
      CMD_SET_MODE:  command_legal = command_data <= 8'd2;
      CMD_SET_PHASE: command_legal = command_phase >= -8'sd32 && command_phase <= 8'sd32;
      default:       command_legal = 1'b0;
    endcase
  end

  // APB DECODE
  logic        apb_write;
  logic        apb_access;
  logic        mapped;
  logic        write_legal;
  logic signed [6:0] write_phase;

  assign apb_access  = psel && penable;
  assign apb_write   = apb_access && pwrite;
  assign write_phase = pwdata[6:0];
  assign pready      = 1'b1;
  assign pslverr     = apb_access && !mapped;

  always_comb begin
    mapped      = 1'b1;
    write_legal = 1'b1;
    case (paddr)
      8'h00: write_legal = pwdata[31:1] == 31'd0;
      8'h04, 8'h08, 8'h20, 8'h24, 8'h28: ;
      8'h10: write_legal = pwdata[31:5] == 27'd0;
      8'h14: write_legal = pwdata[31:7] == 25'd0 && write_phase >= -7'sd32 && write_phase <= 7'sd32;
      8'h18: write_legal = pwdata[31:2] == 30'd0 && pwdata[1:0] <= MODE_PAYLOAD;
      8'h1c: write_legal = pwdata[31:1] == 31'd0;
      // An ACK cannot come back in less than one round trip on the sideband.
      8'h50: write_legal = pwdata[31:16] == 16'd0 && pwdata[15:0] >= T_ACK_MIN;
      default: begin
        mapped      = 1'b0;
        write_legal = 1'b0;
      end
    endcase
  end

  logic write_ok;
  assign write_ok = apb_write && mapped && write_legal;

  always_comb begin
    prdata = 32'd0;
    case (paddr)
      8'h04: prdata = {28'd0, payload_take, reset_pending, mode};
      8'h08: prdata = {23'd0, sticky_range, 6'd0, sticky_sideband, 1'b0};
      8'h10: prdata = {27'd0, code};
      8'h14: prdata = {25'd0, phase_reg};
      8'h18: prdata = {30'd0, mode};
      8'h1c: prdata = {31'd0, pden_reg};
      8'h20: prdata = {16'd0, count_applied};
      8'h24: prdata = {16'd0, count_drop};
      8'h28: prdata = {16'd0, count_retry};
      8'h50: prdata = {16'd0, t_ack};
      default: prdata = 32'd0;
    endcase
  end

  // CONTROL
  logic       mode_write;
  logic [1:0] mode_next;

  always_comb begin
    mode_write = 1'b0;
    mode_next  = mode;
    if (command_valid && command_legal && command == CMD_SET_MODE) begin
      mode_write = 1'b1;
      mode_next  = command_data[1:0];
    end
    if (write_ok && paddr == 8'h18) begin
      mode_write = 1'b1;
      mode_next  = pwdata[1:0];
    end
  end

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      mode                <= MODE_PRBS;
      code                <= 5'd0;
      phase_reg           <= 7'd0;
      pden_reg            <= 1'b0;
      t_ack               <= 16'd256;
      sticky_sideband     <= 1'b0;
      sticky_range        <= 1'b0;
      count_applied       <= 16'd0;
      count_drop          <= 16'd0;
      count_retry         <= 16'd0;
      reset_request       <= 1'b1;
      reset_pending       <= 1'b1;
      reset_quiet         <= QUIET_CLOCKS;
      marker_pending      <= 1'b0;
      request             <= 1'b0;
      acknowledge         <= 1'b0;
      acknowledge_command <= 4'd0;
      acknowledge_data    <= 8'd0;
    end else begin
      request     <= 1'b0;
      acknowledge <= 1'b0;

      // commands from the RX end
      if (command_valid && command_legal) begin
        case (command)
          CMD_SET_CODE:  code      <= command_data[4:0];
          CMD_SET_PHASE: phase_reg <= command_data[6:0];
          default: ;
        endcase
        acknowledge         <= 1'b1;
        acknowledge_command <= command;
        acknowledge_data    <= command_data;
        if (count_applied != 16'hffff)
          count_applied <= count_applied + 16'd1;
      end

      if ((frame_error || (command_valid && !command_legal)) && count_drop != 16'hffff)
        count_drop <= count_drop + 16'd1;

      // mode, with one marker word ahead of the payload
      if (mode_write) begin
        mode <= mode_next;
        if (mode_next == MODE_PAYLOAD && mode != MODE_PAYLOAD)
          marker_pending <= 1'b1;
        else if (mode_next != MODE_PAYLOAD)
          marker_pending <= 1'b0;
      end else if (mode == MODE_PAYLOAD && marker_pending) begin
        marker_pending <= 1'b0;
      end

      // RESET frame after reset or on request
      // A reset can cut a frame on the wire. The line stays idle for one frame and its idle
      // bit first, so the RX receiver ends the cut frame before RESET's start bit arrives.
      if (reset_quiet != 7'd0)
        reset_quiet <= reset_quiet - 7'd1;
      if (reset_request && !request_busy && reset_quiet == 7'd0) begin
        request       <= 1'b1;
        reset_request <= 1'b0;
      end
      if (request_done)
        reset_pending <= 1'b0;
      if (request_fail) begin
        reset_pending   <= 1'b0;
        sticky_sideband <= 1'b1;
      end
      if (retry && count_retry != 16'hffff)
        count_retry <= count_retry + 16'd1;

      // register writes
      if (apb_write && mapped && !write_legal)
        sticky_range <= 1'b1;
      if (apb_write && paddr == 8'h08) begin
        if (pwdata[1]) sticky_sideband <= 1'b0;
        if (pwdata[8]) sticky_range    <= 1'b0;
      end
      if (write_ok) begin
        case (paddr)
          8'h00: if (pwdata[0]) begin
                   reset_request <= 1'b1;
                   reset_pending <= 1'b1;
                 end
          8'h10: code      <= pwdata[4:0];
          8'h14: phase_reg <= pwdata[6:0];
          8'h1c: pden_reg  <= pwdata[0];
          8'h20: count_applied <= 16'd0;
          8'h24: count_drop    <= 16'd0;
          8'h28: count_retry   <= 16'd0;
          8'h50: t_ack     <= pwdata[15:0];
          default: ;
        endcase
      end
    end
  end

  // WORD SOURCE
  logic [15:0] prbs_word;
  logic [15:0] word_core;

  assign payload_take = mode == MODE_PAYLOAD && !marker_pending;

  huixt_prbs7_gen prbs (
    .clk(clk), .rst_n(rst_core_n), .advance(mode == MODE_PRBS), .word(prbs_word)
  );

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      word_core <= 16'd0;
    end else begin
      case (mode)
        MODE_PRBS:    word_core <= prbs_word;
        MODE_PAYLOAD: word_core <= marker_pending ? MARKER : payload;
        MODE_MARKER:  word_core <= MARKER;
        default:      word_core <= prbs_word;
      endcase
    end
  end

  // OUTPUTS
  logic [4:0] code_word;

  huixt_gearbox gearbox (
    .clk(clk), .rst_n(rst_core_n), .clk_word(clk_word), .rst_word_n(rst_word_n),
    .word_core(word_core), .code_core(code), .word(word), .code(code_word)
  );

  assign xt_sgn = code_word[4];
  assign xt_mag = code_word[3:0];
  assign pden   = pden_reg;
  assign phase  = mode == MODE_PAYLOAD ? 7'd0 : phase_reg;

endmodule
