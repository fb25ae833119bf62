`timescale 1ns/1ps
// kt_ctrl: control logic of kowtune's wake-up receiver (sky130hd).
//
// One clock domain, clk = 20 MHz (50 ns). sclk, sdi, csb and det are
// asynchronous and each passes two flops into clk. rst_n is asynchronous,
// active low: it clears every flop at once and is released on a clk edge by
// a two-flop synchroniser. All outputs are flop outputs.
// Outputs: en (bias and buffer enable), t1 and t2 (the stages' tank codes),
// strobe (the slicer's latch), wake (to the sensor chip), lp and hl (the
// mode pins, CMOS levels: lp low power, hl high linearity).
//
// 3-wire serial write: csb low, then 12 bits MSB first, addr[3:0] then
// data[7:0], taken on sclk rising edges as seen in the clk domain. At csb's
// rising edge the register at addr is written if exactly 12 bits came; any
// other count discards the frame. No read port.
// Serial timing (from the synchronisers' one-cycle uncertainty): sclk at most
// clk/8 (high and low each >= 4 clk cycles); sdi stable >= 2 clk cycles
// (100 ns) either side of sclk's rising edge; csb low >= 2 clk cycles before
// the first sclk rising edge and after the last; csb high >= 2 clk cycles
// between frames.
//
// Register map (reset value):
//   0x0 CODES   [2:0] t1 code, [5:3] t2 code (3, 3); t1/t2 follow at once
//   0x1 WINDOW  en window, clk cycles (8 = 400 ns)
//   0x2 STROBE  cycle of the bit in which strobe is high (7 = 350 ns)
//   0x3 PERIOD  bit period, clk cycles (20 = 1 us); 0 acts as 256
//   0x4 CTRL    bit0 run (0): its rise (1 written while 0) clears the
//               shift register and its bit count; bit1 clear: writing 1
//               clears the shift register, its bit count and wake (not
//               stored); bit2 lp (0): drives pin lp; bit3 hl (0): drives
//               pin hl; [7:4] ignored. A CTRL write sets run, lp and hl
//               from its one data byte, so a write that changes one of
//               them gives the others as they are to be kept.
//   0x5 ERRORS  [6:0] bit errors allowed in the 64-bit record (0: exact
//               match); 64..127 let any full record wake
//   0x8..0xF    PATTERN byte k = addr - 8 holds pattern[8k+7:8k] (0)
//   other addresses (0x6, 0x7) are ignored.
// Each PATTERN byte has a flag, set by its first write and cleared only by
// reset; a byte written again counts once. No wake until all eight are set,
// so the reset pattern (64 zeros, a quiet channel) never wakes.
//
// Mode pins: lp and hl are static; like t1/t2 they follow a CTRL write at
// once (the clk edge that takes the write), not at a bit boundary, and the
// duty cycle never touches them: run = 0 and run's rise keep them, and a
// clear write leaves them as its data byte gives them.
//
// Duty cycle (run = 1): cnt runs 0..PERIOD-1 and wraps; en = 1 while
// cnt < WINDOW, strobe = 1 while cnt == STROBE. The flops take their next
// values from the next cnt, so en rises at the clk edge that starts a bit.
// WINDOW, STROBE and PERIOD are copied into working copies at a bit boundary
// or when run goes 0 -> 1 only, so a write never disturbs the bit in
// progress. run = 0 holds cnt at 0 with en = strobe = 0. WINDOW 0 gives no
// en; WINDOW >= PERIOD keeps en high.
// At reset values: en high in cycles 0..7 of each 20-cycle bit (400 ns of
// 1 us), strobe high in cycle 7 (350 ns to 400 ns after en rises).
//
// Detector: the slicer latches at strobe's rising edge and holds det, which
// must settle within one clk cycle (50 ns) of that edge. det (synchronised)
// is shifted in at the end of cycle cnt == STROBE + 3:
// sr <= {sr[62:0], det}, a bit count saturating at 64. STROBE + 3 >= PERIOD
// gives no sample at all. The write that takes run from 0 to 1 clears sr and
// its count (as CTRL.clear does, wake aside), so a record holds only bits
// sampled since run last rose; run = 0 keeps them.
// Wake: set when all eight PATTERN bytes have been written, the count is 64
// and sr differs from pattern (pattern[63] the oldest bit, pattern[0] the
// newest) in at most ERRORS bits: the number of ones of sr ^ pattern, a
// balanced adder tree, compared in the cycle after each shift, so wake rises
// in cycle STROBE + 5 after the record's last bit starts (600 ns at reset
// values). Sticky until CTRL.clear or reset; run off and on keeps it.

module kt_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csb,
    input  logic       det,
    output logic       en,
    output logic [2:0] t1,
    output logic [2:0] t2,
    output logic       strobe,
    output logic       wake,
    output logic       lp,    // CTRL bit2: low-power mode pin
    output logic       hl     // CTRL bit3: high-linearity mode pin
);

  // ---- reset synchroniser: asserts at once, releases on the second clk edge
  logic rst_meta_n, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end

  // ---- input synchronisers, two flops each; [1] is the synchronised value
  logic [1:0] sclk_q, sdi_q, csb_q, det_q;
  logic       sclk_d, csb_d;  // one cycle later, for edge detection
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sclk_q <= 2'b00;
      sdi_q  <= 2'b00;
      csb_q  <= 2'b11;        // idle high: no frame seen out of reset
      det_q  <= 2'b00;
      sclk_d <= 1'b0;
      csb_d  <= 1'b1;
    end else begin
      sclk_q <= {sclk_q[0], sclk};
      sdi_q  <= {sdi_q[0], sdi};
      csb_q  <= {csb_q[0], csb};
      det_q  <= {det_q[0], det};
      sclk_d <= sclk_q[1];
      csb_d  <= csb_q[1];
    end

  // ---- serial frame
  logic [11:0] frame;  // addr[3:0], data[7:0]
  logic [3:0]  nbit;   // bits in this frame, saturating at 15 (> 12 discards)
  logic        sclk_rise, csb_rise, wr, clr, run_rise;
  logic [3:0]  wa;
  logic [7:0]  wd;
  assign sclk_rise = sclk_q[1] & ~sclk_d;
  assign csb_rise  = csb_q[1] & ~csb_d;
  assign wr        = csb_rise & (nbit == 4'd12);
  assign wa        = frame[11:8];
  assign wd        = frame[7:0];

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      frame <= 12'd0;
      nbit  <= 4'd0;
    end else if (csb_q[1]) begin
      nbit  <= 4'd0;          // csb high: next frame counts from zero
    end else if (sclk_rise) begin
      frame <= {frame[10:0], sdi_q[1]};
      if (nbit != 4'd15) nbit <= nbit + 4'd1;
    end

  // ---- registers
  logic [5:0]  reg_codes;
  logic [7:0]  reg_window, reg_strobe, reg_period;
  logic        reg_run, reg_lp, reg_hl;  // CTRL bits 0, 2, 3
  logic [6:0]  reg_errors;
  logic [63:0] reg_pattern;
  logic [7:0]  pat_wr;    // PATTERN byte k written since reset

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      reg_codes   <= {3'd3, 3'd3};
      reg_window  <= 8'd8;
      reg_strobe  <= 8'd7;
      reg_period  <= 8'd20;
      reg_run     <= 1'b0;
      reg_lp      <= 1'b0;
      reg_hl      <= 1'b0;
      reg_errors  <= 7'd0;
      reg_pattern <= 64'd0;
      pat_wr      <= 8'd0;
    end else if (wr) begin
      case (wa)
        4'h0: reg_codes  <= wd[5:0];
        4'h1: reg_window <= wd;
        4'h2: reg_strobe <= wd;
        4'h3: reg_period <= wd;
        4'h4: begin            // one byte: run, lp and hl together
          reg_run <= wd[0];
          reg_lp  <= wd[2];
          reg_hl  <= wd[3];
        end
        4'h5: reg_errors <= wd[6:0];
        4'h8: reg_pattern[7:0]   <= wd;
        4'h9: reg_pattern[15:8]  <= wd;
        4'hA: reg_pattern[23:16] <= wd;
        4'hB: reg_pattern[31:24] <= wd;
        4'hC: reg_pattern[39:32] <= wd;
        4'hD: reg_pattern[47:40] <= wd;
        4'hE: reg_pattern[55:48] <= wd;
        4'hF: reg_pattern[63:56] <= wd;
        default: ;            // 0x6, 0x7: ignored
      endcase
      if (wa[3]) pat_wr[wa[2:0]] <= 1'b1;
    end

  assign clr      = wr & (wa == 4'h4) & wd[1];             // CTRL.clear: a one-cycle pulse
  assign run_rise = wr & (wa == 4'h4) & wd[0] & ~reg_run;  // the write that starts a run
  assign t1  = reg_codes[2:0];             // flop outputs, no logic after
  assign t2  = reg_codes[5:3];
  assign lp  = reg_lp;
  assign hl  = reg_hl;

  // ---- duty cycle
  logic       active;                // run seen in the previous cycle
  logic [7:0] cnt, win_w, stb_w, per_w;  // counter and working copies
  logic       load;
  logic [7:0] cnt_nx, win_nx, stb_nx;
  assign load   = ~active | (cnt == per_w - 8'd1);  // run 0 -> 1 or bit boundary
  assign cnt_nx = load ? 8'd0 : cnt + 8'd1;
  assign win_nx = load ? reg_window : win_w;
  assign stb_nx = load ? reg_strobe : stb_w;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      active <= 1'b0;
      cnt    <= 8'd0;
      win_w  <= 8'd8;
      stb_w  <= 8'd7;
      per_w  <= 8'd20;
      en     <= 1'b0;
      strobe <= 1'b0;
    end else if (!reg_run) begin
      active <= 1'b0;
      cnt    <= 8'd0;
      en     <= 1'b0;
      strobe <= 1'b0;
    end else begin
      active <= 1'b1;
      cnt    <= cnt_nx;
      win_w  <= win_nx;
      stb_w  <= stb_nx;
      if (load) per_w <= reg_period;
      en     <= cnt_nx < win_nx;   // registered from the next count:
      strobe <= cnt_nx == stb_nx;  // high in the cycle that cnt names
    end

  // ---- detector record and wake
  logic        smp, chk;
  logic [63:0] sr;
  logic [6:0]  nrec;  // bits in the record, saturating at 64
  // 9-bit sum so that STROBE near 255 cannot wrap onto a small cnt; while
  // stopped cnt is 0 < STROBE + 3, so no sample is taken
  assign smp = {1'b0, cnt} == {1'b0, stb_w} + 9'd3;

  // bit errors: ones of sr ^ pattern, summed in pairs, then sums of
  // 4, 8, 16, 32 and 64 bits: six adder levels between the record and wake
  logic [63:0] miss;
  logic [63:0] s2;   // 32 sums of 2 bits, 2 bits each
  logic [47:0] s4;   // 16 sums of 4 bits, 3 bits each
  logic [31:0] s8;   //  8 sums of 8 bits, 4 bits each
  logic [19:0] s16;  //  4 sums of 16 bits, 5 bits each
  logic [11:0] s32;  //  2 sums of 32 bits, 6 bits each
  logic [6:0]  nerr; // 0..64
  assign miss = sr ^ reg_pattern;
  for (genvar i = 0; i < 32; i++) begin : g_s2
    assign s2[2*i +: 2] = {1'b0, miss[2*i]} + {1'b0, miss[2*i+1]};
  end
  for (genvar i = 0; i < 16; i++) begin : g_s4
    assign s4[3*i +: 3] = {1'b0, s2[4*i +: 2]} + {1'b0, s2[4*i+2 +: 2]};
  end
  for (genvar i = 0; i < 8; i++) begin : g_s8
    assign s8[4*i +: 4] = {1'b0, s4[6*i +: 3]} + {1'b0, s4[6*i+3 +: 3]};
  end
  for (genvar i = 0; i < 4; i++) begin : g_s16
    assign s16[5*i +: 5] = {1'b0, s8[8*i +: 4]} + {1'b0, s8[8*i+4 +: 4]};
  end
  for (genvar i = 0; i < 2; i++) begin : g_s32
    assign s32[6*i +: 6] = {1'b0, s16[10*i +: 5]} + {1'b0, s16[10*i+5 +: 5]};
  end
  assign nerr = {1'b0, s32[5:0]} + {1'b0, s32[11:6]};

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sr   <= 64'd0;
      nrec <= 7'd0;
      chk  <= 1'b0;
      wake <= 1'b0;
    end else if (clr) begin
      sr   <= 64'd0;
      nrec <= 7'd0;
      chk  <= 1'b0;
      wake <= 1'b0;
    end else if (run_rise) begin  // a new run starts a new record; wake stays
      sr   <= 64'd0;
      nrec <= 7'd0;
      chk  <= 1'b0;
    end else begin
      chk <= smp;  // compare in the cycle after the shift: flop to flop
      if (smp) begin
        sr <= {sr[62:0], det_q[1]};
        if (!nrec[6]) nrec <= nrec + 7'd1;
      end
      // all 64 bits, within ERRORS of the pattern, once it is all written
      if (chk && nrec[6] && &pat_wr && nerr <= reg_errors) wake <= 1'b1;
    end

endmodule
