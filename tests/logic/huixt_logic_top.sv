// Logic bench top: the two ends joined by the model lane, driven from Python, and the sideband.
`timescale 1ps/1ps

module huixt_logic_top;

  // ---- CLOCKS ----
  // Phases in ps within one 10 ns core period, from TX clk rising at 0: TX clk_word rises at 0
  // and 5000, RX clk at 2000, wclk at 3700 and 8700, the lane's tick at 8500. TX words are
  // captured at clk_word falling edges and din is driven at wclk falling edges, so no edge the
  // bench samples on coincides with one that changes the sampled value.
  localparam integer T_CORE = 10000;
  localparam integer T_START = 5000;
  localparam integer RX_PHASE = 2000;
  localparam integer WCLK_PHASE = 3700;
  localparam integer LANE_PHASE = 8500;

  reg clk_tx = 1'b0;
  reg clk_word = 1'b0;
  reg clk_rx = 1'b0;
  reg wclk = 1'b0;
  reg lane_clk = 1'b0;

  initial begin
    #(T_START);
    forever begin clk_tx = 1'b1; #(T_CORE / 2); clk_tx = 1'b0; #(T_CORE / 2); end
  end

  initial begin
    #(T_START);
    forever begin clk_word = 1'b1; #(T_CORE / 4); clk_word = 1'b0; #(T_CORE / 4); end
  end

  initial begin
    #(T_START + RX_PHASE);
    forever begin clk_rx = 1'b1; #(T_CORE / 2); clk_rx = 1'b0; #(T_CORE / 2); end
  end

  initial begin
    #(T_START + WCLK_PHASE - T_CORE / 4);
    forever begin wclk = 1'b0; #(T_CORE / 4); wclk = 1'b1; #(T_CORE / 4); end
  end

  initial begin
    #(T_START + LANE_PHASE);
    forever begin lane_clk = 1'b1; #(T_CORE / 2); lane_clk = 1'b0; #(T_CORE / 2); end
  end

  // ---- BENCH DRIVES (written from Python) ----
  reg tx_rst_n = 1'b0;
  reg rx_rst_n = 1'b0;

  reg tx_psel = 1'b0, tx_penable = 1'b0, tx_pwrite = 1'b0;
  reg [7:0] tx_paddr = 8'd0;
  reg [31:0] tx_pwdata = 32'd0;
  reg rx_psel = 1'b0, rx_penable = 1'b0, rx_pwrite = 1'b0;
  reg [7:0] rx_paddr = 8'd0;
  reg [31:0] rx_pwdata = 32'd0;

  reg [15:0] lane_pair = 16'd0;     // decided bits for the next two din words, bit 0 first
  reg lane_batched = 1'b0;          // din from lane_quad rather than lane_pair
  reg [64:0] lane_quad = 65'd0;     // {mark, pairs of four ticks}, first pair in the low bits
  reg sb_tx_dead = 1'b0;            // hold the TX-to-RX wire idle
  reg sb_rx_dead = 1'b0;            // hold the RX-to-TX wire idle
  reg [3:0] sb_tx_corrupt = 4'd0;   // TX-to-RX frames still to corrupt
  reg [3:0] sb_rx_corrupt = 4'd0;   // RX-to-TX frames still to corrupt

  // ---- THE TWO ENDS ----
  wire [7:0] word;
  wire payload_take;
  wire xt_sgn;
  wire [3:0] xt_mag;
  wire pden;
  wire [6:0] phase;
  wire tx_sb_out, rx_sb_out;
  wire tx_sb_in, rx_sb_in;
  wire [31:0] tx_prdata, rx_prdata;
  wire tx_pready, tx_pslverr, rx_pready, rx_pslverr;
  reg [15:0] payload = 16'd0;

  reg [7:0] din = 8'd0;
  wire [15:0] rx_word;
  wire rx_valid;
  wire [6:0] vref_code;
  wire [4:0] trim0, trim1;
  wire cal0, cal1;
  wire ready, error;

  huixt_tx tx (
    .clk(clk_tx), .rst_n(tx_rst_n), .clk_word(clk_word), .word(word),
    .payload(payload), .payload_take(payload_take),
    .xt_sgn(xt_sgn), .xt_mag(xt_mag), .pden(pden), .phase(phase),
    .sb_in(tx_sb_in), .sb_out(tx_sb_out),
    .psel(tx_psel), .penable(tx_penable), .pwrite(tx_pwrite), .paddr(tx_paddr),
    .pwdata(tx_pwdata), .prdata(tx_prdata), .pready(tx_pready), .pslverr(tx_pslverr)
  );

  huixt_rx rx (
    .clk(clk_rx), .rst_n(rx_rst_n), .wclk(wclk), .din(din),
    .rx_word(rx_word), .rx_valid(rx_valid),
    .vref_code(vref_code), .trim0(trim0), .trim1(trim1), .cal0(cal0), .cal1(cal1),
    .ready(ready), .error(error),
    .sb_in(rx_sb_in), .sb_out(rx_sb_out),
    .psel(rx_psel), .penable(rx_penable), .pwrite(rx_pwrite), .paddr(rx_paddr),
    .pwdata(rx_pwdata), .prdata(rx_prdata), .pready(rx_pready), .pslverr(rx_pslverr)
  );

  // ---- PAYLOAD SOURCE ----
  // Consecutive payload words differ by an odd constant, so a rotated or repeated word breaks
  // the difference the checker expects.
  localparam [15:0] PAYLOAD_STEP = 16'h9E37;
  localparam [15:0] PAYLOAD_FIRST = 16'h1234;
  reg [15:0] payload_sent = 16'd0;

  always @(posedge clk_tx or negedge tx_rst_n)
    if (!tx_rst_n) begin
      payload <= PAYLOAD_FIRST;
      payload_sent <= 16'd0;
    end else if (payload_take) begin
      payload <= payload + PAYLOAD_STEP;
      payload_sent <= payload_sent + 16'd1;
    end

  // ---- SIDEBAND WIRES ----
  // Corruption inverts data bit 0 of an armed frame (bit 5 of 15, four sender clocks a bit),
  // counted from the start bit as the sender's clock sees it, so the frame fails its parity.
  reg tx_sb_last = 1'b1, rx_sb_last = 1'b1;
  reg tx_frame = 1'b0, rx_frame = 1'b0;
  reg [5:0] tx_count = 6'd0, rx_count = 6'd0;
  reg tx_flip = 1'b0, rx_flip = 1'b0;

  always @(posedge clk_tx) begin
    tx_sb_last <= tx_sb_out;
    if (!tx_frame && tx_sb_last && !tx_sb_out) begin
      tx_frame <= 1'b1;
      tx_count <= 6'd1;
    end else if (tx_frame) begin
      tx_count <= tx_count + 6'd1;
      if (tx_count == 6'd59) tx_frame <= 1'b0;
    end
    tx_flip <= tx_frame && sb_tx_corrupt != 4'd0 && tx_count >= 6'd19 && tx_count < 6'd23;
    if (tx_frame && tx_count == 6'd23 && sb_tx_corrupt != 4'd0) sb_tx_corrupt <= sb_tx_corrupt - 4'd1;
  end

  always @(posedge clk_rx) begin
    rx_sb_last <= rx_sb_out;
    if (!rx_frame && rx_sb_last && !rx_sb_out) begin
      rx_frame <= 1'b1;
      rx_count <= 6'd1;
    end else if (rx_frame) begin
      rx_count <= rx_count + 6'd1;
      if (rx_count == 6'd59) rx_frame <= 1'b0;
    end
    rx_flip <= rx_frame && sb_rx_corrupt != 4'd0 && rx_count >= 6'd19 && rx_count < 6'd23;
    if (rx_frame && rx_count == 6'd23 && sb_rx_corrupt != 4'd0) sb_rx_corrupt <= sb_rx_corrupt - 4'd1;
  end

  assign rx_sb_in = sb_tx_dead ? 1'b1 : tx_sb_out ^ tx_flip;
  assign tx_sb_in = sb_rx_dead ? 1'b1 : rx_sb_out ^ rx_flip;

  // ---- LANE: TX SIDE ----
  // Two words a core period with the codes they were sent with, older word in the low half.
  reg [15:0] tx_words = 16'd0;
  reg [23:0] tx_codes = 24'd0;      // {phase, xt_mag, xt_sgn} per word

  always @(negedge clk_word) begin
    tx_words <= {word, tx_words[15:8]};
    tx_codes <= {phase, xt_mag, xt_sgn, tx_codes[23:12]};
  end

  // ---- LANE: RX SIDE ----
  // A new quad is marked by its top bit changing. Its first pair goes to din at once and the
  // other three follow at the next ticks; after the fourth the last pair is held.
  reg quad_mark = 1'b0;
  reg [47:0] quad_rest = 48'd0;
  wire quad_new = lane_quad[64] != quad_mark;
  wire [15:0] quad_pair = quad_new ? lane_quad[15:0] : quad_rest[15:0];
  wire [15:0] din_pair = lane_batched ? quad_pair : lane_pair;

  always @(posedge lane_clk)
    if (quad_new) begin
      quad_rest <= lane_quad[63:16];
      quad_mark <= lane_quad[64];
    end else begin
      quad_rest <= {quad_rest[47:32], quad_rest[47:16]};
    end

  reg din_high = 1'b1;              // the first wclk falling edge comes before the first lane tick
  always @(negedge wclk) begin
    din <= din_high ? din_pair[15:8] : din_pair[7:0];
    din_high <= ~din_high;
  end

  reg [15:0] rx_seen_word = 16'd0;
  reg rx_seen_valid = 1'b0;
  always @(negedge clk_rx) begin
    rx_seen_word <= rx_word;
    rx_seen_valid <= rx_valid;
  end

  // Everything the lane reads at its tick, in one vector.
  wire [91:0] lane_in = {payload_sent, rx_seen_valid, rx_seen_word,
                         cal1, cal0, trim1, trim0, vref_code,
                         tx_codes, tx_words};

  // ---- LANE: TICKS KEPT FOR PYTHON ----
  // Each tick is kept as {tick count, tx_rst_n, rx_rst_n, lane_in}. lane_seen takes the tick at
  // the rising edge of lane_clk and lane_past the one before at the falling edge, so at a tick
  // lane_past holds the three ticks before it, settled, and lane_now the tick itself.
  // The counts start as if tick 255 came before the first one.
  reg [7:0] lane_count = 8'd0;
  reg [101:0] lane_seen = {8'hff, 94'd0};
  reg [305:0] lane_past = {3{8'hff, 94'd0}};   // newest in the low bits

  always @(posedge lane_clk) begin
    lane_count <= lane_count + 8'd1;
    lane_seen <= {lane_count, tx_rst_n, rx_rst_n, lane_in};
  end

  always @(negedge lane_clk)
    lane_past <= {lane_past[203:0], lane_seen};

  wire [93:0] lane_now = {tx_rst_n, rx_rst_n, lane_in};
  wire [501:0] lane_ticks = {lane_past, lane_seen, lane_now};

  // One lane_batch edge every fourth tick, counted from the last new quad.
  reg [1:0] batch_count = 2'd0;
  always @(negedge lane_clk)
    batch_count <= quad_new ? 2'd1 : batch_count + 2'd1;

  wire lane_batch = lane_clk & (batch_count == 2'd0);

endmodule
