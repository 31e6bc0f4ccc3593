// Receive end of the lane logic: word crossing, aligner, checker, sequencer, sideband and registers.
module huixt_rx (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wclk,
  input  logic [7:0]  din,
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic [6:0]  vref_code,
  output logic [4:0]  trim0,
  output logic [4:0]  trim1,
  output logic        cal0,
  output logic        cal1,
  output logic        ready,
  output logic        error,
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

  localparam logic [3:0]  CMD_RESET  = 4'h4;
  localparam logic [31:0] CODES_MASK = 32'h031f_1f7f;
  localparam logic [15:0] T_ACK_MIN  = 16'd64;

  logic rst_core_n;
  logic rst_wclk_n;

  huixt_reset_sync core_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_core_n));
  huixt_reset_sync wclk_reset (.clk(wclk), .rst_n(rst_n), .rst_n_sync(rst_wclk_n));

  // RECEIVE PATH
  logic [15:0] raw;
  logic        raw_valid;
  logic        underflow;
  logic        overflow;
  logic [3:0]  offset;
  logic [15:0] raw_out;
  logic [15:0] aligned;
  logic        aligned_valid;
  logic        found;
  logic [3:0]  found_offset;
  logic [4:0]  errors;
  logic        errors_valid;

  huixt_rx_fifo fifo (
    .wclk(wclk), .rst_wclk_n(rst_wclk_n), .din(din),
    .clk(clk), .rst_n(rst_core_n), .word(raw), .valid(raw_valid), .underflow(underflow),
    .overflow(overflow)
  );

  huixt_aligner aligner (
    .clk(clk), .rst_n(rst_core_n), .raw(raw), .raw_valid(raw_valid), .offset(offset),
    .raw_out(raw_out), .aligned(aligned), .aligned_valid(aligned_valid),
    .found(found), .found_offset(found_offset)
  );

  huixt_prbs7_check prbs_check (
    .clk(clk), .rst_n(rst_core_n), .word(aligned), .valid(aligned_valid),
    .errors(errors), .errors_valid(errors_valid)
  );

  // REGISTERS
  logic [6:0]       min_window;
  logic [6:0]       min_phase;
  logic [5:0]       min_side;
  logic [6:0]       vref_cal;
  logic [12:0]      w_scan;
  logic [15:0]      w_flush;
  logic [15:0]      n_check;
  logic [15:0]      t_ack;
  logic [5:0][4:0]  t_step;           // time-out of each step, a power of two of core clocks
  logic [4:0]       scan_first;
  logic [4:0]       scan_last;
  logic [6:0]       sticky;           // TIMEOUT, SIDEBAND, CAL_FAIL, NO_EYE, CHECK, FIFO, OVERFLOW
  logic             sticky_range;
  logic [7:0]       error_code_reg;
  logic [31:0]      count_errors;
  logic [15:0]      count_drop;
  logic [15:0]      count_retry;
  logic             restart_request;
  logic             word_lost;        // a FIFO error since the sequence last started

  // SIDEBAND
  logic        request;
  logic [3:0]  request_command;
  logic [7:0]  request_data;
  logic        abort;
  logic        request_busy;
  logic        request_done;
  logic        request_fail;
  logic        retry;
  logic        command_valid;
  logic [3:0]  command;
  logic [7:0]  command_data;
  logic        frame_error;
  logic        reset_frame;

  assign reset_frame = command_valid && command == CMD_RESET && command_data == 8'd0;

  huixt_sb_link link (
    .clk(clk), .rst_n(rst_core_n), .sb_in(sb_in), .sb_out(sb_out), .t_ack(t_ack),
    .request(request), .request_command(request_command), .request_data(request_data),
    .abort(abort), .request_busy(request_busy), .request_done(request_done),
    .request_fail(request_fail), .retry(retry),
    .command_valid(command_valid), .command(command), .command_data(command_data),
    .frame_error(frame_error),
    .acknowledge(reset_frame), .acknowledge_command(CMD_RESET), .acknowledge_data(8'd0)
  );

  // SEQUENCER
  logic             codes_write;
  logic             locked;
  logic             payload_run;
  logic [2:0]       step;
  logic [1:0]       pass;
  logic             error_set;
  logic [7:0]       error_code;
  logic [4:0]       code_acked;
  logic [6:0]       phase_acked;
  logic [1:0]       mode_acked;
  logic [31:0]      vref_window;
  logic [29:0]      phase_window;
  logic [17:0]      tie_errors;

  huixt_rx_seq sequencer (
    .clk(clk), .rst_n(rst_core_n), .restart(restart_request || reset_frame),
    .vref_cal(vref_cal), .min_window(min_window), .min_phase(min_phase),
    .min_side(min_side), .w_scan(w_scan), .w_flush(w_flush), .n_check(n_check), .t_step(t_step),
    .scan_first(scan_first), .scan_last(scan_last),
    .codes_write(codes_write), .codes_value({pwdata[25:24], pwdata[20:16], pwdata[12:8], pwdata[6:0]}),
    .raw(raw_out), .aligned(aligned), .aligned_valid(aligned_valid),
    .found(found), .found_offset(found_offset), .errors(errors), .errors_valid(errors_valid),
    .request(request), .request_command(request_command), .request_data(request_data),
    .abort(abort), .request_busy(request_busy), .request_done(request_done),
    .request_fail(request_fail),
    .vref_code(vref_code), .trim0(trim0), .trim1(trim1), .cal0(cal0), .cal1(cal1),
    .offset(offset), .locked(locked),
    .ready(ready), .payload_run(payload_run), .step(step), .pass(pass),
    .error_set(error_set), .error_code(error_code),
    .code_acked(code_acked), .phase_acked(phase_acked), .mode_acked(mode_acked),
    .vref_window(vref_window), .phase_window(phase_window), .tie_errors(tie_errors)
  );

  assign rx_word  = aligned;
  assign rx_valid = payload_run && aligned_valid && !word_lost;
  assign error    = |sticky;

  // APB DECODE
  logic apb_access;
  logic apb_write;
  logic mapped;
  logic write_legal;
  logic write_ok;

  assign apb_access = psel && penable;
  assign apb_write  = apb_access && pwrite;
  assign pready     = 1'b1;
  assign pslverr    = apb_access && !mapped;
  assign write_ok   = apb_write && mapped && write_legal;
  assign codes_write = write_ok && paddr == 8'h10;

  always_comb begin
    mapped      = 1'b1;
    write_legal = 1'b1;
    case (paddr)
      8'h00: write_legal = pwdata[31:1] == 31'd0;
      8'h04, 8'h08, 8'h0c, 8'h14, 8'h18, 8'h1c, 8'h20, 8'h24, 8'h28, 8'h2c, 8'h30, 8'h34: ;
      8'h70: write_legal = (pwdata & ~32'h0000_1f1f) == 32'd0 && pwdata[4:0] <= pwdata[12:8];
      8'h10: write_legal = (pwdata & ~CODES_MASK) == 32'd0;
      8'h38: write_legal = pwdata[31:7] == 25'd0 && pwdata[6:0] != 7'd0;
      8'h3c: write_legal = pwdata[31:7] == 25'd0 && pwdata[6:0] != 7'd0 && pwdata[6:0] <= 7'd65;
      8'h40: write_legal = pwdata[31:7] == 25'd0;
      // At most 2,430 scan points, so 4096 words a point end step 3 inside 2^24 core clocks.
      8'h44: write_legal = pwdata[31:13] == 19'd0 && pwdata[12:0] != 13'd0 && pwdata[12:0] <= 13'd4096;
      8'h48, 8'h4c:
             write_legal = pwdata[31:16] == 16'd0 && pwdata[15:0] != 16'd0;
      // An ACK cannot come back in less than one round trip on the sideband.
      8'h50: write_legal = pwdata[31:16] == 16'd0 && pwdata[15:0] >= T_ACK_MIN;
      8'h54, 8'h58, 8'h5c, 8'h60, 8'h64, 8'h68:
             write_legal = pwdata[31:5] == 27'd0 && pwdata[4:0] <= 5'd24;
      8'h6c: write_legal = pwdata[31:6] == 26'd0 && pwdata[5:0] != 6'd0 && pwdata[5:0] <= 6'd32;
      default: begin
        mapped      = 1'b0;
        write_legal = 1'b0;
      end
    endcase
  end

  always_comb begin
    case (paddr)
      8'h04: prdata = {18'd0, mode_acked, 1'b0, locked, error, ready, 2'd0, pass, 1'b0, step};
      8'h08: prdata = {23'd0, sticky_range, 1'b0, sticky};
      8'h0c: prdata = {24'd0, error_code_reg};
      8'h10: prdata = {6'd0, cal1, cal0, 3'd0, trim1, 3'd0, trim0, 1'b0, vref_code};
      8'h14: prdata = {27'd0, code_acked};
      8'h18: prdata = {25'd0, phase_acked};
      8'h1c: prdata = {23'd0, locked, 4'd0, offset};
      8'h20: prdata = count_errors;
      8'h24: prdata = {16'd0, count_drop};
      8'h28: prdata = {16'd0, count_retry};
      8'h2c: prdata = vref_window;
      8'h30: prdata = {2'd0, phase_window};
      8'h34: prdata = {14'd0, tie_errors};
      8'h38: prdata = {25'd0, min_window};
      8'h3c: prdata = {25'd0, min_phase};
      8'h40: prdata = {25'd0, vref_cal};
      8'h44: prdata = {19'd0, w_scan};
      8'h48: prdata = {16'd0, w_flush};
      8'h4c: prdata = {16'd0, n_check};
      8'h50: prdata = {16'd0, t_ack};
      8'h54: prdata = {27'd0, t_step[0]};
      8'h58: prdata = {27'd0, t_step[1]};
      8'h5c: prdata = {27'd0, t_step[2]};
      8'h60: prdata = {27'd0, t_step[3]};
      8'h64: prdata = {27'd0, t_step[4]};
      8'h68: prdata = {27'd0, t_step[5]};
      8'h6c: prdata = {26'd0, min_side};
      8'h70: prdata = {19'd0, scan_last, 3'd0, scan_first};
      default: prdata = 32'd0;
    endcase
  end

  // REGISTER UPDATES
  logic [6:0] sticky_next;
  logic [6:0] sticky_set;

  always_comb begin
    sticky_set = {overflow, underflow, 5'd0};
    if (error_set) begin
      case (error_code[7:4])
        4'h1: sticky_set[0] = 1'b1;
        4'h2: sticky_set[1] = 1'b1;
        4'h3: sticky_set[2] = 1'b1;
        4'h4: sticky_set[3] = 1'b1;
        default: sticky_set[4] = 1'b1;
      endcase
    end
    sticky_next = sticky;
    if (apb_write && paddr == 8'h08)
      sticky_next = sticky_next & ~pwdata[6:0];
    sticky_next = sticky_next | sticky_set;
  end

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      min_window      <= 7'd6;
      min_phase       <= 7'd16;
      min_side        <= 6'd5;
      vref_cal        <= 7'd48;
      w_scan          <= 13'd64;
      w_flush         <= 16'd16;
      n_check         <= 16'd256;
      t_ack           <= 16'd256;
      t_step[0]       <= 5'd13;
      t_step[1]       <= 5'd16;
      t_step[2]       <= 5'd22;
      t_step[3]       <= 5'd16;
      t_step[4]       <= 5'd13;
      t_step[5]       <= 5'd14;
      scan_first      <= 5'd0;
      scan_last       <= 5'd31;
      sticky          <= 7'd0;
      sticky_range    <= 1'b0;
      error_code_reg  <= 8'd0;
      count_errors    <= 32'd0;
      count_drop      <= 16'd0;
      count_retry     <= 16'd0;
      restart_request <= 1'b0;
      word_lost       <= 1'b0;
    end else begin
      restart_request <= write_ok && paddr == 8'h00 && pwdata[0];

      if (restart_request || reset_frame)
        word_lost <= 1'b0;
      else if (overflow || underflow)
        word_lost <= 1'b1;

      sticky <= sticky_next;
      if (error_set)
        error_code_reg <= error_code;
      else if (sticky_next[4:0] == 5'd0)
        error_code_reg <= 8'd0;

      if (apb_write && mapped && !write_legal)
        sticky_range <= 1'b1;
      else if (apb_write && paddr == 8'h08 && pwdata[8])
        sticky_range <= 1'b0;

      // counters
      if (write_ok && paddr == 8'h20)
        count_errors <= 32'd0;
      else if (errors_valid && mode_acked == 2'd0)
        count_errors <= (count_errors > 32'hffff_ffef) ? 32'hffff_ffff
                                                       : count_errors + {27'd0, errors};

      if (write_ok && paddr == 8'h24)
        count_drop <= 16'd0;
      else if ((frame_error || (command_valid && !reset_frame)) && count_drop != 16'hffff)
        count_drop <= count_drop + 16'd1;

      if (write_ok && paddr == 8'h28)
        count_retry <= 16'd0;
      else if (retry && count_retry != 16'hffff)
        count_retry <= count_retry + 16'd1;

      if (write_ok) begin
        case (paddr)
          8'h38: min_window <= pwdata[6:0];
          8'h3c: min_phase  <= pwdata[6:0];
          8'h40: vref_cal   <= pwdata[6:0];
          8'h44: w_scan     <= pwdata[12:0];
          8'h48: w_flush    <= pwdata[15:0];
          8'h4c: n_check    <= pwdata[15:0];
          8'h50: t_ack      <= pwdata[15:0];
          8'h54: t_step[0]  <= pwdata[4:0];
          8'h58: t_step[1]  <= pwdata[4:0];
          8'h5c: t_step[2]  <= pwdata[4:0];
          8'h60: t_step[3]  <= pwdata[4:0];
          8'h64: t_step[4]  <= pwdata[4:0];
          8'h68: t_step[5]  <= pwdata[4:0];
          8'h6c: min_side   <= pwdata[5:0];
          8'h70: begin
            scan_first <= pwdata[4:0];
            scan_last  <= pwdata[12:8];
          end
          default: ;
        endcase
      end
    end
  end

endmodule
