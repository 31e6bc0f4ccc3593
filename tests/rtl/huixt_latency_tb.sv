`timescale 1ns / 1ps

// Core clocks from a change of the bytes on din to the last error the checker reports for it.
module huixt_latency_tb;

  localparam int TRIALS_CLOCKS = 200;

  real wclk_phase;      // ns from a core clock edge to the next wclk edge
  logic clk, wclk, rst_n;
  logic [7:0] din;
  logic [15:0] rx_word;
  logic rx_valid;
  logic [6:0] vref_code;
  logic [4:0] trim0, trim1;
  logic cal0, cal1, ready, error, sb_out;
  logic [31:0] prdata;
  logic pready, pslverr;

  huixt_rx rx (
    .clk(clk), .rst_n(rst_n), .wclk(wclk), .din(din), .rx_word(rx_word), .rx_valid(rx_valid),
    .vref_code(vref_code), .trim0(trim0), .trim1(trim1), .cal0(cal0), .cal1(cal1),
    .ready(ready), .error(error), .sb_in(1'b1), .sb_out(sb_out), .psel(1'b0),
    .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(32'd0), .prdata(prdata),
    .pready(pready), .pslverr(pslverr)
  );

  // CLOCKS
  initial begin
    clk = 1'b0;
    #20;
    forever #5 clk = ~clk;
  end

  initial begin
    if (!$value$plusargs("WCLK_PHASE=%f", wclk_phase)) wclk_phase = 0.3;
    wclk = 1'b0;
    #(20.0 + wclk_phase);
    forever #2.5 wclk = ~wclk;
  end

  // PRBS7 BYTES, INVERTED WHILE BAD
  logic [6:0] lfsr;
  logic       bad;

  always @(posedge wclk) begin
    logic [7:0] next;
    for (int i = 0; i < 8; i++) begin
      next[i] = lfsr[6] ^ lfsr[5];
      lfsr    = {lfsr[5:0], next[i]};
    end
    #0.2 din = bad ? ~next : next;
  end

  // ERRORS BY CORE CLOCK EDGE
  int edge_count, last_error;

  always @(posedge clk) edge_count = edge_count + 1;

  always @(negedge clk)
    if (rx.prbs_check.errors_valid && rx.prbs_check.errors != 5'd0)
      last_error = edge_count;

  // TRIALS
  initial begin
    int switch_edge, latency, fill, worst, best, fill_low, fill_high;
    lfsr = 7'h7f;
    bad = 1'b0;
    din = 8'd0;
    edge_count = 0;
    rst_n = 1'b0;
    worst = 0;
    best = 1000;
    fill_low = 8;
    fill_high = 0;
    for (int release_step = 0; release_step < 8; release_step++) begin
      for (int offset = 0; offset < 16; offset++) begin
        rst_n = 1'b0;
        #(40.0 + 1.25 * release_step) rst_n = 1'b1;
        force rx.sequencer.offset = 4'(offset);
        repeat (TRIALS_CLOCKS) @(posedge clk);
        @(negedge clk);
        fill = int'(4'(rx.fifo.write_binary - rx.fifo.read_binary));
        bad = 1'b1;
        repeat (20) @(posedge clk);
        #0.01 switch_edge = edge_count;
        bad = 1'b0;
        last_error = -1;
        repeat (40) @(posedge clk);
        latency = last_error - switch_edge + 1;
        if (latency > worst) worst = latency;
        if (latency < best) best = latency;
        if (fill < fill_low) fill_low = fill;
        if (fill > fill_high) fill_high = fill;
        release rx.sequencer.offset;
      end
    end
    $display("wclk phase %0.2f ns: latency %0d to %0d core clocks, fill %0d to %0d words",
             wclk_phase, best, worst, fill_low, fill_high);
    $finish;
  end

endmodule
