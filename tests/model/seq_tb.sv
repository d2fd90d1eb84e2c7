// Self-checking testbench of the hand-over sequencer inside the macro model.
`timescale 1ns / 1ps

// Stands for the chip's boost converter. en starts it, vdd18 rises over 1 us from 0.5 us after en,
// it draws 1 uA from vaux until vdd18 is up and then holds vaux at 1.0 V through 1 kOhm. Losing en
// before vdd18 is up restarts it; once up it runs from the source and ignores en.
module converter_model (
  input  logic en,
  input  real  vaux,
  input  logic hold,
  output real  vdd18,
  output real  aux_current
);

  localparam real VDD = 1.8;
  localparam real DELAY = 500.0;   // ns
  localparam real RAMP = 1000.0;   // ns
  localparam real LEVEL = 1.0;
  localparam real RESISTANCE = 1e3;
  localparam real START_LOAD = 1e-6;

  real started;
  bit  starting = 1'b0;
  bit  up = 1'b0;

  always @(posedge en)
    if (!up && !starting) begin
      starting = 1'b1;
      started = $realtime;
    end

  always @(negedge en)
    if (!up)
      starting = 1'b0;

  initial vdd18 = 0.0;

  always #1 begin
    if (starting && $realtime - started >= DELAY + RAMP) begin
      up = 1'b1;
      starting = 1'b0;
    end
    if (up)
      vdd18 = VDD;
    else if (starting && $realtime - started > DELAY)
      vdd18 = VDD * ($realtime - started - DELAY) / RAMP;
    else
      vdd18 = 0.0;
  end

  always @* begin
    if (up)
      aux_current = hold ? (LEVEL - vaux) / RESISTANCE : 0.0;
    else
      aux_current = starting ? -START_LOAD : 0.0;
  end

endmodule


// One start-up of the macro model with its own stimulus and monitors.
module handover_scenario #(
  parameter int NAME = 0
) (
  input  logic clk,
  output int   checks,
  output int   failures,
  output logic finished
);

  localparam int NORMAL = 0;   // source first, the converter raises vdd18, pg falls after done
  localparam int GLITCH = 1;   // chip supplied, a short pg pulse and then a held one
  localparam int EARLY = 2;    // vdd18 and rst_n up before the source
  localparam int LATENCY = 2 + 8 + 32;
  localparam real PERIOD = 20.0;
  localparam real VDD = 1.8;
  localparam real TIMEOUT = 20e3;

  // Wait for a condition at most TIMEOUT, and fail if it never comes.
`define WAIT_FOR(condition, what) \
    fork \
      wait (condition); \
      #(TIMEOUT); \
    join_any \
    disable fork; \
    check(condition, what);

  // MACRO, CONVERTER AND BENCH SUPPLY
  real  vin = 0.0;
  real  vaux, vdd18, converter_vdd, converter_current, pin_current;
  real  chip_vdd = 0.0;
  real  bench_level = 0.0;      // Thevenin source on vaux that the stimulus switches
  real  bench_resistance = 1e3;
  bit   bench_on = 1'b0;
  logic hold = 1'b1;
  logic rst_n = 1'b0;
  logic en, done;

  wickstart_model model (
    .vin         (vin),
    .aux_current (pin_current),
    .vaux        (vaux),
    .en          (en),
    .vdd18       (vdd18),
    .clk         (clk),
    .rst_n       (rst_n),
    .done        (done)
  );

  converter_model converter (
    .en          (en),
    .vaux        (vaux),
    .hold        (hold),
    .vdd18       (converter_vdd),
    .aux_current (converter_current)
  );

  always @* vdd18 = chip_vdd > converter_vdd ? chip_vdd : converter_vdd;
  always @* pin_current = converter_current + (bench_on ? (bench_level - vaux) / bench_resistance : 0.0);

  initial begin
    checks = 0;
    failures = 0;
    finished = 1'b0;
  end

  function automatic string scenario_name;
    case (NAME)
      NORMAL:  return "normal order";
      GLITCH:  return "pg glitch";
      default: return "early supply";
    endcase
  endfunction

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0.1f ns: %s", scenario_name(), $realtime, what);
    end
  endtask

  // Apply a change just after a falling clock edge, away from the sampling edge.
  task automatic after_falling_edge;
    @(negedge clk);
    #3;
  endtask

  task automatic source_step;
    for (int k = 1; k <= 10; k++) begin
      #1;
      vin = model.vin_run * k / 10;
    end
  endtask

  // MONITORS
  int  overlaps = 0;
  int  short_gaps = 0;           // under half a clock between one phase falling and the other rising
  int  early_pulses = 0;
  int  phi_rises = 0;
  int  phib_rises = 0;
  int  sync_pulses = 0;
  int  latency = -1;
  int  counted = 0;
  bit  armed = 1'b0;
  real pg18_rise = -1.0;
  real pg18_width = 0.0;
  real phi_fall = -1.0;
  real phib_fall = -1.0;

  always @(model.phi or model.phib)
    if (model.phi === 1'b1 && model.phib === 1'b1)
      overlaps++;

  always @(negedge model.phi) phi_fall = $realtime;
  always @(negedge model.phib) phib_fall = $realtime;

  // The gap is judged a moment after each rise, so a fall at the same instant is already recorded.
  always @(posedge model.phi) begin : phi_monitor
    realtime rise;
    rise = $realtime;
    phi_rises++;
    if (done !== 1'b1)
      early_pulses++;
    #0.01;
    if (phib_fall >= 0 && rise - phib_fall < PERIOD / 2)
      short_gaps++;
  end

  always @(posedge model.phib) begin : phib_monitor
    realtime rise;
    rise = $realtime;
    phib_rises++;
    if (done !== 1'b1)
      early_pulses++;
    #0.01;
    if (phi_fall >= 0 && rise - phi_fall < PERIOD / 2)
      short_gaps++;
  end

  always @(posedge model.sequencer.pg_sync)
    sync_pulses++;

  always @(posedge model.pg18) pg18_rise = $realtime;
  always @(negedge model.pg18) pg18_width = $realtime - pg18_rise;

  // Clock edges from the first one that samples pg18 high out of reset to the one that raises done.
  // done changes in that edge's nonblocking updates, after the count.
  always @(posedge clk)
    if (armed)
      counted++;
    else if (latency < 0 && model.pg18 === 1'b1 && model.sequencer.rst_n === 1'b1) begin
      armed = 1'b1;
      counted = 1;
    end

  always @(posedge done)
    if (armed) begin
      latency = counted;
      armed = 1'b0;
    end

  always @(negedge model.pg18)
    if (done !== 1'b1)
      armed = 1'b0;

  // CHECKS AFTER DONE
  task automatic check_handover(input string what);
    int rises;
    #1;
    check(latency == LATENCY, $sformatf("%s: done %0d clocks after pg18 instead of %0d", what, latency, LATENCY));
    check(early_pulses == 0, {what, ": no pump clock before done"});
    rises = phi_rises;
    #1000;
    check(overlaps == 0, {what, ": phi and phib never high together"});
    check(short_gaps == 0, {what, ": at least half a clock between phi and phib"});
    check(model.swing < 1e-3, $sformatf("%s: ring off 1 us after done (swing %.3g mV)", what, model.swing * 1e3));
    check(model.vg < model.footer_off, $sformatf("%s: footer gate below its shut-off level (%.3f V)", what, model.vg));
    check(phi_rises - rises >= 24 && phi_rises - rises <= 26, {what, ": phi keeps toggling after done"});
    check(phib_rises - phi_rises >= -1 && phib_rises - phi_rises <= 1, {what, ": phib toggles with phi"});
  endtask

  // STIMULUS
  initial begin
    #100;
    case (NAME)
      NORMAL: begin
        source_step();
        check(en === 1'b0, "en low while vaux is below the trip");
        `WAIT_FOR(en === 1'b1, "en rises")
        check(vaux >= model.trip, $sformatf("en rises with vaux at or above the trip (%.3f V)", vaux));
        `WAIT_FOR(converter.up, "the converter raises vdd18")
        check(model.pg18 === 1'b1, "pg18 follows pg once vdd18 is up");
        #100;
        after_falling_edge();
        rst_n = 1'b1;
        `WAIT_FOR(done === 1'b1, "done rises")
        check_handover("normal order");
        #2000;
        check(vaux > 0.98 && vaux < 1.02, $sformatf("converter holds vaux at 1.0 V (%.3f V)", vaux));

        // PG FALLS AFTER DONE
        // the converter lets go of vaux and a 10 uA load drains it below the fall level
        hold = 1'b0;
        bench_level = 0.0;
        bench_resistance = 100e3;
        bench_on = 1'b1;
        `WAIT_FOR(en === 1'b0, "pg falls with vaux")
        check(vaux < model.fall + 0.01, $sformatf("pg falls at the fall level (%.3f V)", vaux));
        #1000;
        check(done === 1'b1, "done stays high after pg falls");
        check_handover("after pg falls");
      end

      GLITCH: begin
        chip_vdd = VDD;
        #100;
        after_falling_edge();
        rst_n = 1'b1;

        // SHORT PULSE
        // lift vaux until pg rises, then pull it down three clocks later
        #500;
        bench_level = 1.0;
        bench_on = 1'b1;
        `WAIT_FOR(en === 1'b1, "pg rises on the lifted rail")
        repeat (3) @(posedge clk);
        bench_level = 0.0;
        bench_resistance = 100.0;
        `WAIT_FOR(en === 1'b0, "pg falls on the pulled rail")
        #100;
        bench_on = 1'b0;
        check(pg18_width > PERIOD && pg18_width < 8 * PERIOD,
              $sformatf("pg18 pulse of %.0f ns is shorter than the debounce", pg18_width));
        check(sync_pulses == 1, "the synchroniser passes the pulse");
        #2000;
        check(done === 1'b0 && model.phi === 1'b0 && model.phib === 1'b0, "a short pulse does not hand over");
        check(model.sequencer.count == 0, "the debounce count is back at zero");

        // HELD PG
        bench_level = 1.0;
        bench_resistance = 1e3;
        bench_on = 1'b1;
        `WAIT_FOR(done === 1'b1, "done rises after a held pg")
        check_handover("after a glitch");
      end

      EARLY: begin
        chip_vdd = VDD;
        #100;
        after_falling_edge();
        rst_n = 1'b1;
        #3000;
        check(en === 1'b0 && model.pg18 === 1'b0 && done === 1'b0, "pg18 stays low without the source");
        check(model.phi === 1'b0 && model.phib === 1'b0, "no pump clock without the source");
        source_step();
        `WAIT_FOR(model.pg18 === 1'b1, "pg18 rises after the source")
        check(vaux >= model.trip, $sformatf("pg18 rises with vaux at or above the trip (%.3f V)", vaux));
        `WAIT_FOR(done === 1'b1, "done rises")
        check_handover("early supply");
      end
    endcase
    finished = 1'b1;
  end

endmodule


module seq_tb;

  logic clk = 1'b0;
  int   normal_checks, glitch_checks, early_checks;
  int   normal_failures, glitch_failures, early_failures;
  logic normal_finished, glitch_finished, early_finished;
  int   failures;

  always #10 clk = !clk;  // 50 MHz

  handover_scenario #(.NAME(0)) normal (
    .clk(clk), .checks(normal_checks), .failures(normal_failures), .finished(normal_finished));
  handover_scenario #(.NAME(1)) glitch (
    .clk(clk), .checks(glitch_checks), .failures(glitch_failures), .finished(glitch_finished));
  handover_scenario #(.NAME(2)) early (
    .clk(clk), .checks(early_checks), .failures(early_failures), .finished(early_finished));

  initial begin
    fork
      wait (normal_finished && glitch_finished && early_finished);
      #100us;
    join_any
    disable fork;
    failures = normal_failures + glitch_failures + early_failures;
    if (!(normal_finished && glitch_finished && early_finished)) begin
      $display("FAIL a scenario did not finish within 100 us");
      failures++;
    end
    $display("checks = %0d", normal_checks + glitch_checks + early_checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
