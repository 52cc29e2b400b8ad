`timescale 1ns/1ps

// Real-number model of the cascodeladder channel filter for chip simulations. The six
// integrators of the leapfrog carry the time constant, loss and phase term measured on their
// transistors at the trim code in force, and their outputs the measured cubic term and rails.
// The linear part is discretised exactly for the step (input linear between samples), the
// cubic term rides on it as a second input. The real wake_seq drives the power states (off,
// precharge, release, on) and ready, as in the macro.
//
// State equations, integrator i = 1..6 (x_i its state, v_i its output voltage, u = inp - inn):
//   tau_i(k) dx_i/dt = sum_j w_ij v_j + b_i u - loss_i(k) x_i
//   v_i = x_i + cubic x_i^3 - lag_i(k) dx_i/dt
// The weights w_ij, b_i are the synthesis's resistor ratios, signs included; a positive lag
// is a net phase lag of lag_i(k) * omega radians. Every number comes from the parameter file.
module cascodeladder_model #(
  parameter string PARAMS  = "",
  parameter real   STEP_NS = 2.0
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  output real        vcm,
  input  logic [3:0] code,
  input  logic       pd,
  input  logic       clk,
  input  logic       rst_n,
  output logic       ready
);

  localparam int Order = 6;
  localparam int Codes = 16;
  // terms of the series for exp(A h); |A h| stays near 0.2 at a 2 ns step
  localparam int Terms = 16;

  typedef enum logic [1:0] {OFF, PRECHARGE, RELEASE, ON} power_state_t;

  // parameters of the corner
  real vcm_on;
  real rail;
  real cubic;
  real weight       [Order][Order];
  real input_weight [Order];
  real tau          [Order][Codes];  // ns
  real loss         [Order][Codes];
  real lag          [Order][Codes];  // ns
  string corner;

  // states
  real x         [Order];
  real x_next    [Order];
  real predicted [Order];
  real linear    [Order];
  real q_start   [Order];
  real u_previous;

  // continuous system and its discretisation at the code and shorts in force
  real matrix     [Order][Order];
  real inverse    [Order][Order];
  real a_mat      [Order][Order];
  real n_mat      [Order][Order];
  real b_vec      [Order];
  real power      [Order][Order];
  real next_power [Order][Order];
  real phi        [Order][Order];
  real p1         [Order][Order];
  real p2         [Order][Order];
  real cubic_1    [Order][Order];
  real cubic_2    [Order][Order];
  real gamma_1    [Order];
  real gamma_2    [Order];
  logic [3:0] system_code;
  logic [5:0] system_shorts;
  logic       system_valid;

  logic [5:0]   short;
  logic         released [Order];
  power_state_t state;
  logic [3:0]   active_code;

  wake_seq sequencer (
    .clk  (clk),
    .rst_n(rst_n),
    .pd   (pd),
    .short(short),
    .ready(ready)
  );

  // parameter file
  // A missing, short or garbled file stops the simulation: no parameter has a default.
  string path;
  int    handle;

  function automatic void expect_word(input string wanted);
    string word;
    if ($fscanf(handle, "%s", word) != 1 || word != wanted)
      $fatal(1, "cascodeladder_model: %s: expected '%s', read '%s'", path, wanted, word);
  endfunction

  function automatic real read_real(input string what);
    real value;
    if ($fscanf(handle, "%g", value) != 1)
      $fatal(1, "cascodeladder_model: %s: no number for %s", path, what);
    return value;
  endfunction

  function automatic int read_int(input string what);
    int value;
    if ($fscanf(handle, "%d", value) != 1)
      $fatal(1, "cascodeladder_model: %s: no integer for %s", path, what);
    return value;
  endfunction

  task automatic read_parameters();
    path = PARAMS;
    void'($value$plusargs("cascodeladder_params=%s", path));
    if (path == "") $fatal(1, "cascodeladder_model: no parameter file (PARAMS or +cascodeladder_params=)");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cascodeladder_model: cannot open %s", path);

    expect_word("cascodeladder_model_parameters");
    expect_word("corner");
    if ($fscanf(handle, "%s", corner) != 1) $fatal(1, "cascodeladder_model: %s: no corner name", path);
    expect_word("vcm");
    vcm_on = read_real("vcm");
    expect_word("rail");
    rail = read_real("rail");
    expect_word("cubic");
    cubic = read_real("cubic");

    // one row an integrator: w_i1 .. w_i6, b_i
    expect_word("weights");
    for (int i = 0; i < Order; i++) begin
      if (read_int("weight row") != i + 1) $fatal(1, "cascodeladder_model: %s: weight rows out of order", path);
      for (int j = 0; j < Order; j++) weight[i][j] = read_real("weight");
      input_weight[i] = read_real("input weight");
    end

    // one row an integrator and code: i k tau loss lag, times in seconds
    expect_word("integrators");
    for (int i = 0; i < Order; i++)
      for (int k = 0; k < Codes; k++) begin
        if (read_int("integrator") != i + 1 || read_int("code") != k)
          $fatal(1, "cascodeladder_model: %s: integrator rows out of order at I%0d code %0d", path, i + 1, k);
        tau[i][k]  = read_real("tau") * 1.0e9;
        loss[i][k] = read_real("loss");
        lag[i][k]  = read_real("lag") * 1.0e9;
        if (!(tau[i][k] > 0.0)) $fatal(1, "cascodeladder_model: %s: tau of I%0d code %0d is not positive", path, i + 1, k);
      end
    expect_word("end");
    $fclose(handle);
    if (!(rail > 0.0)) $fatal(1, "cascodeladder_model: %s: rail is not positive", path);
  endtask

  // Continuous system at the code in force, with the shorted integrators held:
  //   M dx/dt = (W - E) x + b u + cubic W x^3,  M = T + W D
  // (T the time constants, D the lags, E the losses). A shorted integrator's row is
  // dx_i/dt = 0. Then A = M^-1 (W - E), B = M^-1 b, N = cubic M^-1 W.
  task automatic continuous_system();
    real        pivot_value;
    real        factor;
    logic [2:0] pivot;
    for (int i = 0; i < Order; i++) begin
      for (int j = 0; j < Order; j++) begin
        matrix[i][j]  = (i == j) ? 1.0 : 0.0;
        inverse[i][j] = (i == j) ? 1.0 : 0.0;
        a_mat[i][j] = 0.0;
        n_mat[i][j] = 0.0;
      end
      b_vec[i] = 0.0;
      if (!released[i]) continue;
      matrix[i][i] = tau[i][active_code];
      for (int j = 0; j < Order; j++) matrix[i][j] += weight[i][j] * lag[j][active_code];
    end

    // M^-1 by Gauss-Jordan with partial pivoting
    for (int c = 0; c < Order; c++) begin
      pivot = 3'(c);
      for (int r = c + 1; r < Order; r++)
        if ((matrix[r][c] < 0.0 ? -matrix[r][c] : matrix[r][c]) >
            (matrix[pivot][c] < 0.0 ? -matrix[pivot][c] : matrix[pivot][c])) pivot = 3'(r);
      for (int j = 0; j < Order; j++) begin
        factor = matrix[c][j];  matrix[c][j]  = matrix[pivot][j];  matrix[pivot][j]  = factor;
        factor = inverse[c][j]; inverse[c][j] = inverse[pivot][j]; inverse[pivot][j] = factor;
      end
      pivot_value = matrix[c][c];
      for (int j = 0; j < Order; j++) begin
        matrix[c][j]  = matrix[c][j] / pivot_value;
        inverse[c][j] = inverse[c][j] / pivot_value;
      end
      for (int r = 0; r < Order; r++) begin
        if (r == c) continue;
        factor = matrix[r][c];
        for (int j = 0; j < Order; j++) begin
          matrix[r][j]  -= factor * matrix[c][j];
          inverse[r][j] -= factor * inverse[c][j];
        end
      end
    end

    for (int i = 0; i < Order; i++)
      for (int m = 0; m < Order; m++) begin
        if (!released[m]) continue;
        b_vec[i] += inverse[i][m] * input_weight[m];
        for (int j = 0; j < Order; j++) begin
          a_mat[i][j] += inverse[i][m] * (weight[m][j] - ((m == j) ? loss[m][active_code] : 0.0));
          n_mat[i][j] += inverse[i][m] * cubic * weight[m][j];
        end
      end
  endtask

  // Exact discretisation over one step h with inputs linear between samples:
  //   x[n+1] = Phi x[n] + P1 (B u[n] + N q[n]) + P2 (B du + N dq),  q = x^3
  // Phi = exp(A h), P1 = h sum (A h)^m/(m+1)!, P2 = h sum (A h)^m/(m+2)!
  task automatic discretise();
    real h;
    h = STEP_NS;
    for (int i = 0; i < Order; i++)
      for (int j = 0; j < Order; j++) begin
        power[i][j] = (i == j) ? 1.0 : 0.0;
        phi[i][j] = 0.0;
        p1[i][j]  = 0.0;
        p2[i][j]  = 0.0;
      end
    for (int m = 0; m < Terms; m++) begin
      // power = (A h)^m / m!
      for (int i = 0; i < Order; i++)
        for (int j = 0; j < Order; j++) begin
          phi[i][j] += power[i][j];
          p1[i][j]  += h * power[i][j] / (m + 1);
          p2[i][j]  += h * power[i][j] / ((m + 1) * (m + 2));
        end
      for (int i = 0; i < Order; i++)
        for (int j = 0; j < Order; j++) begin
          next_power[i][j] = 0.0;
          for (int l = 0; l < Order; l++) next_power[i][j] += power[i][l] * a_mat[l][j] * h;
          next_power[i][j] = next_power[i][j] / (m + 1);
        end
      for (int i = 0; i < Order; i++)
        for (int j = 0; j < Order; j++) power[i][j] = next_power[i][j];
    end

    for (int i = 0; i < Order; i++) begin
      gamma_1[i] = 0.0;
      gamma_2[i] = 0.0;
      for (int j = 0; j < Order; j++) begin
        gamma_1[i] += p1[i][j] * b_vec[j];
        gamma_2[i] += p2[i][j] * b_vec[j];
        cubic_1[i][j] = 0.0;
        cubic_2[i][j] = 0.0;
        for (int l = 0; l < Order; l++) begin
          cubic_1[i][j] += p1[i][l] * n_mat[l][j];
          cubic_2[i][j] += p2[i][l] * n_mat[l][j];
        end
      end
    end
  endtask

  // One step from u_start to u_end. The cubic term's end value comes from a first pass
  // that holds it, then the step is taken again with it.
  task automatic step(input real u_start, input real u_end);
    for (int i = 0; i < Order; i++) begin
      q_start[i] = x[i] * x[i] * x[i];
      linear[i] = gamma_1[i] * u_start + gamma_2[i] * (u_end - u_start);
      for (int j = 0; j < Order; j++) linear[i] += phi[i][j] * x[j];
    end
    for (int i = 0; i < Order; i++) begin
      predicted[i] = linear[i];
      for (int j = 0; j < Order; j++) predicted[i] += cubic_1[i][j] * q_start[j];
    end
    for (int i = 0; i < Order; i++) begin
      x_next[i] = predicted[i];
      for (int j = 0; j < Order; j++)
        x_next[i] += cubic_2[i][j] * (predicted[j] * predicted[j] * predicted[j] - q_start[j]);
    end
    for (int i = 0; i < Order; i++) begin
      // the OTA's output cannot pass its rail, and a shorted capacitor holds no charge
      x[i] = x_next[i];
      if (x[i] > rail) x[i] = rail;
      if (x[i] < -rail) x[i] = -rail;
      if (!released[i]) x[i] = 0.0;
    end
  endtask

  // power states
  always_comb begin
    if (pd !== 1'b0)   state = OFF;
    else if (&short)   state = PRECHARGE;
    else if (ready)    state = ON;
    else               state = RELEASE;
  end

  initial begin
    read_parameters();
    for (int i = 0; i < Order; i++) begin
      x[i] = 0.0;
      released[i] = 1'b0;
    end
    u_previous    = 0.0;
    active_code   = '0;
    system_code   = '0;
    system_shorts = '1;
    system_valid  = 1'b0;
    outp = 0.0;
    outn = 0.0;
    vcm  = 0.0;
    $display("cascodeladder_model: %m, corner %s, parameters from %s", corner, path);
  end

  // fixed-step integration
  // Inputs and code are sampled once a step, at the step's end.
  always begin : integration
    real u_now;
    real slope_out;
    real v_out;
    #(STEP_NS);
    u_now = inp - inn;
    if (state == OFF) begin
      for (int i = 0; i < Order; i++) begin
        x[i] = 0.0;
        released[i] = 1'b0;
      end
      // outputs undriven, at the driver's common mode through the ladder; vcm at vssa
      vcm  = 0.0;
      outp = 0.5 * (inp + inn);
      outn = 0.5 * (inp + inn);
    end else begin
      if ($isunknown(code)) $fatal(1, "cascodeladder_model: code is unknown while the filter is on");
      active_code = code;
      for (int i = 0; i < Order; i++) released[i] = !short[i];
      if (!system_valid || system_code != active_code || system_shorts != short) begin
        continuous_system();
        discretise();
        system_code   = active_code;
        system_shorts = short;
        system_valid  = 1'b1;
      end
      step(u_previous, u_now);

      // the output's phase term takes the slope at the step's end
      slope_out = b_vec[Order - 1] * u_now;
      for (int j = 0; j < Order; j++)
        slope_out += a_mat[Order - 1][j] * x[j] + n_mat[Order - 1][j] * x[j] * x[j] * x[j];
      v_out = x[Order - 1] + cubic * x[Order - 1] ** 3 - lag[Order - 1][active_code] * slope_out;
      vcm  = vcm_on;
      outp = vcm_on + 0.5 * v_out;
      outn = vcm_on - 0.5 * v_out;
    end
    u_previous = u_now;
  end

endmodule
