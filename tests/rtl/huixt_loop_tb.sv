`timescale 1ns / 1ps

// Both logic ends joined through an ideal line with a stand-in eye.
module huixt_loop_tb;

  localparam int QUEUE_BITS = 4096;
  localparam int TIMEOUT_CLOCKS = 200000;
  localparam logic [15:0] MARKER = 16'h0f35;
  localparam logic [31:0] T_ACK_MIN = 32'd64;

  // SETTINGS
  int delay_bits;       // line delay in bits, sets the word offset
  int eye_kind;         // 0 one best code, 1 a tie between SGN 0 and 1, 2 closed eye, 3 a tie
                        // broken by the errors outside code 0's window, 4 one wide window off
                        // centre, 5 every margin at phase 0 under MIN_SIDE
  int do_resets;
  int do_glitch;
  int do_stall;         // hold the RX core clock low after READY, so the receive FIFO overflows
  int fault;            // 1 RX-to-TX sideband cut, 2 step 3 time-out, 3 slicer 1 stuck at 1,
                        // 4 slicer 0 offset beyond the trim range
  int failures;

  // CLOCKS
  logic clk_tx, clk_word, clk_rx, wclk;
  logic hold_rx;

  initial begin
    clk_tx   = 1'b0;
    clk_word = 1'b0;
    #10;
    forever begin
      clk_tx = 1'b1; clk_word = 1'b1;
      #2.5 clk_word = 1'b0;
      #2.5 clk_tx = 1'b0; clk_word = 1'b1;
      #2.5 clk_word = 1'b0;
      #2.5;
    end
  end

  initial begin
    clk_rx  = 1'b0;
    hold_rx = 1'b0;
    #13.3;
    forever #5 clk_rx = hold_rx ? 1'b0 : ~clk_rx;
  end

  initial begin
    wclk = 1'b0;
    #11.1;
    forever #2.5 wclk = ~wclk;
  end

  // DEVICES
  logic        tx_rst_n, rx_rst_n;
  logic [7:0]  word;
  logic [15:0] payload;
  logic        payload_take;
  logic        xt_sgn;
  logic [3:0]  xt_mag;
  logic        pden;
  logic [6:0]  phase;
  logic        tx_to_rx, rx_to_tx, rx_to_tx_line;
  logic [7:0]  din;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic [6:0]  vref_code;
  logic [4:0]  trim0, trim1;
  logic        cal0, cal1, ready, error;

  logic        tx_psel, tx_penable, tx_pwrite, tx_pready, tx_pslverr;
  logic [7:0]  tx_paddr;
  logic [31:0] tx_pwdata, tx_prdata;
  logic        rx_psel, rx_penable, rx_pwrite, rx_pready, rx_pslverr;
  logic [7:0]  rx_paddr;
  logic [31:0] rx_pwdata, rx_prdata;
  logic        glitch;

  huixt_tx tx (
    .clk(clk_tx), .rst_n(tx_rst_n), .clk_word(clk_word), .word(word),
    .payload(payload), .payload_take(payload_take), .xt_sgn(xt_sgn), .xt_mag(xt_mag),
    .pden(pden), .phase(phase), .sb_in(rx_to_tx_line), .sb_out(tx_to_rx),
    .psel(tx_psel), .penable(tx_penable), .pwrite(tx_pwrite), .paddr(tx_paddr),
    .pwdata(tx_pwdata), .prdata(tx_prdata), .pready(tx_pready), .pslverr(tx_pslverr)
  );

  huixt_rx rx (
    .clk(clk_rx), .rst_n(rx_rst_n), .wclk(wclk), .din(din),
    .rx_word(rx_word), .rx_valid(rx_valid), .vref_code(vref_code),
    .trim0(trim0), .trim1(trim1), .cal0(cal0), .cal1(cal1), .ready(ready), .error(error),
    .sb_in(tx_to_rx), .sb_out(rx_to_tx),
    .psel(rx_psel), .penable(rx_penable), .pwrite(rx_pwrite), .paddr(rx_paddr),
    .pwdata(rx_pwdata), .prdata(rx_prdata), .pready(rx_pready), .pslverr(rx_pslverr)
  );

  assign rx_to_tx_line = (fault == 1) ? 1'b1 : rx_to_tx ^ glitch;

  // STAND-IN EYE
  logic [QUEUE_BITS-1:0] line_bits;
  logic [4:0]            line_code [QUEUE_BITS];
  logic signed [6:0]     line_phase [QUEUE_BITS];
  int                    write_bit, read_bit;

  // Error-free phases of a code: -left to +right.
  function automatic logic phase_ok(input logic [4:0] code, input logic signed [6:0] point);
    int magnitude, gain, left, right;
    magnitude = int'(code[3:0]);
    left  = 12;
    right = 12;
    case (eye_kind)
      1: gain = (magnitude == 5) ? 3 : 0;
      3: begin
        gain  = 0;
        right = 10;
        if (code == 5'd3) begin left = 12; right = 14; end
        if (code == 5'd6) begin left = 14; right = 12; end
      end
      4: begin
        gain  = 0;
        left  = 8;
        right = 8;
        if (code == 5'd3) begin left = 32; right = 0; end
      end
      5: begin
        gain  = 0;
        left  = 20;
        right = 3;
      end
      default: begin
        gain = code[4] ? 3 - ((magnitude > 9) ? magnitude - 9 : 9 - magnitude) : 0;
        if (gain < 0) gain = 0;
      end
    endcase
    return int'(point) >= -(left + gain) && int'(point) <= right + gain;
  endfunction

  // Slicer settings as the decisions on din see them: 20.5 ns of ladder settling at slow and one
  // byte of rx_des after the sequencer changes them.
  logic [6:0] vref_line;
  logic [4:0] trim0_line, trim1_line;
  logic       cal0_line, cal1_line;

  always @(vref_code, trim0, trim1, cal0, cal1) begin
    vref_line  <= #27 vref_code;
    trim0_line <= #27 trim0;
    trim1_line <= #27 trim1;
    cal0_line  <= #27 cal0;
    cal1_line  <= #27 cal1;
  end

  function automatic logic decide(input int position, input int slicer);
    logic signed [6:0] point;
    int vref_low, vref_high;
    if (slicer == 0 && cal0_line) return fault == 4 ? 1'b0 : trim0_line >= 5'd11;
    if (slicer == 1 && cal1_line) return fault == 3 ? 1'b1 : trim1_line >= 5'd21;
    vref_low  = 30;
    vref_high = (eye_kind == 2) ? 33 : 70;
    point = line_phase[position];
    if (int'(vref_line) < vref_low || int'(vref_line) > vref_high) return !line_bits[position];
    if (!phase_ok(line_code[position], point)) return !line_bits[position];
    return line_bits[position];
  endfunction

  always @(posedge clk_word) begin
    #0.5;
    for (int i = 0; i < 8; i++) begin
      line_bits[(write_bit + i) % QUEUE_BITS]  = word[i];
      line_code[(write_bit + i) % QUEUE_BITS]  = {xt_sgn, xt_mag};
      line_phase[(write_bit + i) % QUEUE_BITS] = phase;
    end
    write_bit = write_bit + 8;
  end

  always @(posedge wclk) begin
    #0.5;
    for (int i = 0; i < 8; i++)
      din[i] = decide((read_bit + i) % QUEUE_BITS, i % 2);
    read_bit = read_bit + 8;
  end

  // PAYLOAD AND ITS CHECK
  logic [15:0] sent [$];
  int          taken, delivered, checking, early_words, valid_after_stall;

  logic payload_take_before;

  // A new payload run starts a new list: words of an earlier run that never arrived are dropped.
  always @(posedge clk_tx) begin
    if (payload_take) begin
      if (!payload_take_before)
        sent.delete();
      sent.push_back(payload);
      taken = taken + 1;
    end
    payload_take_before = payload_take;
    #1 payload = 16'h1234 + 16'(taken) * 16'h9e37;
  end

  always @(posedge clk_rx) begin
    if (rx_valid)
      valid_after_stall = valid_after_stall + 1;
    if (rx_valid) begin
      if (!checking) begin
        early_words = early_words + 1;
      end else if (sent.size() == 0) begin
        $display("FAIL payload word %04h arrived with none sent", rx_word);
        failures = failures + 1;
      end else begin
        if (rx_word !== sent[0]) begin
          if (failures < 5)
            $display("FAIL payload word %0d: got %04h, sent %04h", delivered, rx_word, sent[0]);
          failures = failures + 1;
        end
        void'(sent.pop_front());
        delivered = delivered + 1;
      end
    end
  end

  // ACK WAITS
  // Core clocks from the end of a request frame to its ACK, the count that T_ACK bounds
  int rx_ack_wait, tx_ack_wait;

  always @(posedge clk_rx)
    if (rx.link.ack_match && rx.link.timer > rx_ack_wait) rx_ack_wait = rx.link.timer;

  always @(posedge clk_tx)
    if (tx.link.ack_match && tx.link.timer > tx_ack_wait) tx_ack_wait = tx.link.timer;

  // APB
  task automatic tx_access(input logic write, input logic [7:0] address, input logic [31:0] data,
                           output logic [31:0] value);
    @(posedge clk_tx) #1;
    tx_psel = 1; tx_pwrite = write; tx_paddr = address; tx_pwdata = data; tx_penable = 0;
    @(posedge clk_tx) #1;
    tx_penable = 1;
    #0.1 value = tx_prdata;
    @(posedge clk_tx) #1;
    tx_psel = 0; tx_penable = 0; tx_pwrite = 0;
  endtask

  task automatic rx_access(input logic write, input logic [7:0] address, input logic [31:0] data,
                           output logic [31:0] value);
    @(posedge clk_rx) #1;
    rx_psel = 1; rx_pwrite = write; rx_paddr = address; rx_pwdata = data; rx_penable = 0;
    @(posedge clk_rx) #1;
    rx_penable = 1;
    #0.1 value = rx_prdata;
    @(posedge clk_rx) #1;
    rx_psel = 0; rx_penable = 0; rx_pwrite = 0;
  endtask

  task automatic expect_equal(input string name, input int got, input int want);
    if (got != want) begin
      $display("FAIL %s: got %0d (0x%0h), expected %0d (0x%0h)", name, got, got, want, want);
      failures = failures + 1;
    end else begin
      $display("ok %s = %0d", name, got);
    end
  endtask

  // One entry a port of either end. XOR reduction gives x for any x or z bit.
  task automatic count_unknown(input string when);
    int unknown;
    logic [22:0] port_unknown;
    string names [23] = '{"word", "payload_take", "xt_sgn", "xt_mag", "pden", "phase", "tx sb_out",
                          "tx prdata", "tx pready", "tx pslverr", "rx_word", "rx_valid", "vref_code",
                          "trim0", "trim1", "cal0", "cal1", "ready", "error", "rx sb_out",
                          "rx prdata", "rx pready", "rx pslverr"};
    port_unknown = {(^word) === 1'bx, (^payload_take) === 1'bx, (^xt_sgn) === 1'bx,
                    (^xt_mag) === 1'bx, (^pden) === 1'bx, (^phase) === 1'bx, (^tx_to_rx) === 1'bx,
                    (^tx_prdata) === 1'bx, (^tx_pready) === 1'bx, (^tx_pslverr) === 1'bx,
                    (^rx_word) === 1'bx, (^rx_valid) === 1'bx, (^vref_code) === 1'bx,
                    (^trim0) === 1'bx, (^trim1) === 1'bx, (^cal0) === 1'bx, (^cal1) === 1'bx,
                    (^ready) === 1'bx, (^error) === 1'bx, (^rx_to_tx) === 1'bx,
                    (^rx_prdata) === 1'bx, (^rx_pready) === 1'bx, (^rx_pslverr) === 1'bx};
    unknown = 0;
    for (int i = 0; i < 23; i++) begin
      if (port_unknown[22 - i]) begin
        unknown++;
        $display("unknown output %s", names[i]);
      end
    end
    $display("outputs unknown %s: %0d of 23", when, unknown);
    if (unknown != 0) failures = failures + 1;
  endtask

  task automatic configure_scan();
    logic [31:0] value;
    rx_access(1, 8'h44, 32'd2, value);     // W_SCAN
    rx_access(1, 8'h48, 32'd2, value);     // W_FLUSH
  endtask

  // T_ACK refused under one round trip with RANGE, taken at it, then back to its reset value.
  task automatic check_t_ack(input string end_name, input logic rx_end);
    logic [31:0] value;
    logic [31:0] written [3] = '{T_ACK_MIN - 1, T_ACK_MIN, 32'd256};
    for (int i = 0; i < 3; i++) begin
      if (rx_end) rx_access(1, 8'h50, written[i], value); else tx_access(1, 8'h50, written[i], value);
      if (rx_end) rx_access(0, 8'h50, 0, value); else tx_access(0, 8'h50, 0, value);
      expect_equal($sformatf("%s T_ACK after a write of %0d", end_name, written[i]), int'(value),
                   i == 0 ? 256 : int'(written[i]));
      if (i == 0) begin
        if (rx_end) rx_access(0, 8'h08, 0, value); else tx_access(0, 8'h08, 0, value);
        expect_equal($sformatf("%s RANGE bit after T_ACK %0d", end_name, written[i]),
                     int'(value[8]), 1);
        if (rx_end) rx_access(1, 8'h08, 32'h100, value); else tx_access(1, 8'h08, 32'h100, value);
      end
    end
  endtask

  // The sequence again with one crosstalk code in pass 2: that code's own window and margin.
  task automatic scan_alone(input logic [4:0] code, output logic [31:0] window);
    logic [31:0] value;
    int clocks;
    rx_access(1, 8'h70, {19'd0, code, 3'd0, code}, value);
    restart_and_wait($sformatf("code %0d alone", code), clocks);
    rx_access(0, 8'h30, 0, window);
    rx_access(1, 8'h08, 32'h1f, value);
  endtask

  task automatic restart_and_wait(input string name, output int clocks);
    logic [31:0] value;
    rx_access(1, 8'h00, 32'd1, value);
    repeat (3) @(posedge clk_rx);
    wait_ready(name, clocks);
  endtask

  task automatic wait_ready(input string name, output int clocks);
    clocks = 0;
    while (!ready && !error && clocks < TIMEOUT_CLOCKS) begin
      @(posedge clk_rx);
      clocks++;
    end
    $display("%s: ready %0d error %0d after %0d core clocks", name, ready, error, clocks);
  endtask

  task automatic check_payload(input int words);
    int start;
    start = delivered;
    repeat (words + 40) @(posedge clk_rx);
    if (delivered - start < words) begin
      $display("FAIL only %0d payload words delivered", delivered - start);
      failures = failures + 1;
    end else begin
      $display("ok %0d payload words in order", delivered - start);
    end
  endtask

  task automatic finish();
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL %0d checks", failures);
    $finish;
  endtask

  // SEQUENCE
  initial begin
    logic [31:0] value;
    logic [3:0]  fill;
    int clocks, expected_sgn, expected_mag;

    if (!$value$plusargs("DELAY=%d", delay_bits)) delay_bits = 0;
    if (!$value$plusargs("EYE=%d", eye_kind)) eye_kind = 0;
    if (!$value$plusargs("RESETS=%d", do_resets)) do_resets = 0;
    if (!$value$plusargs("GLITCH=%d", do_glitch)) do_glitch = 0;
    if (!$value$plusargs("STALL=%d", do_stall)) do_stall = 0;
    if (!$value$plusargs("FAULT=%d", fault)) fault = 0;
    failures = 0; taken = 0; delivered = 0; checking = 1; early_words = 0;
    valid_after_stall = 0; rx_ack_wait = 0; tx_ack_wait = 0;
    glitch = 0; payload = 16'h1234; payload_take_before = 0;
    line_bits = '0;
    for (int i = 0; i < QUEUE_BITS; i++) begin
      line_code[i]  = 5'd0;
      line_phase[i] = 7'sd0;
    end
    write_bit = 32 + delay_bits;
    read_bit  = 0;
    din = 8'h00;
    tx_psel = 0; tx_penable = 0; tx_pwrite = 0; tx_paddr = 0; tx_pwdata = 0;
    rx_psel = 0; rx_penable = 0; rx_pwrite = 0; rx_paddr = 0; rx_pwdata = 0;
    tx_rst_n = 0; rx_rst_n = 0;
    $display("delay %0d bits, eye %0d", delay_bits, eye_kind);

    #200;
    count_unknown("in reset");
    tx_rst_n = 1; rx_rst_n = 1;
    #40;
    count_unknown("after reset");
    configure_scan();
    if (fault == 2)
      rx_access(1, 8'h5c, 32'd10, value);      // T_STEP3, 1024 core clocks

    // one corrupted frame from the RX end: the TX end drops it and the RX end retries
    if (do_glitch != 0) begin
      wait (rx.step == 3'd3 && rx.pass == 2'd2);
      wait (rx_to_tx == 1'b0);
      #300 glitch = 1;
      #40 glitch = 0;
    end

    wait_ready("bring-up", clocks);

    if (fault != 0) begin
      rx_access(0, 8'h0c, 0, value);
      case (fault)
        1: expect_equal("ERR_CODE", int'(value), 8'h21);
        2: expect_equal("ERR_CODE", int'(value), 8'h13);
        3: expect_equal("ERR_CODE", int'(value), 8'h31);
        default: expect_equal("ERR_CODE", int'(value), 8'h30);
      endcase
      expect_equal("error", int'(error), 1);
      expect_equal("cal0 and cal1 released", int'({cal0, cal1}), 0);
      if (fault == 1) begin
        wait (tx.reset_pending == 1'b0);
        tx_access(0, 8'h08, 0, value);
        expect_equal("TX SIDEBAND bit", int'(value[1]), 1);
      end
      rx_access(1, 8'h08, 32'h1f, value);
      rx_access(0, 8'h0c, 0, value);
      expect_equal("ERR_CODE after clearing", int'(value), 0);
      expect_equal("error after clearing", int'(error), 0);
      finish();
    end

    if (eye_kind == 2 || eye_kind == 5) begin
      rx_access(0, 8'h0c, 0, value);
      expect_equal("ERR_CODE", int'(value), eye_kind == 2 ? 8'h41 : 8'h44);
      expect_equal("ready", int'(ready), 0);
      finish();
    end

    expect_equal("ready", int'(ready), 1);
    // eye 3: codes 3 and 6 of SGN 0 both 27 wide with 12 steps on their smaller side; code 6 has
    // no errors just outside code 0's window. Eye 4: code 3 of SGN 0 is the widest but has no
    // margin at phase 0, and every other code ties down to SGN 1, magnitude 0.
    expected_sgn = (eye_kind == 3) ? 0 : 1;
    case (eye_kind)
      1: expected_mag = 5;
      3: expected_mag = 6;
      4: expected_mag = 0;
      default: expected_mag = 9;
    endcase
    expect_equal("xt_sgn", int'(xt_sgn), expected_sgn);
    expect_equal("xt_mag", int'(xt_mag), expected_mag);
    expect_equal("vref_code", int'(vref_code), 50);
    expect_equal("trim0", int'(trim0), 11);
    expect_equal("trim1", int'(trim1), 21);
    expect_equal("phase in PAYLOAD", int'(phase), 0);
    rx_access(0, 8'h1c, 0, value);
    $display("alignment offset %0d, locked %0d", value[3:0], value[8]);
    expect_equal("locked", int'(value[8]), 1);
    rx_access(0, 8'h30, 0, value);
    case (eye_kind)
      3: expect_equal("winning phase window", int'(value[22:16]), 27);
      4: expect_equal("winning phase window", int'(value[22:16]), 17);
      default: expect_equal("winning phase window", int'(value[22:16]), 31);
    endcase
    if (eye_kind == 3 || eye_kind == 4) begin
      scan_alone(5'd0, value);
      expect_equal("code 0 phase window", int'(value[22:16]), eye_kind == 3 ? 23 : 17);
      if (eye_kind == 4) begin
        scan_alone(5'd3, value);
        expect_equal("code 3 phase window", int'(value[22:16]), 33);
        expect_equal("code 3 margin", int'(value[29:24]), 0);
      end
      rx_access(1, 8'h70, 32'h1f00, value);
      rx_access(1, 8'h08, 32'h1f, value);
      restart_and_wait("after the single-code scans", clocks);
      expect_equal("ready after the single-code scans", int'(ready), 1);
    end
    rx_access(0, 8'h2c, 0, value);
    expect_equal("pass 1 window start", int'(value[6:0]), 30);
    expect_equal("pass 1 window width", int'(value[15:8]), 41);
    rx_access(0, 8'h28, 0, value);
    $display("sideband retries %0d", value);
    if (do_glitch != 0) begin
      expect_equal("one retry", int'(value), 1);
      tx_access(0, 8'h24, 0, value);
      expect_equal("TX frames dropped", int'(value), 1);
    end
    rx_access(0, 8'h08, 0, value);
    expect_equal("RX sticky", int'(value), 0);
    @(negedge clk_rx);
    fill = 4'(rx.fifo.write_binary - rx.fifo.read_binary);
    $display("receive FIFO fill %0d of 8", fill);
    if (fill < 3 || fill > 4) begin
      $display("FAIL receive FIFO fill %0d, expected 3 or 4", fill);
      failures = failures + 1;
    end
    tx_access(0, 8'h08, 0, value);
    expect_equal("TX sticky", int'(value), 0);
    check_payload(300);

    // out-of-range write: not applied, RANGE set
    rx_access(1, 8'h40, 32'd128, value);
    rx_access(0, 8'h40, 0, value);
    expect_equal("VREF_CAL after a write of 128", int'(value), 48);
    rx_access(0, 8'h08, 0, value);
    expect_equal("RANGE bit", int'(value[8]), 1);
    rx_access(1, 8'h08, 32'h100, value);
    rx_access(0, 8'h08, 0, value);
    expect_equal("RANGE cleared", int'(value[8]), 0);

    // W_SCAN up to 4096 and MIN_SIDE up to 32 steps
    rx_access(1, 8'h44, 32'd4097, value);
    rx_access(0, 8'h44, 0, value);
    expect_equal("W_SCAN after a write of 4097", int'(value), 2);
    rx_access(0, 8'h08, 0, value);
    expect_equal("RANGE bit after W_SCAN 4097", int'(value[8]), 1);
    rx_access(1, 8'h08, 32'h100, value);
    rx_access(1, 8'h44, 32'd4096, value);
    rx_access(0, 8'h44, 0, value);
    expect_equal("W_SCAN after a write of 4096", int'(value), 4096);
    rx_access(1, 8'h6c, 32'd33, value);
    rx_access(0, 8'h6c, 0, value);
    expect_equal("MIN_SIDE after a write of 33", int'(value), 5);
    rx_access(1, 8'h6c, 32'd32, value);
    rx_access(0, 8'h6c, 0, value);
    expect_equal("MIN_SIDE after a write of 32", int'(value), 32);
    rx_access(0, 8'h08, 0, value);
    expect_equal("RANGE bit after MIN_SIDE 33", int'(value[8]), 1);
    rx_access(1, 8'h08, 32'h100, value);
    rx_access(1, 8'h6c, 32'd5, value);

    // T_ACK under one sideband round trip refused at both ends
    check_t_ack("RX", 1);
    check_t_ack("TX", 0);
    $display("longest ACK wait: RX end %0d, TX end %0d core clocks", rx_ack_wait, tx_ack_wait);
    if (rx_ack_wait >= T_ACK_MIN || tx_ack_wait >= T_ACK_MIN) begin
      $display("FAIL an ACK took %0d core clocks, T_ACK_MIN is %0d",
               rx_ack_wait > tx_ack_wait ? rx_ack_wait : tx_ack_wait, T_ACK_MIN);
      failures = failures + 1;
    end
    configure_scan();

    // RX core clock held for 30 periods: the FIFO fills and drops words, so OVERFLOW raises
    // error and rx_valid stays low until the sequence restarts
    if (do_stall != 0) begin
      checking = 0;
      @(negedge clk_rx);
      hold_rx = 1'b1;
      #300 hold_rx = 1'b0;
      // words read before the drop reaches the core clock are the ones before the gap
      repeat (20) if (!error) @(posedge clk_rx);
      valid_after_stall = 0;
      rx_access(0, 8'h08, 0, value);
      expect_equal("OVERFLOW after the held clock", int'(value[6]), 1);
      expect_equal("error after the held clock", int'(error), 1);
      expect_equal("ready after the held clock", int'(ready), 1);
      repeat (100) @(posedge clk_rx);
      expect_equal("rx_valid cycles after the held clock", valid_after_stall, 0);
      rx_access(1, 8'h08, 32'h7f, value);
      rx_access(0, 8'h08, 0, value);
      expect_equal("STICKY cleared", int'(value[6:0]), 0);
      expect_equal("error after clearing", int'(error), 0);
      expect_equal("rx_valid cycles before the restart", valid_after_stall, 0);
      checking = 1;
      restart_and_wait("after the restart", clocks);
      expect_equal("ready after the restart", int'(ready), 1);
      check_payload(100);
      finish();
    end

    if (do_resets != 0) begin
      // TX end reset alone: the RX end restarts on its RESET frame
      checking = 0;
      early_words = 0;
      tx_rst_n = 0;
      #100 tx_rst_n = 1;
      wait (!ready);
      checking = 1;
      $display("words delivered between the TX reset and the restart: %0d", early_words);
      wait_ready("after TX reset", clocks);
      expect_equal("ready after TX reset", int'(ready), 1);
      expect_equal("xt_mag after TX reset", int'(xt_mag), expected_mag);
      check_payload(200);

      // RX end reset alone
      rx_rst_n = 0;
      #100 rx_rst_n = 1;
      configure_scan();
      wait_ready("after RX reset", clocks);
      expect_equal("ready after RX reset", int'(ready), 1);
      check_payload(200);
    end

    finish();
  end

endmodule
