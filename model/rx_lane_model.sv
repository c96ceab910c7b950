// ----------------------------------------------------------------------------
// rx_lane_model.sv : real-number model of one receiver lane
// ----------------------------------------------------------------------------

package rx_lane_pkg;

  localparam int  STDERR    = 32'h8000_0002;
  localparam int  MAX_POLES = 16;
  localparam real TWO_PI    = 6.283185307179586;

  import "DPI-C" function int rx_param_lookup(input string name, output real value);

  // ----------------------------------------------------------------------------
  // Run-time parameters
  // ----------------------------------------------------------------------------

  // Write the reason to stderr first, because $fatal prints to stdout under Verilator.
  function automatic void fail(string message);
    $fdisplay(STDERR, "rx_lane: %s", message);
    $fatal(1, "rx_lane: %s", message);
  endfunction

  function automatic real param_real(string name);
    real value;
    if (rx_param_lookup(name, value) == 0)
      fail($sformatf("%s is missing from the parameter file", name));
    return value;
  endfunction

  function automatic longint param_int(string name);
    real    value = param_real(name);
    longint whole;
    if (value < -1.0e15 || value > 1.0e15)
      fail($sformatf("%s = %g is out of range", name, value));
    whole = longint'(value);
    if (real'(whole) != value)
      fail($sformatf("%s = %g must be an integer", name, value));
    return whole;
  endfunction

  // ----------------------------------------------------------------------------
  // Numerics
  // ----------------------------------------------------------------------------

  // (exp(x) - 1) / x, by its series near zero to avoid cancellation
  function automatic real exp_ratio(real x);
    if (x > -1.0e-4 && x < 1.0e-4)
      return 1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0;
    return ($exp(x) - 1.0) / x;
  endfunction

  // PRBS of x^order + x^(order-1) + 1, the output bit fed back into the LSB
  function automatic logic [14:0] prbs_next(logic [14:0] state, int order);
    logic feedback = state[order - 1] ^ state[order - 2];
    return ((state << 1) | 15'(feedback)) & 15'((1 << order) - 1);
  endfunction

endpackage

module rx_lane_model
  import rx_lane_pkg::*;
(
  input  logic       clk,
  input  real        i_pd,
  input  real        supply,
  output real        v,
  output logic [3:0] d,
  output logic [3:0] strobe,
  output real        sample_instant
);

  // ----------------------------------------------------------------------------
  // Coefficients
  // ----------------------------------------------------------------------------

  real    dt;
  real    unit_interval;
  longint steps_per_ui;

  real    fe_d;
  int     poles;
  real    res_re    [MAX_POLES];
  real    res_im    [MAX_POLES];
  real    decay_re  [MAX_POLES];
  real    decay_im  [MAX_POLES];
  real    drive_re  [MAX_POLES];
  real    drive_im  [MAX_POLES];
  real    weight    [MAX_POLES];
  real    delay_steps;
  int     delay_span;
  real    gain_modulation;
  real    delay_modulation;
  int     lag_steps;

  real    loop_gain;
  real    sense_decay;
  real    sense_ratio;
  real    supply_gain;
  real    noise_sigma;
  real    offset    [4];
  real    sample_time;
  real    first_position;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  real             x_re [MAX_POLES];
  real             x_im [MAX_POLES];
  real             sink;
  real             sense;
  real             v_before;
  real             delay_line [];
  real             supply_line [];
  longint          step;
  longint          sample_index;
  longint unsigned rng_state;
  real             spare_normal;
  bit              spare_ready;

  // ----------------------------------------------------------------------------
  // Noise source
  // ----------------------------------------------------------------------------

  function automatic longint unsigned splitmix(longint unsigned seed);
    longint unsigned z = seed + 64'h9E37_79B9_7F4A_7C15;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  // xorshift64*, uniform on (0, 1]
  function automatic real uniform();
    rng_state ^= rng_state >> 12;
    rng_state ^= rng_state << 25;
    rng_state ^= rng_state >> 27;
    return real'((rng_state * 64'h2545_F491_4F6C_DD1D) >> 11) * 2.0 ** -53 + 2.0 ** -53;
  endfunction

  // Box-Muller, the second value of each pair kept for the next call
  function automatic real normal();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare_normal;
    end
    radius       = $sqrt(-2.0 * $ln(uniform()));
    angle        = TWO_PI * uniform();
    spare_normal = radius * $sin(angle);
    spare_ready  = 1;
    return radius * $cos(angle);
  endfunction

  // ----------------------------------------------------------------------------
  // Load and discretize
  // ----------------------------------------------------------------------------

  initial begin
    real    pole_re;
    real    pole_im;
    real    magnitude;
    real    grow;
    real    dc_zt0;
    real    dc_ws;
    real    fe_delay;
    real    lag;
    real    noise_density;
    longint pole_count;

    dt            = param_real("dt");
    steps_per_ui  = param_int("steps_per_ui");
    if (dt <= 0.0 || steps_per_ui < 1)
      fail("dt must be positive and steps_per_ui at least 1");
    unit_interval = dt * real'(steps_per_ui);

    // front end
    fe_d       = param_real("fe_d");
    pole_count = param_int("fe_poles");
    if (pole_count < 0 || pole_count > longint'(MAX_POLES))
      fail($sformatf("fe_poles = %0d, at most %0d are modelled", pole_count, MAX_POLES));
    poles = int'(pole_count);
    for (int k = 0; k < MAX_POLES; k++) begin
      x_re[k] = 0.0;
      x_im[k] = 0.0;
    end
    for (int k = 0; k < poles; k++) begin
      pole_re  = param_real($sformatf("fe_pole_re_%0d", k));
      pole_im  = param_real($sformatf("fe_pole_im_%0d", k));
      res_re[k] = param_real($sformatf("fe_res_re_%0d", k));
      res_im[k] = param_real($sformatf("fe_res_im_%0d", k));
      if (pole_re >= 0.0)
        fail($sformatf("fe pole %0d is not in the left half-plane", k));
      if (pole_im < 0.0)
        fail($sformatf("fe pole %0d must be listed by its member with positive imaginary part", k));
      if (pole_im == 0.0 && res_im[k] != 0.0)
        fail($sformatf("fe pole %0d is real, so its residue must be real", k));

      // exp(p dt) and (exp(p dt) - 1) / p
      grow        = $exp(pole_re * dt);
      decay_re[k] = grow * $cos(pole_im * dt);
      decay_im[k] = grow * $sin(pole_im * dt);
      magnitude   = pole_re * pole_re + pole_im * pole_im;
      drive_re[k] = ((decay_re[k] - 1.0) * pole_re + decay_im[k] * pole_im) / magnitude;
      drive_im[k] = (decay_im[k] * pole_re - (decay_re[k] - 1.0) * pole_im) / magnitude;
      weight[k]   = (pole_im == 0.0) ? 1.0 : 2.0;
    end

    fe_delay = param_real("fe_delay");
    if (fe_delay < 0.0 || fe_delay / dt > 1.0e7)
      fail("fe_delay must lie between 0 and 1e7 steps");
    delay_steps = fe_delay / dt;

    // supply modulation of gain and delay, behind the supply by its lag
    gain_modulation  = param_real("supply_gain_mod");
    delay_modulation = param_real("supply_delay_mod");
    lag              = param_real("supply_lag");
    if (lag < 0.0 || lag / dt > 1.0e7)
      fail("supply_lag must lie between 0 and 1e7 steps");
    lag_steps   = int'(lag / dt);
    supply_line = new[lag_steps + 1];
    foreach (supply_line[n]) supply_line[n] = 0.0;

    // The line holds the delay and its swing for a supply of up to 0.1 V.
    delay_span = int'(delay_steps + 0.1 * (delay_modulation < 0.0 ? -delay_modulation : delay_modulation) / dt) + 3;
    delay_line = new[delay_span];
    foreach (delay_line[n]) delay_line[n] = 0.0;

    // DC-cancellation loop
    dc_zt0 = param_real("dc_zt0");
    dc_ws  = param_real("dc_ws");
    if (dc_zt0 <= 0.0 || dc_ws < 0.0)
      fail("dc_zt0 must be positive and dc_ws not negative");
    loop_gain   = param_real("dc_wu") / dc_zt0;
    sense_decay = $exp(-dc_ws * dt);
    sense_ratio = exp_ratio(-dc_ws * dt);
    sink        = param_real("i_mean");
    sense       = 0.0;

    // supply and noise
    supply_gain   = param_real("supply_gain");
    noise_density = param_real("noise_density");
    if (noise_density < 0.0)
      fail("noise_density must not be negative");
    noise_sigma = $sqrt(noise_density / (2.0 * dt));
    rng_state   = splitmix(64'(param_int("noise_seed")));
    if (rng_state == 0)
      rng_state = 64'h9E37_79B9_7F4A_7C15;
    spare_ready = 0;

    // slicers
    for (int k = 0; k < 4; k++)
      offset[k] = param_real($sformatf("offset_%0d", k));
    sample_time = param_real("sample_time");
    if (sample_time < 0.0)
      fail("sample_time must not be negative");
    first_position = sample_time / dt;

    step           = 0;
    sample_index   = 0;
    v_before       = 0.0;
    v              = 0.0;
    d              = '0;
    strobe         = '0;
    sample_instant = 0.0;
  end

  // front end at an earlier step, zero before the run
  function automatic real line_at(longint index);
    if (index < 0)
      return 0.0;
    return delay_line[index % delay_span];
  endfunction

  // ----------------------------------------------------------------------------
  // One step
  // ----------------------------------------------------------------------------

  always @(posedge clk) begin
    real    i_in;
    real    fe;
    real    v_now;
    real    position;
    real    level;
    real    next_re;
    real    lagged;
    real    behind;
    real    fraction;
    longint oldest;
    int     slicer;

    // input current over the step
    i_in = i_pd - sink;
    if (noise_sigma > 0.0)
      i_in += noise_sigma * normal();

    // front end at the step start
    fe = fe_d * i_in;
    for (int k = 0; k < poles; k++)
      fe += weight[k] * (res_re[k] * x_re[k] - res_im[k] * x_im[k]);

    // supply behind its lag
    supply_line[step % (lag_steps + 1)] = supply;
    lagged = supply_line[(step + 1) % (lag_steps + 1)];

    // delay moved by the supply, read between stored steps
    delay_line[step % delay_span] = fe;
    behind = delay_steps + delay_modulation * lagged / dt;
    if (behind < 0.0 || behind > real'(delay_span - 2))
      fail($sformatf("supply of %g V moves the delay outside its line", lagged));
    oldest   = step - longint'($floor(behind)) - 1;
    fraction = real'(step) - behind - real'(oldest);
    v_now = (1.0 + gain_modulation * lagged)
            * (line_at(oldest) + fraction * (line_at(oldest + 1) - line_at(oldest)))
            + supply_gain * supply;

    // slicers, v interpolated between the last two steps
    strobe <= '0;
    position = first_position + real'(sample_index * steps_per_ui);
    if (position <= real'(step)) begin
      level  = v_before + (position - real'(step - 1)) * (v_now - v_before);
      slicer = int'(sample_index % 4);
      d[slicer]      <= (level - offset[slicer] > 0.0);
      strobe[slicer] <= 1'b1;
      sample_instant <= sample_time + real'(sample_index) * unit_interval;
      sample_index++;
    end

    // front-end states to the next step
    for (int k = 0; k < poles; k++) begin
      next_re = decay_re[k] * x_re[k] - decay_im[k] * x_im[k] + drive_re[k] * i_in;
      x_im[k] = decay_re[k] * x_im[k] + decay_im[k] * x_re[k] + drive_im[k] * i_in;
      x_re[k] = next_re;
    end

    // The sink enters the front end at its value at the step start, and the loop
    // holds v over the step. This avoids an algebraic loop through fe_d, and the
    // half-step lag is negligible beside the loop time constants.
    sink  += loop_gain * dt * (v_now + (sense - v_now) * sense_ratio);
    sense  = v_now + (sense - v_now) * sense_decay;

    v        <= v_now;
    v_before  = v_now;
    step++;
  end

endmodule
