// Reset test of the synthesised sequencer netlist that counts unknown outputs.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pg = 1'bx;
  wire  phi, phib, done;

  logic [2:0] unknown = '0;   // phi, phib, done
  int samples = 0;
  bit checking = 1'b0;

  handover_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .pg    (pg),
    .phi   (phi),
    .phib  (phib),
    .done  (done)
  );

  bit clock_on = 1'b0;

  always #(PERIOD / 2) clk = clock_on ? !clk : 1'b0;

  // Sample every half period, with or without the clock, once reset has been applied.
  always #(PERIOD / 2)
    if (checking) begin
      #2;
      samples++;
      unknown |= {$isunknown(phi), $isunknown(phib), $isunknown(done)};
    end

  initial begin
    // Hold the clock and leave pg unknown through reset, so that only the reset defines the
    // registers and a flop without one shows up at the outputs.
    #3 checking = 1'b1;
    #100;
    if ({phi, phib, done} !== 3'b000)
      $display("outputs in reset are %b, expected 000", {phi, phib, done});

    // Release with pg low, start the clock, then let the sequencer run to done.
    rst_n = 1'b1;
    pg = 1'b0;
    #7 clock_on = 1'b1;
    repeat (20) @(posedge clk);
    @(negedge clk) #3 pg = 1'b1;
    repeat (60) @(posedge clk);
    if (done !== 1'b1)
      $display("done is %b after 60 clocks of pg", done);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != 0 || done !== 1'b1)
      $fatal(1, "reset_tb failed");
    $finish;
  end

endmodule
