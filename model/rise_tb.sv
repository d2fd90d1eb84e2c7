// Auxiliary rail rise of the macro model after a source step, with the chip side unpowered.
`timescale 1ns / 1ps

module wickstart_rise_tb;

  localparam real RAIL = 0.8;      // V
  localparam real RAMP = 10.0;     // source edge, ns
  localparam real LONGEST = 20e3;  // ns

  real  vin = 0.0;
  real  vaux;
  real  source;
  logic en, done;

  wickstart_model dut (
    .vin         (vin),
    .aux_current (0.0),
    .vaux        (vaux),
    .en          (en),
    .vdd18       (0.0),
    .clk         (1'b0),
    .rst_n       (1'b0),
    .done        (done)
  );

  // SOURCE STEP
  initial begin
    if (!$value$plusargs("vin=%f", source))
      $fatal(1, "wickstart_rise_tb: give the input pin voltage as +vin=VOLTS");
    for (int k = 1; k <= 10; k++) begin
      #(RAMP / 10);
      vin = source * k / 10;
    end
  end

  // RISE TIME
  initial begin
    wait (vaux >= RAIL);
    $display("t_aux_us = %.5f", $realtime / 1e3);
    $finish;
  end

  initial begin
    #(LONGEST);
    $fatal(1, "wickstart_rise_tb: vaux is %.3f V after %.0f us and never reached %.1f V", vaux, LONGEST / 1e3, RAIL);
  end

endmodule
