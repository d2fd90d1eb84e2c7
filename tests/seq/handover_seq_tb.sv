// Self-checking testbench of the hand-over sequencer RTL.
`timescale 1ns / 1ps

module handover_seq_tb;

  localparam real PERIOD = 20.0;       // 50 MHz
  localparam int  LATENCY = 2 + 8 + 32;  // synchroniser, debounce and hold

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pg = 1'b0;
  logic phi, phib, done;

  int passed = 0;
  int failed = 0;

  handover_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .pg    (pg),
    .phi   (phi),
    .phib  (phib),
    .done  (done)
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit condition, input string what);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // Wait for n rising edges, then look just after the last one.
  task automatic edges(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  // done must be low after edge n-1 and high after edge n, counted from now.
  task automatic expect_done_at(input int n, input string what);
    edges(n - 1);
    check(done === 1'b0, {what, ": done low one clock early"});
    edges(1);
    check(done === 1'b1, {what, ": done high at the expected clock"});
  endtask

  task automatic expect_reset_outputs(input string what);
    check(phi === 1'b0 && phib === 1'b0 && done === 1'b0, {what, ": every output low"});
  endtask

  // Release or apply reset away from the clock edges, as the chip does.
  task automatic restart(input logic pg_level);
    @(negedge clk);
    #3 rst_n = 1'b0;
    pg = pg_level;
    #2 expect_reset_outputs("in reset");
    edges(3);
    expect_reset_outputs("in reset with the clock running");
    @(negedge clk);
    #3 rst_n = 1'b1;
  endtask

  // PUMP CLOCK MONITORS
  realtime phi_rise = -1, phi_fall = -1, phib_rise = -1, phib_fall = -1;
  int phi_periods = 0, overlaps = 0, short_gaps = 0;

  always @(phi or phib)
    if (phi === 1'b1 && phib === 1'b1)
      overlaps++;

  always @(posedge phi) begin
    if (phi_rise >= 0 && done === 1'b1) begin
      check($realtime - phi_rise == 2 * PERIOD, "phi period is two clocks");
      phi_periods++;
    end
    if (phib_fall >= 0 && $realtime - phib_fall < PERIOD / 2)
      short_gaps++;
    phi_rise = $realtime;
  end

  always @(posedge phib) begin
    if (phi_fall >= 0 && $realtime - phi_fall < PERIOD / 2)
      short_gaps++;
    phib_rise = $realtime;
  end

  always @(negedge phi)  phi_fall = $realtime;
  always @(negedge phib) phib_fall = $realtime;

  // Clear the monitor history across a reset, so a restart is not counted as a period.
  always @(negedge rst_n) begin
    phi_rise = -1;
    phi_fall = -1;
    phib_fall = -1;
  end

  int phi_edges;
  int phib_edges;

  initial begin
    // NORMAL ORDER
    restart(1'b1);
    expect_done_at(LATENCY, "normal order");
    phi_edges = 0;
    phib_edges = 0;
    repeat (20) begin
      @(posedge clk or negedge clk);
      #1;
      phi_edges += (phi === 1'b1);
      phib_edges += (phib === 1'b1);
    end
    check(phi_edges == 5 && phib_edges == 5, "phi and phib each high a quarter of the time");

    // PG DROPS AFTER DONE
    @(negedge clk) #4 pg = 1'b0;
    edges(60);
    check(done === 1'b1, "done stays high after pg drops");
    phi_edges = phi_periods;
    edges(20);
    check(phi_periods - phi_edges == 10, "phi keeps toggling after pg drops");

    // RESET DURING THE RUN
    @(negedge clk) #5 rst_n = 1'b0;
    #1 expect_reset_outputs("asynchronous reset while running");

    // GLITCH DURING DEBOUNCE
    @(negedge clk) #3 rst_n = 1'b1;
    edges(5);
    @(negedge clk) #2 pg = 1'b1;
    edges(2 + 5);
    @(negedge clk) #2 pg = 1'b0;
    @(negedge clk) #2 pg = 1'b1;
    expect_done_at(LATENCY, "glitch restarts the debounce count");

    // SHORT PULSES NEVER ARM
    restart(1'b0);
    repeat (12) begin
      edges(4);
      @(negedge clk) #2 pg = 1'b1;
      edges(7);
      @(negedge clk) #2 pg = 1'b0;
    end
    edges(LATENCY + 10);
    check(done === 1'b0 && phi === 1'b0 && phib === 1'b0, "pulses of seven clocks never arm");

    // PG DROPS DURING HOLD
    restart(1'b1);
    edges(2 + 8 + 10);
    @(negedge clk) #2 pg = 1'b0;
    expect_done_at(LATENCY - 20, "hold runs to its end after debounce");

    // PG ARRIVES AFTER RESET
    restart(1'b0);
    edges(100);
    check(done === 1'b0 && phi === 1'b0 && phib === 1'b0, "waits while pg is low");
    @(negedge clk) #7 pg = 1'b1;
    expect_done_at(LATENCY, "pg after reset");
    edges(20);

    // SUMMARY
    check(overlaps == 0, "phi and phib never high together");
    check(short_gaps == 0, "at least half a clock between phi and phib");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "handover_seq_tb failed");
    $finish;
  end

  initial begin
    #100us;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "handover_seq_tb timed out");
  end

endmodule
