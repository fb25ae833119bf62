`timescale 1ns/1ps
// kt_ctrl_tb: self-checking bench of kt_ctrl (Icarus, iverilog -g2012).
//
// Programs kt_ctrl through its serial port only and reads it back through its
// outputs and its register names. Checks, in order: reset values; no wake
// before all eight PATTERN bytes are written (a quiet channel against the
// reset pattern; seven bytes written, one of them twice); writes read back,
// ignored addresses, frames of 11 and 13 bits discarded; en/strobe timing by
// cycle at four settings, and no sample when STROBE + 3 = PERIOD; wake on a
// 64-bit record equal to the pattern, none on records one bit off nor before
// the bit count reaches 64; stale bits: a record cut by run off and on counts
// only the bits after run rose; ERRORS at 1, 5, 12 and 0: wake at that many
// bit errors, none at one more; a code write and a WINDOW write during a
// record; reset asserted during a run and released.
// The mode pins lp and hl (CTRL bits 2 and 3): 0 after every reset; with
// run = 0 each set and cleared alone and both together, bits [7:4] ignored,
// no run started, frames of 11 and 13 bits to CTRL discarded; written during
// a run with run kept, each write landing mid-bit: the pins follow at once
// while run, the bit timing and the record go on, and run's fall keeps them;
// stale bits again with lp set and with both set (run's rise still clears
// the record); clear writes after a wake set them from their data byte; both
// set before the reset mid-run. Throughout, a change of lp or hl that comes
// other than within 250 ns of a 12-bit CTRL frame's csb rise, or with the
// reset, counts as stray; the last check wants none.
// det comes from a slicer model: it latches the record's next bit at strobe's
// rising edge and holds it. A reference model follows every write and every
// bit presented and gives the wake expected at each strobe; at each compare
// the bit-error sum inside kt_ctrl is checked against a count of its own.
// No randomness: every stimulus is a fixed word. The run is bounded by a clk
// cycle count; reaching it ends the run with no figures.
// At the end it prints "failures = N" and "unknown_outputs = N"; each failed
// check prints one "FAIL: ..." line as it happens.

module kt_ctrl_tb;

  localparam int MAX_CYCLES = 100000;  // whole run, about 5 ms of clk
  localparam int NB = 256;             // bits the timing record holds
  localparam logic [63:0] PAT  = 64'hB5E3_2C9A_71D4_0F68;  // wake pattern
  localparam logic [63:0] LEAD = 64'h6A0D_3F71_C258_94EB;  // bits before a record
  // bit errors: E5 and E12 at 5 and 12 bits (the record's first and last
  // among them), E6 and E13 one bit more
  localparam logic [63:0] E5  = 64'h8000_8000_4000_1001;
  localparam logic [63:0] E6  = 64'h8000_8000_4020_1001;
  localparam logic [63:0] E12 = 64'h8410_8210_4208_4101;
  localparam logic [63:0] E13 = 64'h8410_8210_4208_4109;

  logic rst_n;  // x until the run drives it to 0 at time 0: a falling edge
  logic clk = 1'b0, sclk = 1'b0, sdi = 1'b0, csb = 1'b1, det = 1'b0;
  logic en, strobe, wake, lp, hl;
  logic [2:0] t1, t2;

  kt_ctrl dut (.clk(clk), .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .csb(csb), .det(det),
               .en(en), .t1(t1), .t2(t2), .strobe(strobe), .wake(wake), .lp(lp), .hl(hl));

  always #25 clk = ~clk;  // 20 MHz; rising edges at 25 + 50k ns

  // ---------------------------------------------------------------- checks
  int failures = 0, nchecks = 0;
  task automatic check(input bit ok, input string what);
    nchecks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // ---------------------------------------------------------------- cycle limit
  int cycles = 0;
  realtime t_pos = 0.0;  // time of the last clk rising edge
  always @(posedge clk) begin
    t_pos = $realtime;
    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("ERROR: cycle limit of %0d reached before the end; no figures", MAX_CYCLES);
      $fatal(1);
    end
  end

  // ---------------------------------------------------------------- unknown outputs
  // From the release of the first reset: every output change and every clk edge.
  bit mon_on = 1'b0;
  logic [10:0] xseen = 11'd0;
  wire  [10:0] outs = {hl, lp, wake, strobe, t2, t1, en};
  task automatic mon();
    for (int i = 0; i < 11; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) xseen[i] = 1'b1;
  endtask
  always @(outs) if (mon_on) mon();
  always @(clk) if (mon_on) mon();

  // ---------------------------------------------------------------- register names
  wire [103:0] regs = {dut.reg_codes, dut.reg_window, dut.reg_strobe, dut.reg_period,
                       dut.reg_run, dut.reg_lp, dut.reg_hl, dut.reg_errors, dut.reg_pattern};

  // ---------------------------------------------------------------- serial port
  realtime t_csb_rise = 0.0;
  bit ctrl_frame = 1'b0;  // the last frame was 12 bits to CTRL (0x4)
  // Sends v[n-1] .. v[0], MSB first: sclk 420 ns period (below clk/8), sdi
  // changes while sclk is low. Every edge lies 3.7 ns + 10 ns multiples after
  // a clk rising edge, never on a clk edge. Returns 420 ns after csb rises.
  task automatic send(input logic [31:0] v, input int n);
    @(posedge clk);
    #3.7;
    csb = 1'b0;
    for (int i = n - 1; i >= 0; i--) begin
      sdi = v[i];
      #210 sclk = 1'b1;
      #210 sclk = 1'b0;
    end
    #210 csb = 1'b1;
    t_csb_rise = $realtime;
    ctrl_frame = (n == 12 && v[11:8] == 4'h4);
    sdi = 1'b0;
    #420;
  endtask
  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    send({20'd0, a, d}, 12);
    ref_write(a, d);
  endtask

  // ---------------------------------------------------------------- bit timing
  // At each clk falling edge (outputs settled): a bit starts where en rises;
  // per bit: cycles (period), en-high cycles, strobe cycles and position.
  bit meas_on = 1'b0, in_bit = 1'b0;
  logic en_p = 1'b0;
  int nb = 0, cyc = 0;  // nb: index of the bit in progress; 0..nb-1 complete
  int b_len[NB], b_en[NB], b_stbn[NB], b_stbpos[NB];
  realtime b_t0[NB];    // time of the clk edge that starts the bit
  always @(negedge clk) begin
    if (!meas_on) begin
      in_bit = 1'b0;
      nb = 0;
    end else begin
      if (en === 1'b1 && en_p !== 1'b1) begin
        if (in_bit) nb++;
        in_bit = 1'b1;
        cyc = 0;
        if (nb < NB) begin
          b_t0[nb] = t_pos;
          b_len[nb] = 0; b_en[nb] = 0; b_stbn[nb] = 0; b_stbpos[nb] = -1;
        end
      end
      if (in_bit && nb < NB) begin
        b_len[nb]++;
        if (en === 1'b1) b_en[nb]++;
        if (strobe === 1'b1) begin
          b_stbn[nb]++;
          b_stbpos[nb] = cyc;
        end
      end
      cyc++;
    end
    en_p = en;
  end

  // waits until n bits are complete, at most lim clk cycles
  task automatic wait_bits(input int n, input int lim, input string what);
    int k;
    k = 0;
    while (nb < n && k < lim) begin
      @(posedge clk);
      k++;
    end
    check(nb >= n, $sformatf("%s: %0d complete bits expected within %0d cycles, saw %0d",
                             what, n, lim, nb));
  endtask

  // bits first..last: period P, en for W cycles from the start, one strobe in cycle S
  task automatic check_bits(input int first, input int last, input int w, input int s,
                            input int p, input string what);
    for (int b = first; b <= last; b++) begin
      if (b >= nb || b >= NB) begin
        check(1'b0, $sformatf("%s: bit %0d not measured", what, b));
      end else begin
        check(b_len[b] == p, $sformatf("%s: bit %0d period %0d cycles, expected %0d",
                                       what, b, b_len[b], p));
        check(b_en[b] == w, $sformatf("%s: bit %0d en high %0d cycles, expected %0d",
                                      what, b, b_en[b], w));
        check(b_stbn[b] == 1 && b_stbpos[b] == s,
              $sformatf("%s: bit %0d strobe %0d cycle(s), last in cycle %0d, expected one in cycle %0d",
                        what, b, b_stbn[b], b_stbpos[b], s));
      end
    end
  endtask

  // one setting: program it with run = 0, start, measure 6 bits, stop
  task automatic timing_case(input int w, input int s, input int p);
    string what;
    what = $sformatf("timing WINDOW %0d STROBE %0d PERIOD %0d", w, s, p);
    wr(4'h1, 8'(w));
    wr(4'h2, 8'(s));
    wr(4'h3, 8'(p));
    meas_on = 1'b1;
    wr(4'h4, 8'h01);
    wait_bits(6, 8 * p + 400, what);
    check_bits(0, 5, w, s, p, what);
    wr(4'h4, 8'h00);
    meas_on = 1'b0;
    stopped_quiet(what);
  endtask

  // run = 0: en and strobe stay low, cnt held at 0, for 64 cycles
  task automatic stopped_quiet(input string what);
    bit ok;
    ok = 1'b1;
    repeat (64) begin
      @(negedge clk);
      if (en !== 1'b0 || strobe !== 1'b0 || dut.cnt !== 8'd0) ok = 1'b0;
    end
    check(ok, {what, ": after run = 0, en, strobe or cnt not held at 0"});
  endtask

  // ---------------------------------------------------------------- slicer and record
  // At strobe's rising edge: first compare wake with the reference (all bits
  // presented before), then latch the next bit onto det (2.3 ns later).
  bit tx[NB];
  int tx_n = 0, pres_n = 0;
  logic [63:0] ref_sr = 64'd0, ref_pat = 64'd0;  // reference record and pattern
  logic [7:0] ref_pw = 8'd0;                     // PATTERN bytes written since reset
  int ref_n = 0, ref_errs = 0;                   // record's bit count, ERRORS
  bit ref_run = 1'b0, ref_wake = 1'b0, ref_ok = 1'b1;
  int wake_rises = 0, wake_rise_at = -1;
  always @(posedge strobe) begin
    logic b;
    if (wake !== ref_wake) ref_ok = 1'b0;
    b = (pres_n < tx_n) ? tx[pres_n] : 1'b0;  // 0 after the queue
    det <= #2.3 b;
    pres_n++;
    ref_sr = {ref_sr[62:0], b};
    if (ref_n < 64) ref_n++;
    if (ref_n == 64 && ref_pw == 8'hFF && $countones(ref_sr ^ ref_pat) <= ref_errs)
      ref_wake = 1'b1;
  end
  // a write, as the register map gives it; kt_ctrl takes it about 150 ns
  // after csb rises, and no strobe falls between that and wr's return
  task automatic ref_write(input logic [3:0] a, input logic [7:0] d);
    if (a == 4'h4) begin
      if (d[1]) begin
        ref_sr = 64'd0; ref_n = 0; ref_wake = 1'b0;
      end
      if (d[0] && !ref_run) begin  // run's rise: a new record
        ref_sr = 64'd0; ref_n = 0;
      end
      ref_run = d[0];
    end
    if (a == 4'h5) ref_errs = d[6:0];
    if (a[3]) begin
      ref_pat[8 * a[2:0] +: 8] = d;
      ref_pw[a[2:0]] = 1'b1;
    end
  endtask
  always @(negedge rst_n) begin
    ref_sr = 64'd0; ref_pat = 64'd0; ref_pw = 8'd0;
    ref_n = 0; ref_errs = 0; ref_run = 1'b0; ref_wake = 1'b0;
  end

  // the bit-error sum inside kt_ctrl at each compare (the cycle after a
  // shift), against a count of the ones of record ^ pattern
  int nerr_n = 0, nerr_bad = 0, nerr_max = -1;
  always @(negedge clk)
    if (mon_on && dut.chk === 1'b1) begin
      int c;
      c = $countones(dut.sr ^ dut.reg_pattern);
      nerr_n++;
      if (dut.nerr !== 7'(c)) begin
        nerr_bad++;
        if (nerr_bad <= 3)
          $display("note: bit-error sum %0d at a compare, the record has %0d", dut.nerr, c);
      end
      if (c > nerr_max) nerr_max = c;
    end
  always @(posedge wake) begin
    wake_rises++;
    wake_rise_at = pres_n;  // bits presented when wake rose
  end

  // stop and clear, queue lead bits of LEAD, then n bits of rec (rec[n-1]
  // first: rec[63] is a full record's oldest bit), then 4 bits of LEAD; run
  task automatic record_start(input logic [63:0] rec, input int n, input int lead,
                              input bit meas);
    wr(4'h4, 8'h02);  // run = 0, clear
    meas_on = 1'b0;   // bit timing restarts with this run when meas is set
    @(negedge clk);
    @(negedge clk);
    meas_on = meas;
    tx_n = 0;
    for (int i = 0; i < lead; i++) begin tx[tx_n] = LEAD[63 - i]; tx_n++; end
    for (int i = n - 1; i >= 0; i--) begin tx[tx_n] = rec[i]; tx_n++; end
    for (int i = 0; i < 4; i++) begin tx[tx_n] = LEAD[i]; tx_n++; end
    pres_n = 0;
    ref_ok = 1'b1;
    wake_rises = 0; wake_rise_at = -1;
    wr(4'h4, 8'h01);  // run
  endtask

  // waits for en to rise (run = 1); returns 1 ns after that clk edge
  task automatic wait_bit_start(input string what);
    int k;
    logic p;
    k = 0;
    p = 1'b1;
    while (!(en === 1'b1 && p === 1'b0) && k < 300) begin
      p = en;
      @(posedge clk);
      #1;
      k++;
    end
    check(en === 1'b1 && p === 1'b0, {what, ": no bit start seen within 300 cycles"});
  endtask

  task automatic wait_pres(input int n, input string what);
    int k;
    k = 0;
    while (pres_n < n && k < 100 * n + 2000) begin
      @(posedge clk);
      k++;
    end
    check(pres_n >= n, $sformatf("%s: %0d bits expected, %0d presented", what, n, pres_n));
  endtask

  // after a record run: wake once at its last bit, or never; reference agrees
  task automatic record_end(input int lead, input bit expect_wake, input string what);
    wait_pres(lead + 64 + 2, what);
    check(ref_wake == expect_wake, {what, ": bench error, the stimulus does not give the expected wake"});
    check(ref_ok, {what, ": wake differs from the reference at a strobe"});
    if (expect_wake) begin
      check(wake_rises == 1 && wake_rise_at == lead + 64,
            $sformatf("%s: wake rose %0d time(s), last after bit %0d; expected once after bit %0d",
                      what, wake_rises, wake_rise_at, lead + 64));
      check(wake === 1'b1, {what, ": wake not high after the record"});
    end else begin
      check(wake_rises == 0 && wake === 1'b0,
            $sformatf("%s: wake rose %0d time(s) (after bit %0d), expected none",
                      what, wake_rises, wake_rise_at));
    end
    check(dut.nrec === 7'd64, $sformatf("%s: bit count %0d, expected 64 (saturated)", what, dut.nrec));
  endtask

  // the pattern twice then 4 bits of LEAD; run stops in cycle 4 of a bit
  // (before its strobe) after at least 30 bits, and starts again; wake must
  // rise once, at the end of the second copy, 128 bits in. Every CTRL write
  // carries mode = {hl, lp}, which must hold through the stop and the start.
  task automatic stale_bits(input string what, input logic [1:0] mode);
    int m;
    logic [63:0] mask;
    logic [7:0] md;
    md = {4'd0, mode, 2'd0};
    wr(4'h4, 8'h02 | md);  // run = 0, clear
    tx_n = 0;
    for (int c = 0; c < 2; c++)
      for (int i = 63; i >= 0; i--) begin tx[tx_n] = PAT[i]; tx_n++; end
    for (int i = 0; i < 4; i++) begin tx[tx_n] = LEAD[i]; tx_n++; end
    pres_n = 0;
    ref_ok = 1'b1;
    wake_rises = 0; wake_rise_at = -1;
    wr(4'h4, 8'h01 | md);
    wait_pres(30, what);
    // the frame starts on the 16th clk edge after a bit start and takes 108
    // edges: run falls in cycle 4 of a bit, before that bit's strobe
    wait_bit_start(what);
    repeat (15) @(posedge clk);
    wr(4'h4, 8'h00 | md);
    m = pres_n;
    mask = (64'd1 << m) - 64'd1;
    check(m >= 30 && m < 64 && dut.nrec === 7'(m) && (dut.sr & mask) === (PAT >> (64 - m)),
          $sformatf("%s: bench error, at the stop the record holds %0d bits, %0d presented, not the pattern's first ones",
                    what, dut.nrec, m));
    repeat (100) @(posedge clk);
    check(dut.nrec === 7'(m) && (dut.sr & mask) === (PAT >> (64 - m)),
          $sformatf("%s: run = 0 did not keep the record (%0d bits, %0d before)", what, dut.nrec, m));
    wr(4'h4, 8'h01 | md);
    check(dut.nrec === 7'd0 && dut.sr === 64'd0,
          $sformatf("%s: run's rise left %0d bits in the record", what, dut.nrec));
    wait_pres(128 + 2, what);
    check(ref_wake && ref_ok, {what, ": wake differs from the reference at a strobe"});
    check(wake_rises == 1 && wake_rise_at == 128 && wake === 1'b1,
          $sformatf("%s: %0d bits before the stop; wake rose %0d time(s), last after bit %0d; expected once after bit 128",
                    what, m, wake_rises, wake_rise_at));
    check(lp === mode[0] && hl === mode[1],
          $sformatf("%s: lp %b hl %b at the end, expected %b %b as every CTRL write gave them",
                    what, lp, hl, mode[0], mode[1]));
  endtask

  // ---------------------------------------------------------------- mode pins
  // Each change of lp and hl is counted and timed; one that comes other than
  // within 250 ns of csb's rise at the end of a 12-bit CTRL frame, or with
  // the reset (synchronised reset low), is stray.
  int lp_n = 0, hl_n = 0, mode_stray = 0;
  realtime t_mode = 0.0;
  always @(lp) if (mon_on) lp_n++;
  always @(hl) if (mon_on) hl_n++;
  always @(lp or hl) begin
    t_mode = $realtime;
    if (mon_on && dut.rst_sync_n === 1'b1
        && !(ctrl_frame && t_mode > t_csb_rise && t_mode <= t_csb_rise + 250.0)) begin
      mode_stray++;
      if (mode_stray <= 3)
        $display("note: lp %b hl %b at %0.1f ns, not within 250 ns of a CTRL write", lp, hl, t_mode);
    end
  end

  // send the 12-bit CTRL frame f (address 0x4, a data byte that would change lp and hl) as
  // frames of 11 and 13 bits: each must
  // be discarded, leaving every register and the pins as they are (lp0, hl0)
  task automatic discarded_ctrl_frames(input logic [11:0] f, input logic lp0, input logic hl0);
    logic [103:0] snap;
    snap = regs;
    send({20'd0, f} >> 1, 11);
    check(regs === snap && lp === lp0 && hl === hl0,
          $sformatf("CTRL frame of 11 bits (from 0x%h) changed a register or lp/hl", f));
    send({19'd0, f, 1'b1}, 13);
    check(regs === snap && lp === lp0 && hl === hl0,
          $sformatf("CTRL frame of 13 bits (0x%h, 12 valid + 1) changed a register or lp/hl", f));
    send({19'd0, 1'b0, f}, 13);
    check(regs === snap && lp === lp0 && hl === hl0,
          $sformatf("CTRL frame of 13 bits (1 + 12 valid, 0x%h) changed a register or lp/hl", f));
  endtask

  // a CTRL write of d: then lp, hl and run must be d[2], d[3] and d[0], each
  // pin having changed once if its bit differs and not at all if not, and
  // at once: within 250 ns of csb's rise
  task automatic mode_wr(input logic [7:0] d, input string what);
    int lp0, hl0;
    logic lpv, hlv;
    lp0 = lp_n; hl0 = hl_n; lpv = lp; hlv = hl;
    wr(4'h4, d);
    check(lp === d[2] && hl === d[3] && dut.reg_run === d[0],
          $sformatf("%s: CTRL write 0x%h gave lp %b hl %b run %b, expected %b %b %b",
                    what, d, lp, hl, dut.reg_run, d[2], d[3], d[0]));
    check(lp_n - lp0 == int'(lpv !== d[2]) && hl_n - hl0 == int'(hlv !== d[3]),
          $sformatf("%s: CTRL write 0x%h: lp changed %0d time(s), hl %0d; expected %0d and %0d",
                    what, d, lp_n - lp0, hl_n - hl0, lpv !== d[2], hlv !== d[3]));
    if (lpv !== d[2] || hlv !== d[3])
      check(t_mode > t_csb_rise && t_mode <= t_csb_rise + 250.0,
            $sformatf("%s: CTRL write 0x%h: lp/hl last changed %0.1f ns from csb's rise, expected within 250 ns after it",
                      what, d, t_mode - t_csb_rise));
  endtask

  // lp and hl written during a run with run kept (bit0 = 1), each write
  // landing in cycle 4 of a bit (the frame starts on the 16th clk edge after
  // a bit start and takes 108 edges): the pins follow at once, mid-bit,
  // while run, the bit timing (8/7/20) and the record go on; then run falls
  // with lp kept and the duty cycle stops
  task automatic mode_in_run(input string what);
    logic [7:0] seq[5];
    int n0, nbits;
    seq = '{8'h05, 8'h0D, 8'h09, 8'h01, 8'h05};
    wr(4'h4, 8'h02);  // run = 0, clear, lp = hl = 0
    meas_on = 1'b0;
    @(negedge clk);
    @(negedge clk);
    meas_on = 1'b1;
    wr(4'h4, 8'h01);
    for (int i = 0; i < 5; i++) begin
      wait_bit_start(what);
      repeat (15) @(posedge clk);
      n0 = dut.nrec;
      mode_wr(seq[i], what);
      check(nb < NB && (t_mode - b_t0[nb]) / 50.0 >= 1.0 && (t_mode - b_t0[nb]) / 50.0 <= 6.0,
            $sformatf("%s: bench error, the CTRL write 0x%h landed %0.1f cycles into its bit, not inside the window",
                      what, seq[i], (t_mode - b_t0[nb]) / 50.0));
      check(dut.nrec > n0 && dut.nrec < 7'd64,
            $sformatf("%s: CTRL write 0x%h with run kept: bit count %0d after the write, %0d before (cleared?)",
                      what, seq[i], dut.nrec, n0));
    end
    nbits = nb + 2;
    wait_bits(nbits, 4 * 20 + 400, what);
    check_bits(0, nbits - 1, 8, 7, 20, what);
    mode_wr(8'h04, {what, ", run falls with lp kept"});
    meas_on = 1'b0;
    stopped_quiet({what, ", run falls with lp kept"});
    mode_wr(8'h00, {what, ", lp cleared"});
  endtask

  // ---------------------------------------------------------------- reset
  bit rel_on_edge = 1'b0;
  always @(posedge dut.rst_sync_n) rel_on_edge = ($realtime == t_pos);

  task automatic reset_values(input string what);
    check(en === 1'b0 && strobe === 1'b0 && wake === 1'b0 && t1 === 3'd3 && t2 === 3'd3,
          $sformatf("%s: outputs en %b strobe %b wake %b t1 %b t2 %b, expected 0 0 0 011 011",
                    what, en, strobe, wake, t1, t2));
    check(regs === {6'o33, 8'd8, 8'd7, 8'd20, 1'b0, 1'b0, 1'b0, 7'd0, 64'd0} && dut.pat_wr === 8'd0,
          {what, ": registers or PATTERN written flags not at their reset values"});
    check(lp === 1'b0 && hl === 1'b0,
          $sformatf("%s: mode pins lp %b hl %b, expected 0 0", what, lp, hl));
    check(dut.sr === 64'd0 && dut.nrec === 7'd0, {what, ": record not cleared"});
  endtask

  // releases rst_n between clk edges; the synchronised reset must rise on
  // the second clk rising edge after it
  task automatic release_reset(input string what);
    int k;
    @(posedge clk);
    #17.9 rst_n = 1'b1;
    mon_on = 1'b1;  // unknown outputs are counted from the first release on
    mon();
    rel_on_edge = 1'b0;
    k = 0;
    while (dut.rst_sync_n !== 1'b1 && k < 4) begin
      @(posedge clk);
      #1;
      k++;
    end
    check(dut.rst_sync_n === 1'b1 && k == 2 && rel_on_edge,
          $sformatf("%s: reset released after %0d clk edge(s), on an edge %b; expected on the 2nd edge",
                    what, k, rel_on_edge));
  endtask

  // ---------------------------------------------------------------- the run
  logic [103:0] snap;
  realtime t_codes = 0.0, t_win = 0.0;
  always @(t1 or t2) t_codes = $realtime;
  always @(dut.reg_window) t_win = $realtime;

  initial begin
    int k, c0;
    logic [7:0] d;

    // -- first reset, asserted at time 0
    rst_n = 1'b0;
    #1;
    reset_values("reset at start, before any clk edge");
    repeat (3) @(posedge clk);
    #1;
    reset_values("reset at start, clk running");
    release_reset("first reset");
    reset_values("after the first reset");

    // -- no pattern written: a quiet channel (det = 0) equals the reset
    // pattern, 64 zeros, and must not wake
    record_start(64'd0, 0, 0, 1'b0);  // nothing queued: det stays 0
    tx_n = 0;
    wait_pres(80, "no PATTERN byte written, quiet channel");
    check(dut.nrec === 7'd64 && dut.sr === 64'd0 && dut.reg_pattern === 64'd0,
          "no PATTERN byte written, quiet channel: bench error, the record is not 64 zeros against a pattern of zeros");
    check(ref_ok && wake_rises == 0 && wake === 1'b0,
          $sformatf("no PATTERN byte written, quiet channel: wake rose %0d time(s) in 80 bits, expected none",
                    wake_rises));
    wr(4'h4, 8'h00);
    // seven bytes written (the newest written twice: eight writes), the
    // oldest byte still at its reset value 0; a record equal to the pattern
    // register must not wake. Then the eighth byte: the pattern wakes.
    for (int i = 0; i < 7; i++) wr(4'(8 + i), PAT[8 * i +: 8]);
    wr(4'h8, PAT[7:0]);
    check(dut.pat_wr === 8'h7F && dut.reg_pattern === (PAT & 64'h00FF_FFFF_FFFF_FFFF),
          "seven PATTERN bytes written: written flags or pattern not as written");
    record_start(PAT & 64'h00FF_FFFF_FFFF_FFFF, 64, 9, 1'b0);
    record_end(9, 1'b0, "seven of eight PATTERN bytes written, one twice: record = pattern register");
    wr(4'hF, PAT[63:56]);
    check(dut.pat_wr === 8'hFF, "eighth PATTERN byte written: written flags not all set");
    record_start(PAT, 64, 9, 1'b0);
    record_end(9, 1'b1, "all eight PATTERN bytes written: record = pattern");
    wr(4'h4, 8'h02);

    // -- writes read back
    for (int i = 0; i < 4; i++) begin
      d = {2'b11 ^ 2'(i), 3'(7 - 2 * i), 3'(i * 3 + 1)};  // [7:6] ignored
      wr(4'h0, d);
      check(t1 === d[2:0] && t2 === d[5:3] && dut.reg_codes === d[5:0],
            $sformatf("CODES write 0x%h: t1 %b t2 %b reg %b", d, t1, t2, dut.reg_codes));
    end
    wr(4'h0, 8'h1B);
    check(t1 === 3'd3 && t2 === 3'd3, "CODES write 0x1b: t1/t2 not 3/3");
    wr(4'h1, 8'hA5);
    check(dut.reg_window === 8'hA5, "WINDOW write 0xa5 not read back");
    wr(4'h1, 8'h5A);
    check(dut.reg_window === 8'h5A, "WINDOW write 0x5a not read back");
    wr(4'h2, 8'hC3);
    check(dut.reg_strobe === 8'hC3, "STROBE write 0xc3 not read back");
    wr(4'h2, 8'h3C);
    check(dut.reg_strobe === 8'h3C, "STROBE write 0x3c not read back");
    wr(4'h3, 8'h96);
    check(dut.reg_period === 8'h96, "PERIOD write 0x96 not read back");
    wr(4'h3, 8'h69);
    check(dut.reg_period === 8'h69, "PERIOD write 0x69 not read back");
    for (int i = 0; i < 8; i++) wr(4'(8 + i), LEAD[8 * i +: 8]);
    check(dut.reg_pattern === LEAD, "PATTERN writes (0x8..0xF) not read back");
    for (int i = 0; i < 8; i++) wr(4'(8 + i), PAT[8 * i +: 8]);
    check(dut.reg_pattern === PAT, "PATTERN rewrite not read back");
    wr(4'h4, 8'h01);
    check(dut.reg_run === 1'b1, "CTRL run = 1 not read back");
    wr(4'h4, 8'h00);
    check(dut.reg_run === 1'b0, "CTRL run = 0 not read back");
    wr(4'h5, 8'hA3);
    check(dut.reg_errors === 7'h23, "ERRORS write 0xa3: bits [6:0] not read back as 0x23");
    wr(4'h5, 8'h5C);
    check(dut.reg_errors === 7'h5C, "ERRORS write 0x5c not read back");
    wr(4'h5, 8'h00);
    check(dut.reg_errors === 7'h00, "ERRORS write 0 not read back");
    // ignored addresses
    for (int a = 6; a < 8; a++) begin
      snap = regs;
      wr(4'(a), 8'hFF);
      check(regs === snap, $sformatf("write to ignored address 0x%0h changed a register", a));
    end
    // discarded frames: 11 bits (a CODES write cut short), 13 bits (a CODES
    // write and one more bit; one bit then a CODES write)
    snap = regs;
    send(32'h03F >> 1, 11);
    check(regs === snap && t1 === 3'd3 && t2 === 3'd3, "frame of 11 bits not discarded");
    send({19'd0, 12'h03F, 1'b1}, 13);
    check(regs === snap && t1 === 3'd3 && t2 === 3'd3, "frame of 13 bits (12 valid + 1) not discarded");
    send({19'd0, 1'b0, 12'h03F}, 13);
    check(regs === snap && t1 === 3'd3 && t2 === 3'd3, "frame of 13 bits (1 + 12 valid) not discarded");
    // a 12-bit frame after the discarded ones is taken
    wr(4'h0, 8'h2C);
    check(t1 === 3'd4 && t2 === 3'd5, "CODES write after discarded frames not taken");
    wr(4'h0, 8'h1B);

    // -- mode pins with run = 0: lp and hl each set and cleared alone, both
    // together, one changed with the other kept; bits [7:4] ignored
    mode_wr(8'h04, "lp set alone");
    mode_wr(8'h00, "lp cleared alone");
    mode_wr(8'h08, "hl set alone");
    mode_wr(8'h00, "hl cleared alone");
    mode_wr(8'h0C, "lp and hl set together");
    stopped_quiet("lp and hl set, run = 0");
    mode_wr(8'h00, "lp and hl cleared together");
    mode_wr(8'h04, "lp set, hl 0");
    mode_wr(8'h0C, "hl set, lp kept");
    mode_wr(8'h08, "lp cleared, hl kept");
    mode_wr(8'h00, "hl cleared, lp 0");
    mode_wr(8'hF4, "CTRL write 0xf4: bits [7:4] ignored");
    // frames of 11 and 13 bits to CTRL whose data would change lp and hl
    // are discarded: from lp = 1, hl = 0 frames writing 0x08, from both set
    // frames writing 0x00
    mode_wr(8'h04, "lp set before discarded CTRL frames");
    discarded_ctrl_frames(12'h408, 1'b1, 1'b0);
    mode_wr(8'h0C, "lp and hl set before discarded CTRL frames");
    discarded_ctrl_frames(12'h400, 1'b1, 1'b1);
    mode_wr(8'h00, "lp and hl cleared after discarded CTRL frames");

    // -- window and strobe timing by cycle
    timing_case(8, 7, 20);   // reset values
    timing_case(5, 2, 13);
    timing_case(12, 11, 31);
    timing_case(3, 9, 16);   // strobe after the window
    // out of range: STROBE + 3 = PERIOD gives no sample
    wr(4'h4, 8'h02);
    wr(4'h2, 8'd17);
    wr(4'h3, 8'd20);
    wr(4'h4, 8'h01);
    repeat (200) @(posedge clk);
    check(dut.nrec === 7'd0, $sformatf("STROBE 17 PERIOD 20: %0d samples, expected none", dut.nrec));
    wr(4'h4, 8'h00);
    wr(4'h1, 8'd8);
    wr(4'h2, 8'd7);
    wr(4'h3, 8'd20);

    // -- mode pins written during a run (timing at reset values)
    mode_in_run("lp and hl written during a run, run kept");

    // -- wake on the pattern (timing at reset values)
    record_start(PAT, 64, 0, 1'b0);
    record_end(0, 1'b1, "record = pattern, right after clear");
    wr(4'h4, 8'h00);
    check(wake === 1'b1, "wake not sticky after run = 0");
    record_start(PAT, 64, 9, 1'b0);
    record_end(9, 1'b1, "record = pattern after 9 other bits");
    wr(4'h4, 8'h02);
    check(wake === 1'b0 && dut.sr === 64'd0 && dut.nrec === 7'd0 && dut.reg_run === 1'b0,
          "CTRL clear: wake, shift register or bit count not cleared");
    record_start(PAT ^ (64'd1 << 63), 64, 9, 1'b0);
    record_end(9, 1'b0, "record off at its first bit");
    record_start(PAT ^ 64'd1, 64, 9, 1'b0);
    record_end(9, 1'b0, "record off at its last bit");
    record_start(PAT ^ (64'd1 << 31), 64, 9, 1'b0);
    record_end(9, 1'b0, "record off at bit 31");
    record_start(PAT ^ (64'd1 << 62), 64, 9, 1'b0);
    record_end(9, 1'b0, "record off at its second bit");
    record_start(PAT ^ (64'd1 << 63), 64, 0, 1'b0);
    record_end(0, 1'b0, "record off at its first bit, right after clear");
    // count below 64: a pattern whose oldest byte is 0 equals sr after its
    // 56 newest bits alone, which must not wake
    wr(4'hF, 8'h00);
    record_start(PAT & 64'h00FF_FFFF_FFFF_FFFF, 56, 0, 1'b0);
    record_end(0, 1'b0, "record of 56 bits, pattern's oldest byte 0 (bit count below 64)");
    wr(4'hF, PAT[63:56]);

    // -- stale bits: the pattern twice in a row; run stops part way through
    // the first copy and starts again. Kept across the stop, the bits before
    // it would complete the pattern with the rest of the first copy; cleared
    // at run's rise, the record must wait for the whole second copy.
    stale_bits("stale bits: run off and on part way through a record", 2'b00);

    // -- the same with lp set, then with lp and hl set: the mode bits do not
    // change what run's rise does; after each wake, clear writes set lp and
    // hl from their data byte and clear wake and the record as before
    stale_bits("stale bits with lp set", 2'b01);
    mode_wr(8'h07, "clear after a wake, run and lp kept");
    check(wake === 1'b0 && dut.reg_run === 1'b1,
          "clear after a wake, run and lp kept: wake not cleared or run not kept");
    mode_wr(8'h0E, "clear, run off, lp kept, hl set");
    check(wake === 1'b0 && dut.sr === 64'd0 && dut.nrec === 7'd0,
          "clear, run off, lp kept, hl set: wake, shift register or bit count not cleared");
    stale_bits("stale bits with lp and hl set", 2'b11);
    mode_wr(8'h0A, "clear after a wake, run off, hl kept, lp cleared");
    check(wake === 1'b0 && dut.sr === 64'd0 && dut.nrec === 7'd0,
          "clear after a wake, run off, hl kept, lp cleared: wake, shift register or bit count not cleared");
    mode_wr(8'h02, "clear, run off, hl cleared");

    // -- bit errors allowed: at ERRORS, a record with that many bits off the
    // pattern wakes and one with one more does not
    wr(4'h5, 8'd1);
    record_start(PAT ^ (64'd1 << 63), 64, 9, 1'b0);
    record_end(9, 1'b1, "ERRORS 1: record off at its first bit");
    record_start(PAT ^ 64'd1, 64, 9, 1'b0);
    record_end(9, 1'b1, "ERRORS 1: record off at its last bit");
    record_start(PAT ^ (64'd1 << 63) ^ 64'd1, 64, 9, 1'b0);
    record_end(9, 1'b0, "ERRORS 1: record off at its first and last bits");
    wr(4'h5, 8'd5);
    record_start(PAT ^ E5, 64, 9, 1'b0);
    record_end(9, 1'b1, "ERRORS 5: record off at 5 bits");
    record_start(PAT ^ E6, 64, 9, 1'b0);
    record_end(9, 1'b0, "ERRORS 5: record off at 6 bits");
    wr(4'h5, 8'd12);
    record_start(PAT ^ E12, 64, 9, 1'b0);
    record_end(9, 1'b1, "ERRORS 12: record off at 12 bits");
    record_start(PAT ^ E13, 64, 9, 1'b0);
    record_end(9, 1'b0, "ERRORS 12: record off at 13 bits");
    record_start(~PAT, 64, 0, 1'b0);
    record_end(0, 1'b0, "ERRORS 12: record off at all 64 bits, right after clear");
    wr(4'h5, 8'd0);
    record_start(PAT ^ E5, 64, 9, 1'b0);
    record_end(9, 1'b0, "ERRORS written back to 0: record off at 5 bits");
    record_start(PAT ^ (64'd1 << 40), 64, 9, 1'b0);
    record_end(9, 1'b0, "ERRORS written back to 0: record off at bit 40");
    record_start(PAT, 64, 9, 1'b0);
    record_end(9, 1'b1, "ERRORS written back to 0: record = pattern");

    // -- a code write and a WINDOW write during a record
    record_start(PAT, 64, 3, 1'b1);
    wait_pres(3 + 24, "write during a record");
    wr(4'h0, 8'h0E);  // t1 = 6, t2 = 1
    check(t1 === 3'd6 && t2 === 3'd1 && t_codes > t_csb_rise && t_codes <= t_csb_rise + 250.0,
          $sformatf("write during a record: codes t1 %0d t2 %0d, changed %0.1f ns after csb rose (at most 250)",
                    t1, t2, t_codes - t_csb_rise));
    // the WINDOW write lands in cycle 4 of a bit, inside the window: the frame
    // starts on the 16th clk edge after a bit start and takes 108 edges
    wait_bit_start("write during a record");
    repeat (15) @(posedge clk);
    wr(4'h1, 8'd11);
    record_end(3, 1'b1, "write during a record");
    // the bit in progress at the WINDOW write keeps 8, the next ones have 11
    k = -1;
    for (int b = 0; b + 1 < nb && b + 1 < NB; b++)
      if (b_t0[b] <= t_win && t_win < b_t0[b + 1]) k = b;
    check(k >= 0, "write during a record: WINDOW write not inside a measured bit");
    if (k >= 0) begin
      check((t_win - b_t0[k]) / 50.0 >= 1.0 && (t_win - b_t0[k]) / 50.0 <= 6.0,
            $sformatf("write during a record: bench error, the WINDOW write landed %0.1f cycles into its bit, not inside the window",
                      (t_win - b_t0[k]) / 50.0));
      check_bits(0, k, 8, 7, 20, "write during a record, up to the bit in progress");
      check_bits(k + 1, nb - 1, 11, 7, 20, "write during a record, bits after the write");
      check(nb - 1 >= k + 3, $sformatf("write during a record: only %0d bits after the write", nb - 1 - k));
    end

    // -- reset asserted during the run (record shifting, wake high, codes
    // 6/1, WINDOW 11), between clk edges, one cycle after a bit starts;
    // lp and hl set first, run kept
    mode_wr(8'h0D, "lp and hl set before the reset mid-record, run kept");
    wait_bit_start("reset mid-record");
    @(posedge clk);
    #10.3;
    check(en === 1'b1 && wake === 1'b1 && t1 === 3'd6 && t2 === 3'd1 && dut.reg_run === 1'b1
          && dut.nrec === 7'd64 && dut.sr !== 64'd0,
          "reset mid-record: state before the reset not as set up (run, en, wake, codes 6/1, record)");
    check(lp === 1'b1 && hl === 1'b1, "reset mid-record: lp and hl not set before the reset");
    c0 = cycles;
    rst_n = 1'b0;
    #1;
    check(cycles == c0 && clk === 1'b1, "reset mid-record: a clk edge came before the check");
    reset_values("reset asserted mid-record, before any clk edge");
    meas_on = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    reset_values("reset held, clk running");
    release_reset("reset mid-record");
    reset_values("after the reset mid-record");
    // runs again at reset values
    timing_case(8, 7, 20);

    // -- end
    // the bit-error sum: every compare of the run, up to 64 errors
    check(nerr_n > 0 && nerr_bad == 0 && nerr_max == 64,
          $sformatf("bit-error sum wrong at %0d of %0d compares (most errors seen %0d, expected 64)",
                    nerr_bad, nerr_n, nerr_max));
    // lp and hl changed only with CTRL writes and the reset
    check(mode_stray == 0 && lp_n > 0 && hl_n > 0,
          $sformatf("lp/hl changed %0d time(s) away from a CTRL write or the reset (%0d and %0d changes in all)",
                    mode_stray, lp_n, hl_n));
    if ($test$plusargs("checks")) $display("checks run: %0d", nchecks);
    k = 0;
    for (int i = 0; i < 11; i++) k += xseen[i];
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", k);
    $finish;
  end

endmodule
