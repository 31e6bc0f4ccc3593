// Bring-up sequencer of the receive end: calibration, margin scan, alignment and PRBS check.
module huixt_rx_seq (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,

  // settings
  input  logic [6:0]       vref_cal,
  input  logic [6:0]       min_window,
  input  logic [6:0]       min_phase,
  input  logic [5:0]       min_side,
  input  logic [12:0]      w_scan,
  input  logic [15:0]      w_flush,
  input  logic [15:0]      n_check,
  input  logic [5:0][4:0]  t_step,       // step n in entry n - 1, log2 of core clocks
  input  logic [4:0]       scan_first,   // codes of pass 2
  input  logic [4:0]       scan_last,

  // code override
  input  logic             codes_write,
  input  logic [18:0]      codes_value,  // {cal1, cal0, trim1, trim0, vref}

  // receive path
  input  logic [15:0]      raw,
  input  logic [15:0]      aligned,
  input  logic             aligned_valid,
  input  logic             found,
  input  logic [3:0]       found_offset,
  input  logic [4:0]       errors,
  input  logic             errors_valid,

  // sideband requester
  output logic             request,
  output logic [3:0]       request_command,
  output logic [7:0]       request_data,
  output logic             abort,
  input  logic             request_busy,
  input  logic             request_done,
  input  logic             request_fail,

  // slicer and aligner settings
  output logic [6:0]       vref_code,
  output logic [4:0]       trim0,
  output logic [4:0]       trim1,
  output logic             cal0,
  output logic             cal1,
  output logic [3:0]       offset,
  output logic             locked,

  // state and results
  output logic             ready,
  output logic             payload_run,
  output logic [2:0]       step,
  output logic [1:0]       pass,
  output logic             error_set,    // pulse, with error_code
  output logic [7:0]       error_code,
  output logic [4:0]       code_acked,
  output logic [6:0]       phase_acked,
  output logic [1:0]       mode_acked,
  output logic [31:0]      vref_window,
  output logic [29:0]      phase_window,
  output logic [17:0]      tie_errors
);

  localparam logic [15:0] MARKER        = 16'h0f35;
  localparam logic [3:0]  CMD_SET_CODE  = 4'h1;
  localparam logic [3:0]  CMD_SET_MODE  = 4'h2;
  localparam logic [3:0]  CMD_SET_PHASE = 4'h3;
  localparam logic [7:0]  MODE_PRBS     = 8'd0;
  localparam logic [7:0]  MODE_MARKER   = 8'd1;
  localparam logic [7:0]  MODE_PAYLOAD  = 8'd2;
  // Counting waits 13 core clocks after a Vref, trim or CAL change: 3 for 20.5 ns of ladder
  // settling at slow and one deserialised byte, 9 from din to the checker at the FIFO's start
  // fill, and 1 word for the checker's 7-bit history.
  localparam logic [3:0]  SETTLE        = 4'd13;
  // Error counts hold W_SCAN words of 16 flags at its bound of 4096, and saturate above.
  localparam logic [16:0] COUNT_FULL    = 17'h1ffff;
  localparam logic [17:0] TIE_FULL      = 18'h3ffff;

  typedef enum logic [5:0] {
    ST_STOPPED,
    ST_REQUEST, ST_WAIT_ACK, ST_FLUSH, ST_MEASURE,
    ST_RESET_CODE, ST_RESET_PHASE, ST_RESET_MODE,
    ST_CAL_BEGIN, ST_CAL_SETTLE, ST_CAL_COUNT, ST_CAL_DECIDE,
    ST_VREF_BEGIN, ST_VREF_NEXT, ST_VREF_END,
    ST_CODE_BEGIN, ST_CODE_SET, ST_LEFT_START, ST_LEFT_FIRST, ST_LEFT_OUT, ST_LEFT_IN,
    ST_RIGHT_START, ST_RIGHT_FIRST, ST_RIGHT_OUT, ST_RIGHT_IN, ST_TIE, ST_RANK,
    ST_CODE_END, ST_WIN_PHASE,
    ST_ALIGN_BEGIN, ST_ALIGN_SEARCH,
    ST_CHECK_BEGIN, ST_CHECK_MEASURE, ST_CHECK_END, ST_PAYLOAD_WAIT, ST_READY
  } state_t;

  state_t state;
  state_t after_ack;
  state_t resume;

  logic [3:0]  settle_count;
  logic [15:0] word_count;
  logic [15:0] measure_length;
  logic [16:0] measured;
  logic [24:0] step_timer;
  logic        flush_after_ack;
  logic        again;                 // second calibration, at the trained Vref
  logic        slicer;
  logic [4:0]  ones;

  // Vref sweep
  logic [6:0]  vref_point;
  logic [7:0]  run_length;
  logic [6:0]  run_start;
  logic [7:0]  best_length;
  logic [6:0]  best_start;

  // phase walk
  logic [4:0]        code_index;
  logic signed [6:0] probe_phase;
  logic signed [6:0] left_edge;
  logic signed [6:0] right_edge;
  logic signed [6:0] left_previous;
  logic signed [6:0] right_previous;
  logic signed [6:0] tie_left;
  logic signed [6:0] tie_right;
  logic [16:0]       tie_left_errors;
  logic [16:0]       tie_right_errors;
  logic              tie_left_done;
  logic              tie_right_done;
  logic              empty;
  logic [6:0]        best_width;
  logic [5:0]        best_margin;
  logic [17:0]       best_tie;
  logic [4:0]        best_code;
  logic [3:0]        match_count;
  logic [3:0]        candidate;

  // COMBINATIONAL HELPERS
  logic        good;
  logic [16:0] measured_next;
  logic [4:0]  slicer_ones;
  logic [7:0]  run_length_next;
  logic [6:0]  run_start_next;
  logic [6:0]  width;
  logic [6:0]  left_side;
  logic [5:0]  margin;               // the smaller side of the window, counted from phase 0
  logic [17:0] tie_sum;
  logic        better;
  logic        first_code;           // the first code of pass 2 sets the tie phases
  logic [4:0]  trim_now;
  logic        timed_out;
  logic [6:0]  vref_centre;
  logic [7:0]  vref_last;

  assign good          = measured == 17'd0;
  assign measured_next = (measured > COUNT_FULL - 17'd16) ? COUNT_FULL : measured + {12'd0, errors};

  always_comb begin
    slicer_ones = 5'd0;
    for (int i = 0; i < 8; i++)
      slicer_ones = slicer_ones + {4'd0, raw[2 * i + (slicer ? 1 : 0)]};
  end

  assign run_length_next = good ? run_length + 8'd1 : 8'd0;
  assign run_start_next  = (good && run_length == 8'd0) ? vref_point : run_start;
  assign vref_centre     = best_start + 7'((best_length - 8'd1) >> 1);
  assign vref_last       = {1'b0, best_start} + best_length - 8'd1;

  assign width        = empty ? 7'd0 : 7'(right_edge - left_edge + 7'sd1);
  assign left_side    = 7'(-left_edge);
  assign margin       = empty ? 6'd0 : (left_side < 7'(right_edge) ? left_side[5:0] : right_edge[5:0]);
  assign tie_sum      = empty ? TIE_FULL : {1'b0, tie_left_errors} + {1'b0, tie_right_errors};
  assign first_code   = code_index == scan_first;

  // Mission mode samples at phase 0, so the margin there ranks first, then the width. Ties go to
  // fewer errors outside the first code's window, then the smaller magnitude, then SGN = 1.
  always_comb begin
    if (margin != best_margin)
      better = margin > best_margin;
    else if (width != best_width)
      better = width > best_width;
    else if (tie_sum != best_tie)
      better = tie_sum < best_tie;
    else if (code_index[3:0] != best_code[3:0])
      better = code_index[3:0] < best_code[3:0];
    else
      better = code_index[4] && !best_code[4];
  end

  assign trim_now    = slicer ? trim1 : trim0;
  assign timed_out   = step >= 3'd1 && step <= 3'd6 && (step_timer >> t_step[step - 3'd1]) != 25'd0;

  // SEQUENCE
  task automatic send(input logic [3:0] command, input logic [7:0] data, input state_t next,
                      input logic flush);
    request_command <= command;
    request_data    <= data;
    after_ack       <= next;
    flush_after_ack <= flush;
    state           <= ST_REQUEST;
  endtask

  task automatic measure(input logic [15:0] length, input state_t next);
    measure_length <= length;
    settle_count   <= 4'd0;
    word_count     <= 16'd0;
    measured       <= 17'd0;
    resume         <= next;
    state          <= ST_MEASURE;
  endtask

  task automatic probe(input logic signed [6:0] phase_point, input state_t next);
    probe_phase <= phase_point;
    if (phase_point == phase_acked) begin
      measure({3'd0, w_scan}, next);
    end else begin
      measure_length <= {3'd0, w_scan};
      settle_count   <= 4'd0;
      word_count     <= 16'd0;
      measured       <= 17'd0;
      resume         <= next;
      send(CMD_SET_PHASE, {phase_point[6], phase_point}, ST_MEASURE, 1'b0);
    end
  endtask

  task automatic stop(input logic [7:0] code);
    error_set   <= 1'b1;
    error_code  <= code;
    abort       <= 1'b1;
    state       <= ST_STOPPED;
    step        <= 3'd0;
    pass        <= 2'd0;
    ready       <= 1'b0;
    payload_run <= 1'b0;
    cal0        <= 1'b0;
    cal1        <= 1'b0;
  endtask

  task automatic enter(input logic [2:0] number);
    step       <= number;
    step_timer <= 25'd0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= ST_RESET_CODE;
      after_ack        <= ST_STOPPED;
      resume           <= ST_STOPPED;
      request          <= 1'b0;
      request_command  <= 4'd0;
      request_data     <= 8'd0;
      abort            <= 1'b0;
      vref_code        <= 7'd48;
      trim0            <= 5'd16;
      trim1            <= 5'd16;
      cal0             <= 1'b0;
      cal1             <= 1'b0;
      offset           <= 4'd0;
      locked           <= 1'b0;
      ready            <= 1'b0;
      payload_run      <= 1'b0;
      step             <= 3'd1;
      pass             <= 2'd0;
      error_set        <= 1'b0;
      error_code       <= 8'd0;
      code_acked       <= 5'd0;
      phase_acked      <= 7'd0;
      mode_acked       <= 2'd0;
      vref_window      <= 32'd0;
      phase_window     <= 30'd0;
      tie_errors       <= 18'd0;
      settle_count     <= 4'd0;
      word_count       <= 16'd0;
      measure_length   <= 16'd0;
      measured         <= 17'd0;
      step_timer       <= 25'd0;
      flush_after_ack  <= 1'b0;
      again            <= 1'b0;
      slicer           <= 1'b0;
      ones             <= 5'd0;
      vref_point       <= 7'd0;
      run_length       <= 8'd0;
      run_start        <= 7'd0;
      best_length      <= 8'd0;
      best_start       <= 7'd0;
      code_index       <= 5'd0;
      probe_phase      <= 7'sd0;
      left_edge        <= 7'sd0;
      right_edge       <= 7'sd0;
      left_previous    <= 7'sd0;
      right_previous   <= 7'sd0;
      tie_left         <= 7'sd0;
      tie_right        <= 7'sd0;
      tie_left_errors  <= 17'd0;
      tie_right_errors <= 17'd0;
      tie_left_done    <= 1'b0;
      tie_right_done   <= 1'b0;
      empty            <= 1'b0;
      best_width       <= 7'd0;
      best_margin      <= 6'd0;
      best_tie         <= 18'd0;
      best_code        <= 5'd0;
      match_count      <= 4'd0;
      candidate        <= 4'd0;
    end else begin
      request   <= 1'b0;
      abort     <= 1'b0;
      error_set <= 1'b0;

      // acknowledged values
      if (request_done) begin
        case (request_command)
          CMD_SET_CODE:  code_acked  <= request_data[4:0];
          CMD_SET_MODE:  mode_acked  <= request_data[1:0];
          CMD_SET_PHASE: phase_acked <= request_data[6:0];
          default: ;
        endcase
      end

      if (step >= 3'd1 && step <= 3'd6)
        step_timer <= step_timer + 25'd1;

      if (restart) begin
        abort       <= 1'b1;
        ready       <= 1'b0;
        payload_run <= 1'b0;
        locked      <= 1'b0;
        pass        <= 2'd0;
        cal0        <= 1'b0;
        cal1        <= 1'b0;
        enter(3'd1);
        state       <= ST_RESET_CODE;
      end else if (timed_out) begin
        stop({5'b00010, step});
      end else begin
        case (state)
          ST_STOPPED: ;

          // SUBROUTINES
          ST_REQUEST: begin
            if (!request_busy) begin
              request <= 1'b1;
              state   <= ST_WAIT_ACK;
            end
          end

          ST_WAIT_ACK: begin
            if (request_done) begin
              if (flush_after_ack) begin
                word_count <= 16'd0;
                state      <= ST_FLUSH;
              end else begin
                state <= after_ack;
              end
            end else if (request_fail) begin
              stop({5'b00100, step});
            end
          end

          ST_FLUSH: begin
            if (aligned_valid) begin
              word_count <= word_count + 16'd1;
              if (word_count + 16'd1 >= w_flush)
                state <= resume;
            end
          end

          ST_MEASURE: begin
            if (settle_count != SETTLE) begin
              settle_count <= settle_count + 4'd1;
            end else if (errors_valid) begin
              measured   <= measured_next;
              word_count <= word_count + 16'd1;
              if (word_count + 16'd1 >= measure_length) begin
                state <= resume;
                if (pass == 2'd2 && !first_code) begin
                  if (probe_phase == tie_left && !tie_left_done) begin
                    tie_left_errors <= measured_next;
                    tie_left_done   <= 1'b1;
                  end
                  if (probe_phase == tie_right && !tie_right_done) begin
                    tie_right_errors <= measured_next;
                    tie_right_done   <= 1'b1;
                  end
                end
              end
            end
          end

          // STEP 1, RESET
          ST_RESET_CODE: begin
            vref_code <= vref_cal;
            trim0     <= 5'd16;
            trim1     <= 5'd16;
            cal0      <= 1'b0;
            cal1      <= 1'b0;
            again     <= 1'b0;
            send(CMD_SET_CODE, 8'd0, ST_RESET_PHASE, 1'b0);
          end

          ST_RESET_PHASE: send(CMD_SET_PHASE, 8'd0, ST_RESET_MODE, 1'b0);

          ST_RESET_MODE: send(CMD_SET_MODE, MODE_PRBS, ST_CAL_BEGIN, 1'b0);

          // STEPS 2 AND 4, OFFSET CALIBRATION
          ST_CAL_BEGIN: begin
            enter(again ? 3'd4 : 3'd2);
            pass         <= 2'd0;
            slicer       <= 1'b0;
            trim0        <= 5'd0;
            cal0         <= 1'b1;
            cal1         <= 1'b0;
            settle_count <= 4'd0;
            state        <= ST_CAL_SETTLE;
          end

          ST_CAL_SETTLE: begin
            settle_count <= settle_count + 4'd1;
            if (settle_count == SETTLE) begin
              ones       <= 5'd0;
              word_count <= 16'd0;
              state      <= ST_CAL_COUNT;
            end
          end

          ST_CAL_COUNT: begin
            if (aligned_valid) begin
              ones       <= ones + slicer_ones;
              word_count <= word_count + 16'd1;
              if (word_count == 16'd1)
                state <= ST_CAL_DECIDE;
            end
          end

          ST_CAL_DECIDE: begin
            settle_count <= 4'd0;
            if (ones >= 5'd8) begin
              if (trim_now == 5'd0) begin
                stop({6'b001100, again, slicer});
              end else if (!slicer) begin
                cal0   <= 1'b0;
                cal1   <= 1'b1;
                trim1  <= 5'd0;
                slicer <= 1'b1;
                state  <= ST_CAL_SETTLE;
              end else begin
                cal1 <= 1'b0;
                if (again)
                  state <= ST_ALIGN_BEGIN;
                else
                  state <= ST_VREF_BEGIN;
              end
            end else if (trim_now == 5'd31) begin
              stop({6'b001100, again, slicer});
            end else begin
              if (slicer)
                trim1 <= trim1 + 5'd1;
              else
                trim0 <= trim0 + 5'd1;
              state <= ST_CAL_SETTLE;
            end
          end

          // STEP 3, VREF SWEEP (PASS 1 AND FINAL)
          ST_VREF_BEGIN: begin
            if (pass != 2'd3) begin
              enter(3'd3);
              pass <= 2'd1;
            end
            vref_point  <= 7'd0;
            vref_code   <= 7'd0;
            run_length  <= 8'd0;
            run_start   <= 7'd0;
            best_length <= 8'd0;
            best_start  <= 7'd0;
            measure({3'd0, w_scan}, ST_VREF_NEXT);
          end

          ST_VREF_NEXT: begin
            run_length <= run_length_next;
            run_start  <= run_start_next;
            if (run_length_next > best_length) begin
              best_length <= run_length_next;
              best_start  <= run_start_next;
            end
            if (vref_point == 7'd127) begin
              state <= ST_VREF_END;
            end else begin
              vref_point <= vref_point + 7'd1;
              vref_code  <= vref_point + 7'd1;
              measure({3'd0, w_scan}, ST_VREF_NEXT);
            end
          end

          ST_VREF_END: begin
            if (pass == 2'd1)
              vref_window[15:0] <= {best_length, 1'b0, best_start};
            else
              vref_window[31:16] <= {best_length, 1'b0, best_start};
            if (best_length < {1'b0, min_window} || best_start == 7'd0 || vref_last == 8'd127) begin
              stop(pass == 2'd1 ? 8'h41 : 8'h43);
            end else begin
              vref_code <= vref_centre;
              if (pass == 2'd1) begin
                state <= ST_CODE_BEGIN;
              end else begin
                again <= 1'b1;
                state <= ST_CAL_BEGIN;
              end
            end
          end

          // STEP 3, PASS 2: PHASE WINDOW OF EVERY CODE
          ST_CODE_BEGIN: begin
            pass           <= 2'd2;
            code_index     <= scan_first;
            left_previous  <= 7'sd0;
            right_previous <= 7'sd0;
            tie_left       <= -7'sd33;
            tie_right      <= 7'sd33;
            state          <= ST_CODE_SET;
          end

          ST_CODE_SET: begin
            resume <= ST_LEFT_START;
            send(CMD_SET_CODE, {3'd0, code_index}, ST_LEFT_START, 1'b1);
          end

          ST_LEFT_START: begin
            empty            <= 1'b0;
            tie_left_done    <= first_code;
            tie_right_done   <= first_code;
            tie_left_errors  <= 17'd0;
            tie_right_errors <= 17'd0;
            probe(left_previous, ST_LEFT_FIRST);
          end

          ST_LEFT_FIRST: begin
            if (good) begin
              if (probe_phase == -7'sd32) begin
                left_edge <= -7'sd32;
                state     <= ST_RIGHT_START;
              end else begin
                probe(probe_phase - 7'sd1, ST_LEFT_OUT);
              end
            end else if (probe_phase == 7'sd0) begin
              empty <= 1'b1;
              state <= ST_TIE;
            end else begin
              probe(probe_phase + 7'sd1, ST_LEFT_IN);
            end
          end

          ST_LEFT_OUT: begin
            if (good) begin
              if (probe_phase == -7'sd32) begin
                left_edge <= -7'sd32;
                state     <= ST_RIGHT_START;
              end else begin
                probe(probe_phase - 7'sd1, ST_LEFT_OUT);
              end
            end else begin
              left_edge <= probe_phase + 7'sd1;
              if (first_code) begin
                tie_left        <= probe_phase;
                tie_left_errors <= measured;
              end
              state <= ST_RIGHT_START;
            end
          end

          ST_LEFT_IN: begin
            if (good) begin
              left_edge <= probe_phase;
              state     <= ST_RIGHT_START;
            end else if (probe_phase == 7'sd0) begin
              empty <= 1'b1;
              state <= ST_TIE;
            end else begin
              probe(probe_phase + 7'sd1, ST_LEFT_IN);
            end
          end

          ST_RIGHT_START: probe(right_previous, ST_RIGHT_FIRST);

          ST_RIGHT_FIRST: begin
            if (good) begin
              if (probe_phase == 7'sd32) begin
                right_edge <= 7'sd32;
                state      <= ST_TIE;
              end else begin
                probe(probe_phase + 7'sd1, ST_RIGHT_OUT);
              end
            end else if (probe_phase == 7'sd0) begin
              empty <= 1'b1;
              state <= ST_TIE;
            end else begin
              probe(probe_phase - 7'sd1, ST_RIGHT_IN);
            end
          end

          ST_RIGHT_OUT: begin
            if (good) begin
              if (probe_phase == 7'sd32) begin
                right_edge <= 7'sd32;
                state      <= ST_TIE;
              end else begin
                probe(probe_phase + 7'sd1, ST_RIGHT_OUT);
              end
            end else begin
              right_edge <= probe_phase - 7'sd1;
              if (first_code) begin
                tie_right        <= probe_phase;
                tie_right_errors <= measured;
              end
              state <= ST_TIE;
            end
          end

          ST_RIGHT_IN: begin
            if (good) begin
              right_edge <= probe_phase;
              state      <= ST_TIE;
            end else if (probe_phase == 7'sd0) begin
              empty <= 1'b1;
              state <= ST_TIE;
            end else begin
              probe(probe_phase - 7'sd1, ST_RIGHT_IN);
            end
          end

          ST_TIE: begin
            if (!empty && !tie_left_done && tie_left >= -7'sd32)
              probe(tie_left, ST_TIE);
            else if (!empty && !tie_right_done && tie_right <= 7'sd32)
              probe(tie_right, ST_TIE);
            else
              state <= ST_RANK;
          end

          ST_RANK: begin
            if (first_code || better) begin
              best_width   <= width;
              best_margin  <= margin;
              best_tie     <= tie_sum;
              best_code    <= code_index;
              phase_window <= {margin, 1'b0, width, 1'b0, right_edge, 1'b0, left_edge};
              tie_errors   <= tie_sum;
            end
            if (!empty) begin
              left_previous  <= left_edge;
              right_previous <= right_edge;
            end
            if (code_index >= scan_last) begin
              state <= ST_CODE_END;
            end else begin
              code_index <= code_index + 5'd1;
              state      <= ST_CODE_SET;
            end
          end

          ST_CODE_END: begin
            if (best_width < min_phase) begin
              stop(8'h42);
            end else if (best_margin < min_side) begin
              stop(8'h44);
            end else begin
              resume <= ST_WIN_PHASE;
              send(CMD_SET_CODE, {3'd0, best_code}, ST_WIN_PHASE, 1'b1);
            end
          end

          ST_WIN_PHASE: begin
            pass <= 2'd3;
            if (phase_acked != 7'd0)
              send(CMD_SET_PHASE, 8'd0, ST_VREF_BEGIN, 1'b0);
            else
              state <= ST_VREF_BEGIN;
          end

          // STEP 5, WORD ALIGNMENT
          ST_ALIGN_BEGIN: begin
            enter(3'd5);
            pass        <= 2'd0;
            locked      <= 1'b0;
            match_count <= 4'd0;
            resume      <= ST_ALIGN_SEARCH;
            send(CMD_SET_MODE, MODE_MARKER, ST_ALIGN_SEARCH, 1'b1);
          end

          ST_ALIGN_SEARCH: begin
            if (aligned_valid) begin
              if (!found) begin
                match_count <= 4'd0;
              end else if (match_count != 4'd0 && found_offset == candidate) begin
                match_count <= match_count + 4'd1;
                if (match_count == 4'd3) begin
                  offset <= candidate;
                  locked <= 1'b1;
                  state  <= ST_CHECK_BEGIN;
                end
              end else begin
                candidate   <= found_offset;
                match_count <= 4'd1;
              end
            end
          end

          // STEP 6, PRBS CHECK, THEN PAYLOAD
          ST_CHECK_BEGIN: begin
            enter(3'd6);
            resume <= ST_CHECK_MEASURE;
            send(CMD_SET_MODE, MODE_PRBS, ST_CHECK_MEASURE, 1'b1);
          end

          ST_CHECK_MEASURE: measure(n_check, ST_CHECK_END);

          ST_CHECK_END: begin
            if (!good) begin
              stop(8'h56);
            end else if (!request_busy) begin
              request         <= 1'b1;
              request_command <= CMD_SET_MODE;
              request_data    <= MODE_PAYLOAD;
              state           <= ST_PAYLOAD_WAIT;
            end
          end

          // The marker word marks the first payload word. The ACK may come before or after it.
          ST_PAYLOAD_WAIT: begin
            if (aligned_valid && aligned == MARKER) begin
              payload_run <= 1'b1;
              ready       <= 1'b1;
              step        <= 3'd7;
              state       <= ST_READY;
            end
            if (request_fail)
              stop(8'h26);
          end

          ST_READY: begin
            if (request_fail)
              stop(8'h26);
          end

          default: state <= ST_STOPPED;
        endcase
      end

      if (codes_write) begin
        vref_code <= codes_value[6:0];
        trim0     <= codes_value[11:7];
        trim1     <= codes_value[16:12];
        cal0      <= codes_value[17];
        cal1      <= codes_value[18];
      end
    end
  end

endmodule
