// Write-clock walk test of rx_fifo alone: every start phase, a code jump and a delay sweep.
`timescale 1ps / 10fs

module tb_rx_fifo #(
  parameter int unsigned FirstPhasePs = 1,
  parameter int unsigned LastPhasePs  = 1999,
  parameter real         JumpPs       = 150.0,
  parameter real         StepPs       = 4.7,     // 64 steps, about the delay line's range at ss
  parameter int unsigned SweepSteps   = 64
);

  localparam real PeriodPs     = 2000.0;
  localparam int  WriteRelease = 2;              // write clocks before the write side leaves reset
  localparam int  ReadRelease  = 8;              // and before the read side does
  localparam int  JumpWords    = 1 + int'(JumpPs) / 900;  // a period keeps at least 100 ps high and low
  localparam int  JumpWord     = 20;
  localparam int  SweepWord    = JumpWord + JumpWords;
  localparam int  BackWord     = SweepWord + SweepSteps + 6;
  localparam int  Words        = BackWord + 16;
  localparam int  MinReads     = Words - ReadRelease - 12;

  logic        wclk = 1'b0;
  logic        rclk = 1'b0;
  logic        wrst_n = 1'b0;
  logic        rrst_n = 1'b0;
  logic [31:0] wdata = '0;
  logic [31:0] rdata;
  logic        rvalid, error;

  int          reads, bad_reads;
  logic [31:0] previous;
  logic        have_previous;

  rx_fifo #(.Width(32), .Depth(4)) u_fifo (
    .wclk_i   (wclk),
    .wrst_ni  (wrst_n),
    .wdata_i  (wdata),
    .rclk_i   (rclk),
    .rrst_ni  (rrst_n),
    .rdata_o  (rdata),
    .rvalid_o (rvalid),
    .error_o  (error)
  );

  // CORE WORD CLOCK
  initial forever begin
    #(PeriodPs / 2) rclk = 1'b1;
    #(PeriodPs / 2) rclk = 1'b0;
  end

  // WRITE DATA AND READ CHECK
  // Each word written is its write count, so a word read out of turn shows as a gap or a repeat.
  always @(posedge wclk) wdata <= wdata + 32'd1;

  always @(posedge rclk) begin
    if (rrst_n && rvalid) begin
      if (have_previous && rdata != previous + 32'd1) bad_reads = bad_reads + 1;
      previous      = rdata;
      have_previous = 1'b1;
      reads         = reads + 1;
    end
  end

  // ONE START PHASE
  // The write clock's k-th period is stretched by the walk: a jump of jump_ps from JumpWord, the
  // sweep's steps after it, and a jump back of JumpPs towards the trained code from BackWord.
  task automatic run(input real phase_ps, input real jump_ps, output int bad, output int got,
                     output logic flagged);
    real shift;
    wrst_n = 1'b0;
    rrst_n = 1'b0;
    reads = 0;
    bad_reads = 0;
    have_previous = 1'b0;
    repeat (2) @(posedge rclk);
    #(phase_ps);
    for (int k = 0; k < Words; k++) begin
      shift = 0.0;
      if (k >= JumpWord && k < SweepWord)                 shift = jump_ps / JumpWords;
      if (k >= SweepWord && k < SweepWord + SweepSteps) shift = StepPs;
      if (k >= BackWord && k < BackWord + JumpWords)    shift = -JumpPs / JumpWords;
      wclk = 1'b1;
      #(PeriodPs / 2) wclk = 1'b0;
      if (k == WriteRelease) wrst_n = 1'b1;
      if (k == ReadRelease) fork begin @(negedge rclk); rrst_n = 1'b1; end join_none
      #(PeriodPs / 2 + shift);
    end
    bad     = bad_reads;
    got     = reads;
    flagged = error;
  endtask

  // ALL START PHASES, BOTH JUMP DIRECTIONS
  initial begin
    int   bad, got;
    logic flagged;
    int   lost_unflagged [2], lost_flagged [2], flagged_clean [2], stalled [2];
    real  jumps [2];
    jumps = '{-JumpPs, JumpPs};
    for (int j = 0; j < 2; j++) begin
      lost_unflagged[j] = 0;
      lost_flagged[j]   = 0;
      flagged_clean[j]  = 0;
      stalled[j]        = 0;
    end

    for (int phase = FirstPhasePs; phase <= LastPhasePs; phase++) begin
      for (int j = 0; j < 2; j++) begin
        run(real'(phase), jumps[j], bad, got, flagged);
        if (got < MinReads) begin
          stalled[j]++;
          $display("stalled at phase %0d ps, jump %0.0f ps: %0d words read", phase, jumps[j], got);
        end else if (bad != 0 && !flagged) begin
          lost_unflagged[j]++;
          if (lost_unflagged[j] <= 4)
            $display("unflagged loss at phase %0d ps, jump %0.0f ps: %0d reads out of turn", phase, jumps[j], bad);
        end else if (bad != 0) begin
          lost_flagged[j]++;
        end else if (flagged) begin
          flagged_clean[j]++;
        end
      end
    end

    $display("phases = %0d", LastPhasePs - FirstPhasePs + 1);
    $display("early_lost_unflagged = %0d", lost_unflagged[0]);
    $display("early_lost_flagged = %0d", lost_flagged[0]);
    $display("early_flagged_clean = %0d", flagged_clean[0]);
    $display("early_stalled = %0d", stalled[0]);
    $display("late_lost_unflagged = %0d", lost_unflagged[1]);
    $display("late_lost_flagged = %0d", lost_flagged[1]);
    $display("late_flagged_clean = %0d", flagged_clean[1]);
    $display("late_stalled = %0d", stalled[1]);
    $display("cases_done = 1");
    $finish;
  end

endmodule
