`timescale 1ns / 1ps

// Real-number model of one channel. The detector's charge steps the gate along
// the gate node's charge-voltage curve, and the input stage's step of current
// into sum at that gate voltage, as the second window takes it after a photon
// in the flat top, is integrated in each window.
// Plate A of Cf takes the first window and plate B the second after the flip,
// so ota_out at the sample opening follows the charge of the second window
// less the first through the integrator's table, and the follower's table
// gives the held output. Every table and constant comes from the block runs
// of one corner (the model bench writes them to the file PARAMETERS).
module channel_model #(
    parameter string PARAMETERS = "channel_model.par",
    parameter int    SEED       = 1,
    parameter real   WINDOW_NS  = 48.0
) (
    input  logic [5:0] phases,      // {sample, phi_b, phi_a, unity, pre, rst}
    input  real        detector_e,  // charge the detector has delivered, electrons
    output real        out,         // follower output, held while sample is open
    output real        gate         // gate voltage
);

  localparam real ELECTRON = 1.602176634e-19;
  localparam int RST = 0, PRE = 1, PHI_A = 3, PHI_B = 4, SAMPLE = 5;
  localparam int MAX_POINTS = 512;

  // tables: gate voltage against charge taken from the gate, the stage's step
  // of current into sum against gate voltage, ota_out at the sample opening
  // against the second window's charge less the first's, held out against
  // that ota_out
  real ota_rest;                 // ota_out at the end of an empty frame, V
  real enc_e;                    // equivalent noise charge, electrons
  real noise_volts;              // held-output noise for that ENC, V rms

  // state
  real charge_at_release;        // detector charge when reset last opened
  real charge_a, charge_b;       // charge into sum in each window, C
  real ota_out;                  // at the end of the second window

  real last_time;
  int  seed_state;
  string path;

  // piecewise-linear interpolation in a table, straight beyond its ends
  localparam int GATE = 0, STAGE = 1, INTEGRATOR = 2, FOLLOWER = 3, TABLES = 4;
  real xs[TABLES][MAX_POINTS];
  real ys[TABLES][MAX_POINTS];
  int  points[TABLES];

  function automatic real lookup(input int which, input real x);
    int low, high, middle, count;
    count = points[which];
    low = 0;
    high = count - 1;
    if (x <= xs[which][0]) high = 1;
    else if (x >= xs[which][count-1]) low = count - 2;
    else
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (xs[which][middle] <= x) low = middle;
        else high = middle;
      end
    return ys[which][low] + (x - xs[which][low]) * (ys[which][high] - ys[which][low])
        / (xs[which][high] - xs[which][low]);
  endfunction

  function automatic real gate_voltage(input real charge);
    return lookup(GATE, charge);
  endfunction

  function automatic real sum_current(input real volts);
    return lookup(STAGE, volts);
  endfunction

  function automatic real integrator(input real charge);
    return lookup(INTEGRATOR, charge);
  endfunction

  function automatic real follower(input real volts);
    return lookup(FOLLOWER, volts);
  endfunction

  // parameter file; lines from '#' are comments
  task skip_comments(input int file);
    int c;
    string line;
    forever begin
      c = $fgetc(file);
      if (c == "#") void'($fgets(line, file));
      else if (c != " " && c != "\n" && c != "\t" && c != "\r") begin
        if (c != -1) void'($ungetc(c, file));
        return;
      end
    end
  endtask

  task read_table(input int file, input string name, input int which);
    string word;
    int count;
    real x, y;
    skip_comments(file);
    if ($fscanf(file, " %s %d", word, count) != 2 || word != name)
      $fatal(1, "%s: expected table %s, read '%s'", path, name, word);
    if (count < 2 || count > MAX_POINTS) $fatal(1, "%s: table %s has %0d points", path, name, count);
    for (int i = 0; i < count; i++) begin
      skip_comments(file);
      if ($fscanf(file, " %g %g", x, y) != 2) $fatal(1, "%s: table %s ends at row %0d", path, name, i);
      xs[which][i] = x;
      ys[which][i] = y;
      if (i > 0 && xs[which][i] <= xs[which][i-1]) $fatal(1, "%s: table %s does not rise at row %0d", path, name, i);
    end
    points[which] = count;
  endtask

  task automatic read_value(input int file, input string name, output real value);
    string word;
    skip_comments(file);
    if ($fscanf(file, " %s %g", word, value) != 2 || word != name)
      $fatal(1, "%s: expected %s, read '%s'", path, name, word);
  endtask

  // small-signal held volts per electron at rest
  function automatic real rest_gain();
    real charge;
    charge = (sum_current(gate_voltage(100.0 * ELECTRON)) - sum_current(gate_voltage(0.0))) * WINDOW_NS * 1e-9;
    return (follower(integrator(charge)) - follower(integrator(0.0))) / 100.0;
  endfunction

  initial begin
    int file;
    if (!$value$plusargs("model_parameters=%s", path)) path = PARAMETERS;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    read_value(file, "ota_rest", ota_rest);
    read_value(file, "enc_e", enc_e);
    read_table(file, "gate", GATE);
    read_table(file, "stage", STAGE);
    read_table(file, "integrator", INTEGRATOR);
    read_table(file, "follower", FOLLOWER);
    $fclose(file);
    noise_volts = $test$plusargs("noiseless") ? 0.0 : enc_e * (rest_gain() < 0.0 ? -rest_gain() : rest_gain());
    seed_state = SEED;
    charge_at_release = 0.0;
    charge_a = 0.0;
    charge_b = 0.0;
    ota_out = ota_rest;
    out = follower(ota_rest);
    last_time = 0.0;
  end

  // gate charge since reset opened; the reset switch takes it all while closed
  function automatic real gate_charge_now();
    return phases[RST] ? 0.0 : (detector_e - charge_at_release) * ELECTRON;
  endfunction

  // integrate up to now with the phases and gate voltage that held since the last event
  logic [5:0] previous = 6'b000111;
  task automatic advance();
    real span, current;
    span = ($realtime - last_time) * 1e-9;
    current = sum_current(gate) - sum_current(gate_voltage(0.0));
    if (previous[PHI_A]) charge_a += current * span;
    if (previous[PHI_B]) charge_b += current * span;
    last_time = $realtime;
  endtask

  // one process for every event, so the hold sees the last window's charge
  real normal;
  always @(phases or detector_e) begin
    advance();

    if (phases[RST]) charge_at_release = detector_e;
    gate = gate_voltage(gate_charge_now());

    if (phases[PRE]) begin
      charge_a = 0.0;
      charge_b = 0.0;
    end
    ota_out = integrator(charge_b - charge_a);

    if (phases[SAMPLE]) out = follower(ota_out);
    else if (previous[SAMPLE]) begin
      normal = $dist_normal(seed_state, 0, 1_000_000) / 1.0e6;
      out = follower(ota_out) + noise_volts * normal;
    end
    previous = phases;
  end

endmodule
