// ----------------------------------------------------------------------------
// rx_lane_tb.sv : PRBS testbench and bit checker of the lane model
// ----------------------------------------------------------------------------

module rx_lane_tb
  import rx_lane_pkg::*;
(
  input  logic clk,
  output logic done
);

  localparam int TRIAL_CYCLES = 16;   // lock trial, in multiples of the PRBS order

  real        i_pd;
  real        supply;
  real        v;
  logic [3:0] d;
  logic [3:0] strobe;
  real        sample_instant;

  rx_lane_model lane (
    .clk            (clk),
    .i_pd           (i_pd),
    .supply         (supply),
    .v              (v),
    .d              (d),
    .strobe         (strobe),
    .sample_instant (sample_instant)
  );

  // ----------------------------------------------------------------------------
  // Set-up
  // ----------------------------------------------------------------------------

  real    dt;
  real    unit_interval;
  longint steps_per_ui;
  longint bits;
  int     prbs_order;
  real    edge_time;
  real    tone_amplitude;
  real    tone_freq;
  real    skip_s;
  longint total_steps;
  real    level [];

  int     wave_file;
  int     decision_file;
  longint step;
  bit     received [$];

  initial begin
    real         bit_rate;
    real         i_mean;
    real         swing;
    string       path;
    logic [14:0] state;

    dt           = param_real("dt");
    steps_per_ui = param_int("steps_per_ui");
    bit_rate     = param_real("bit_rate");
    if (dt <= 0.0 || steps_per_ui < 1)
      fail("dt must be positive and steps_per_ui at least 1");
    if ((bit_rate * dt * real'(steps_per_ui) - 1.0) ** 2 > 1.0e-18)
      fail("bit_rate * dt * steps_per_ui must be 1");
    unit_interval = dt * real'(steps_per_ui);

    bits       = param_int("bits");
    prbs_order = int'(param_int("prbs_order"));
    if (bits < 1 || bits > 100_000_000)
      fail("bits must lie between 1 and 1e8");
    if (prbs_order != 7 && prbs_order != 15)
      fail("prbs_order must be 7 or 15");
    total_steps = (bits + 1) * steps_per_ui;

    // photodiode levels, the first UI at the mean
    i_mean = param_real("i_mean");
    swing  = param_real("swing_app");
    edge_time = param_real("edge");
    if (swing < 0.0)
      fail("swing_app must not be negative");
    if (edge_time < 0.0 || edge_time + dt > unit_interval * (1.0 + 1.0e-9))
      fail("edge must not be negative, and edge + dt must fit in one UI");
    level    = new[int'(bits + 1)];
    level[0] = i_mean;
    state    = '1;
    for (longint n = 1; n <= bits; n++) begin
      state    = prbs_next(state, prbs_order);
      level[n] = state[0] ? i_mean + swing / 2.0 : i_mean - swing / 2.0;
    end

    tone_amplitude = param_real("tone_amplitude");
    tone_freq      = param_real("tone_freq");
    skip_s         = param_real("skip_s");

    // output files
    wave_file     = 0;
    decision_file = 0;
    if ($value$plusargs("wave=%s", path)) begin
      wave_file = $fopen(path, "w");
      if (wave_file == 0)
        fail($sformatf("cannot write %s", path));
    end
    if ($value$plusargs("decisions=%s", path)) begin
      decision_file = $fopen(path, "w");
      if (decision_file == 0)
        fail($sformatf("cannot write %s", path));
    end

    step   = 0;
    done   = 0;
    i_pd   = photo_current(0);
    supply = supply_ripple(0);
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  // integral of the unit ramp clipped to [0, 1]
  function automatic real ramp_area(real x);
    if (x <= 0.0) return 0.0;
    if (x <= 1.0) return x * x / 2.0;
    return x - 0.5;
  endfunction

  // mean photodiode current over step n, from the bit boundary nearest to it
  function automatic real photo_current(longint n);
    longint boundary = longint'((real'(n) + 0.5) / real'(steps_per_ui));
    real    old_level;
    real    new_level;
    real    start;
    real    share;

    if (boundary == 0)
      return level[0];
    old_level = level[boundary - 1 < bits ? boundary - 1 : bits];
    new_level = level[boundary < bits ? boundary : bits];
    if (old_level == new_level)
      return old_level;

    start = real'(n - boundary * steps_per_ui) * dt;
    if (edge_time > 0.0)
      share = (ramp_area((start + dt) / edge_time + 0.5) - ramp_area(start / edge_time + 0.5))
              * edge_time / dt;
    else
      share = (start >= 0.0) ? 1.0 : 0.0;
    return old_level + (new_level - old_level) * share;
  endfunction

  function automatic real supply_ripple(longint n);
    return tone_amplitude * $sin(TWO_PI * tone_freq * real'(n) * dt);
  endfunction

  always @(posedge clk) begin
    i_pd   <= photo_current(step + 1);
    supply <= supply_ripple(step + 1);
    step   <= step + 1;
  end

  // ----------------------------------------------------------------------------
  // Records, after the model has stepped
  // ----------------------------------------------------------------------------

  always @(negedge clk) begin
    longint n;
    longint column;

    n      = step - 1;
    column = n % steps_per_ui;

    if (wave_file != 0) begin
      if (column == 0)
        $fwrite(wave_file, "%.6e", real'(n / steps_per_ui) * unit_interval);
      $fwrite(wave_file, " %.6e", v);
      if (column == steps_per_ui - 1)
        $fwrite(wave_file, "\n");
    end

    for (int k = 0; k < 4; k++) begin
      if (strobe[k]) begin
        if (decision_file != 0)
          $fwrite(decision_file, "%.6e %0d %0d\n", sample_instant, k, d[k]);
        if (sample_instant >= skip_s)
          received.push_back(d[k]);
      end
    end

    if (step == total_steps && !done) begin
      check_stream();
      if (wave_file != 0)
        $fclose(wave_file);
      if (decision_file != 0)
        $fclose(decision_file);
      done <= 1;
    end
  end

  // ----------------------------------------------------------------------------
  // Checker
  // ----------------------------------------------------------------------------

  // Lock where a seed of received bits, taken as is or inverted, predicts the
  // following trial bits with at most a quarter wrong. The reference is then
  // run both ways from the seed, and every received bit that differs from it
  // is an error, so an inverted stream counts every bit wrong.
  function automatic void check_stream();
    int          count  = received.size();
    int          trial  = TRIAL_CYCLES * prbs_order;
    int          locked = -1;
    bit          inverted = 0;
    bit          reference [];
    logic [14:0] state;
    int          wrong;
    int          errors;
    string       lock;

    for (int start = 0; start + prbs_order + trial <= count && locked < 0; start++) begin
      for (int polarity = 0; polarity < 2 && locked < 0; polarity++) begin
        state = '0;
        for (int j = 0; j < prbs_order; j++)
          state = (state << 1) | 15'(received[start + j] ^ polarity[0]);
        if (state == 0)
          continue;
        wrong = 0;
        for (int j = 0; j < trial; j++) begin
          state = prbs_next(state, prbs_order);
          wrong += int'(state[0] != (received[start + prbs_order + j] ^ polarity[0]));
        end
        if (4 * wrong <= trial) begin
          locked   = start;
          inverted = polarity[0];
        end
      end
    end

    errors = count;
    lock   = "none";
    if (locked >= 0) begin
      reference = new[count];
      for (int j = locked; j < locked + prbs_order; j++)
        reference[j] = received[j] ^ inverted;
      for (int j = locked + prbs_order; j < count; j++)
        reference[j] = reference[j - prbs_order + 1] ^ reference[j - prbs_order];
      for (int j = locked - 1; j >= 0; j--)
        reference[j] = reference[j + prbs_order] ^ reference[j + 1];
      errors = 0;
      for (int j = 0; j < count; j++)
        errors += int'(reference[j] != received[j]);
      if (inverted)
        lock = "inverted";
      else
        lock = "normal";
    end

    $display("errors = %0d", errors);
    $display("bits_checked = %0d", count);
    $display("lock = %s", lock);
  endfunction

endmodule
