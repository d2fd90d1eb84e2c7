// Hand-over sequencer that debounces power-good and then clocks the negative pump.
module handover_seq #(
  parameter int DEBOUNCE = 8,
  parameter int HOLD = 32
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pg,
  output logic phi,
  output logic phib,
  output logic done
);

  localparam int LAST = DEBOUNCE + HOLD - 1;
  localparam int WIDTH = $clog2(LAST + 2);

  logic             pg_meta;
  logic             pg_sync;
  logic [WIDTH-1:0] count;
  logic             running;       // sticky until reset
  logic             phase;         // toggles on the rising edge
  logic             phase_late;    // phase retimed on the falling edge

  // SYNCHRONISER
  // Every register except pg_meta has D equal to its reset value while rst_n is low, so an
  // asynchronous release of rst_n near a clock edge can only disturb the first synchroniser flop.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pg_meta <= 1'b0;
      pg_sync <= 1'b0;
    end else begin
      pg_meta <= pg;
      pg_sync <= pg_meta;
    end

  // DEBOUNCE AND HOLD
  // A low pg_sync restarts the count only during debounce. Once DEBOUNCE samples were high in a row
  // the hold runs to its end whatever pg does.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count   <= '0;
      running <= 1'b0;
    end else if (!running) begin
      if (count < DEBOUNCE && !pg_sync)
        count <= '0;
      else begin
        count <= count + 1'b1;
        if (count == LAST)
          running <= 1'b1;
      end
    end

  // PUMP CLOCKS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= 1'b0;
    else if (running)
      phase <= !phase;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      phase_late <= 1'b0;
    else
      phase_late <= phase;

  // Keep phi and phib toggling after done, because the 4 to 10 MOhm rgate pulls vg back to the source once they stop.
  handover_seq_drive drive (
    .phase      (phase),
    .phase_late (phase_late),
    .running    (running),
    .phi        (phi),
    .phib       (phib)
  );

  assign done = running;

endmodule

// Each output is one gate on register outputs that never change at the same edge, so it cannot
// glitch. The module is kept apart through mapping to stop the optimiser from sharing or
// splitting these gates.
(* keep_hierarchy *)
module handover_seq_drive (
  input  logic phase,
  input  logic phase_late,
  input  logic running,
  output logic phi,
  output logic phib
);

  assign phi  = phase & phase_late;
  assign phib = running & !phase & !phase_late;

endmodule
