// Real-number model of the Wickstart macro around its hand-over sequencer RTL.
`timescale 1ns / 1ps

module wickstart_model #(
  parameter real STEP = 0.25  // integration step, ns
) (
  input  real  vin,
  input  real  aux_current,  // into the vaux pin from outside, A
  output real  vaux,
  output logic en,
  input  real  vdd18,
  input  logic clk,
  input  logic rst_n,
  output logic done
);

  // PARAMETER FILE
  // Every value comes from the file named by +params, written by the model bench from block
  // simulations at one corner. A missing, unknown, repeated or unreadable entry stops the run.
  localparam int COUNT = 26;
  localparam real TWO_PI = 6.283185307179586;

  string names [COUNT] = '{
    "vin_v", "ring_start_v", "ring_freq_mhz", "ring_growth_per_us", "ring_seed_mv", "ring_decay_ns",
    "ring_swing_mv", "ring_swing_mv_per_v", "footer_off_v", "pump_open_v", "pump_resistance_kohm",
    "aux_capacitance_pf", "pgood_trip_v", "pgood_fall_v", "pgood_lag_us", "pgood_conductance_ns",
    "pgood_hold_na", "lshift_delay_ns", "rgate_mohm", "rgate_pf", "gate_coupling", "negpump_level_v",
    "negpump_tau_ns", "negpump_period_ns", "negpump_vdd_v", "logic_on_v"
  };
  real values [COUNT];
  bit  loaded [COUNT];

  function automatic int slot(input string name);
    for (int k = 0; k < COUNT; k++)
      if (names[k] == name)
        return k;
    return -1;
  endfunction

  task automatic load_parameters;
    string path, line, name, extra;
    int    file, fields, k, number;
    real   value;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "wickstart_model: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "wickstart_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      k = slot(name);
      if (fields != 2 || value != value)
        $fatal(1, "wickstart_model: %s line %0d is not a name and a number", path, number);
      if (k < 0)
        $fatal(1, "wickstart_model: %s line %0d: unknown parameter %s", path, number, name);
      if (loaded[k])
        $fatal(1, "wickstart_model: %s line %0d: %s given twice", path, number, name);
      values[k] = value;
      loaded[k] = 1'b1;
    end
    $fclose(file);
    foreach (names[k])
      if (!loaded[k])
        $fatal(1, "wickstart_model: %s gives no %s", path, names[k]);

    // Only the gate levels and the swing's slope may be zero or negative.
    foreach (names[k])
      if (names[k] != "footer_off_v" && names[k] != "negpump_level_v" && names[k] != "ring_swing_mv_per_v"
          && values[k] <= 0.0)
        $fatal(1, "wickstart_model: %s gives %s = %g, which must be positive", path, names[k], values[k]);
  endtask

  function automatic real entry(input string name);
    return values[slot(name)];
  endfunction

  real vin_run, ring_start, ring_frequency, growth_rate, seed, decay_time, swing_base, swing_slope;
  real footer_off, pump_open, pump_resistance, aux_capacitance;
  real trip, fall, lag_time, pgood_conductance, pgood_hold, lshift_delay;
  real gate_time, coupling, negpump_level, negpump_share, negpump_vdd, logic_on_v;

  // STATE
  real  swing = 0.0;        // differential drain swing, V peak to peak
  real  drains = 0.0;       // d13 - d24
  real  phase = 0.0;
  real  vg = 0.0;           // footer gate
  real  sensed = 0.0;       // power-good mirror node, a lagging copy of vaux
  real  vin_last = 0.0;
  real  pump_current = 0.0;
  real  pgood_current = 0.0;
  logic running = 1'b0;
  logic pg = 1'b0;
  logic pg18 = 1'b0;
  logic phi, phib;
  logic ready = 1'b0;       // parameters loaded

  wire logic_on = ready && vdd18 > logic_on_v;

  initial begin
    vaux = 0.0;
    load_parameters();
    vin_run           = entry("vin_v");
    ring_start        = entry("ring_start_v");
    ring_frequency    = entry("ring_freq_mhz") * 1e6;
    growth_rate       = entry("ring_growth_per_us") * 1e6;
    seed              = entry("ring_seed_mv") * 1e-3;
    decay_time        = entry("ring_decay_ns") * 1e-9;
    swing_base        = entry("ring_swing_mv") * 1e-3;
    swing_slope       = entry("ring_swing_mv_per_v") * 1e-3;
    footer_off        = entry("footer_off_v");
    pump_open         = entry("pump_open_v");
    pump_resistance   = entry("pump_resistance_kohm") * 1e3;
    aux_capacitance   = entry("aux_capacitance_pf") * 1e-12;
    trip              = entry("pgood_trip_v");
    fall              = entry("pgood_fall_v");
    lag_time          = entry("pgood_lag_us") * 1e-6;
    pgood_conductance = entry("pgood_conductance_ns") * 1e-9;
    pgood_hold        = entry("pgood_hold_na") * 1e-9;
    lshift_delay      = entry("lshift_delay_ns");
    gate_time         = entry("rgate_mohm") * 1e6 * entry("rgate_pf") * 1e-12 / entry("gate_coupling");
    coupling          = entry("gate_coupling");
    negpump_level     = entry("negpump_level_v");
    negpump_share     = 1.0 - $exp(-entry("negpump_period_ns") / entry("negpump_tau_ns"));
    negpump_vdd       = entry("negpump_vdd_v");
    logic_on_v        = entry("logic_on_v");
    ready = 1'b1;

    forever #(STEP) advance(STEP * 1e-9);
  end

  // ANALOG PART
  task automatic advance(input real dt);
    real target, square, settled;
    bit  enabled;

    // RING
    // The swing follows dA/dt = s A (1 - (A/A_run)^2), taken exactly for each step through A^2, with
    // A_run set by the pump's load at the present rail. It rings down once the footer is off.
    target = swing_base + swing_slope * vaux;
    if (target < seed)
      target = seed;
    enabled = vin >= ring_start && vg > footer_off;
    if (enabled) begin
      if (!running)
        swing = swing > seed ? swing : seed;
      square = swing * swing;
      settled = target * target;
      swing = $sqrt(settled * square / (square + (settled - square) * $exp(-2.0 * growth_rate * dt)));
    end else
      swing = swing * $exp(-dt / decay_time);
    running = enabled;
    phase = phase + TWO_PI * ring_frequency * dt;
    if (phase > TWO_PI)
      phase = phase - TWO_PI;
    drains = 0.5 * swing * $sin(phase);

    // PUMP AND RAIL
    // Load line scaled by the share of the running swing; the diodes block any reverse current.
    pump_current = swing / target * (pump_open > vaux ? (pump_open - vaux) / pump_resistance : 0.0);
    pgood_current = pg ? pgood_hold : pgood_conductance * vaux;
    vaux = vaux + dt * (pump_current - pgood_current + aux_current) / aux_capacitance;

    // POWER-GOOD
    // The mirror lags the rail on the way up, and both the rail and its lagging copy must pass the
    // trip. Once high, the hold branches keep the output up down to the fall level.
    sensed = sensed + (vaux - sensed) * (1.0 - $exp(-dt / lag_time));
    if (!pg && sensed > trip && vaux > trip)
      pg = 1'b1;
    else if (pg && vaux < fall)
      pg = 1'b0;

    // FOOTER GATE
    // rgate pulls vg to vin through its resistance and the whole gate capacitance, and its
    // coupling capacitor carries the given share of every input change.
    vg = vg + coupling * (vin - vin_last) + (vin - vg) * (1.0 - $exp(-dt / gate_time));
    vin_last = vin;
  endtask

  // NEGATIVE PUMP
  // Each transfer phase closes a fixed share of the gap to the pump's level, which scales with vdd18.
  always @(posedge phib)
    if (logic_on)
      vg = vg + negpump_share * (negpump_level * vdd18 / negpump_vdd - vg);

  assign en = pg;

  // LEVEL SHIFTER
  always @(pg or logic_on)
    pg18 <= #(lshift_delay) pg && logic_on;

  // SEQUENCER
  // The logic is held in reset while vdd18 is below its working level.
  handover_seq sequencer (
    .clk   (clk),
    .rst_n (rst_n && logic_on),
    .pg    (pg18),
    .phi   (phi),
    .phib  (phib),
    .done  (done)
  );

endmodule
