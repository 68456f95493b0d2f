`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the channel model and the ADC
module sequencer_tb;

  localparam real CLOCK_NS = 6.0;
  localparam real WINDOW_NS = 48.0;
  localparam real PHOTON_E = 3000.0;
  localparam real TIME_TOLERANCE_NS = 0.001;
  localparam int START_EDGES = 12;
  localparam int SYNC_EDGES = 2;
  localparam int IDLE_CYCLE = 25;
  localparam int LAST_CYCLE = 36;
  localparam int HOLD_CYCLE = 24;
  localparam int REPORT_LIMIT = 50;
  localparam int MIN_FRAMES_CHECKED = 20;

  // phase bits
  localparam int PHI_A = 3, PHI_B = 4, SAMPLE = 5;
  localparam logic [5:0] RESET_PATTERN = 6'b000111;

  // ADC, with the empty-frame output (about 1.022 V) near code 37
  localparam real ADC_TOP = 1.04;
  localparam real LSB_MV = 500.0 / 1024.0;

  // Transistor signal at tt from model_agreement.csv of the model bench at tt in `signoff run
  // signoff/maincompress.toml` of commit 9c62af9 (drawn blocks extracted, the others from
  // schematics), the same run that wrote the parameters. A frame
  // code may differ from the code of that signal by 2 % of the run's full scale, which is the
  // model's agreement limit at tt, plus one code for the two roundings.
  localparam real FULL_SCALE_MV = 351.10398;
  localparam real TOLERANCE_MV = 0.02 * FULL_SCALE_MV;

  function automatic real transistor_mv(input int photons);
    case (photons)
      1: return 3.33340;
      3: return 10.02650;
      10: return 33.75599;
      100: return 171.09528;
      1000: return 351.10398;
      default: $fatal(1, "no transistor signal for %0d photons", photons);
    endcase
  endfunction

  localparam int TRAIN_FRAMES = 10;
  int train[TRAIN_FRAMES] = '{0, 1, 0, 3, 10, 0, 100, 1000, 0, 1};

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic [5:0] phases;
  real detector_e = 0.0;
  real out, gate;
  logic convert = 1'b0;
  logic [9:0] code;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .phases(phases)
  );

  channel_model channel (
      .phases(phases),
      .detector_e(detector_e),
      .out(out),
      .gate(gate)
  );

  adc_model #(
      .TOP(ADC_TOP)
  ) adc (
      .convert(convert),
      .vin(out),
      .code(code)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // failures
  int failures = 0;
  bit checking = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // pattern of each frame cycle
  function automatic logic [5:0] frame_pattern(input int cycle);
    if (cycle >= 0 && cycle <= 7) return 6'b001000;
    if (cycle >= 8 && cycle <= 15) return 6'b000100;
    if (cycle >= 16 && cycle <= 23) return 6'b110000;
    if (cycle == 24) return 6'b010000;
    if (cycle >= 25 && cycle <= 34) return RESET_PATTERN;
    return 6'b000100;
  endfunction

  // Reference sequencer, compared with the phases 1 ns after every edge. It samples
  // enable at the edge, which is safe because the bench moves enable and rst_n only
  // between edges.
  int reference_cycle = IDLE_CYCLE;
  int release_edges = 0;
  logic [5:0] expected = RESET_PATTERN;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_edges = 0;
      reference_cycle = IDLE_CYCLE;
      expected = RESET_PATTERN;
    end else if (release_edges < SYNC_EDGES) begin
      release_edges++;
    end else begin
      if (reference_cycle < IDLE_CYCLE) reference_cycle++;
      else if (!enable) reference_cycle = IDLE_CYCLE;
      else if (reference_cycle == LAST_CYCLE) reference_cycle = 0;
      else reference_cycle++;
      expected = frame_pattern(reference_cycle);
    end
  end

  always @(posedge clk) begin
    #1;
    if (checking && phases !== expected)
      fail($sformatf("phases %b, reference %b in cycle %0d", phases,
                     expected, reference_cycle));
  end

  always @(negedge rst_n) begin
    #0.01;
    if (checking && phases !== RESET_PATTERN)
      fail($sformatf("phases %b straight after rst_n fell", phases));
  end

  // phase edges, in time order and bit order within a time
  real edge_time[$];
  int edge_bit[$];
  int edge_level[$];
  string bit_names[6] = '{"rst", "pre", "unity", "phi_a", "phi_b", "sample"};
  logic [5:0] last_phases = RESET_PATTERN;
  real last_reset_ns = 0.0;

  always @(phases) begin
    for (int i = 0; i < 6; i++)
      if (phases[i] !== last_phases[i]) begin
        edge_time.push_back($realtime);
        edge_bit.push_back(i);
        edge_level.push_back(phases[i] === 1'b1);
      end
    last_phases = phases;
  end

  always @(rst_n) last_reset_ns = $realtime;

  // every phase edge of a frame, by cycle from the edge that starts cycle 0
  function automatic string expected_edges();
    return {"-2:rst- -2:pre- 0:unity- 0:phi_a+ 8:unity+ 8:phi_a- 16:unity- 16:phi_b+ 16:sample+ ",
            "24:sample- 25:rst+ 25:pre+ 25:unity+ 25:phi_b- "};
  endfunction

  int frames_checked = 0;

  task automatic check_frame(input real start_ns);
    string seen;
    real offset, phi_a_rise, phi_a_fall, phi_b_rise, phi_b_fall, sample_fall;
    int cycle, index, level;
    string name;

    repeat (IDLE_CYCLE + 1) @(posedge clk);
    #1;

    // a frame cut by rst_n is judged by the reference alone
    if (!rst_n || last_reset_ns > start_ns - 3.0 * CLOCK_NS) return;

    seen = "";
    phi_a_rise = -1.0;
    phi_a_fall = -1.0;
    phi_b_rise = -1.0;
    phi_b_fall = -1.0;
    sample_fall = -1.0;
    foreach (edge_time[i]) begin
      offset = edge_time[i] - start_ns;
      index = edge_bit[i];
      level = edge_level[i];
      name = {bit_names[index], level ? "+" : "-"};
      if (offset < -2.5 * CLOCK_NS || offset > (IDLE_CYCLE + 0.5) * CLOCK_NS) continue;
      cycle = $rtoi(offset / CLOCK_NS + (offset < 0.0 ? -0.5 : 0.5));
      if (offset - cycle * CLOCK_NS > TIME_TOLERANCE_NS || cycle * CLOCK_NS - offset > TIME_TOLERANCE_NS)
        fail($sformatf("%s at %0.3f ns, off the clock edge", name, edge_time[i]));
      seen = {seen, $sformatf("%0d:%s ", cycle, name)};
      if (index == PHI_A && level) phi_a_rise = edge_time[i];
      if (index == PHI_A && !level) phi_a_fall = edge_time[i];
      if (index == PHI_B && level) phi_b_rise = edge_time[i];
      if (index == PHI_B && !level) phi_b_fall = edge_time[i];
      if (index == SAMPLE && !level) sample_fall = edge_time[i];
    end
    frames_checked++;

    if (seen != expected_edges())
      fail($sformatf("frame from %0.3f ns has edges '%s', expected '%s'", start_ns, seen, expected_edges()));

    // both integration windows
    if (phi_a_rise < 0.0 || phi_a_fall < 0.0 || phi_b_rise < 0.0 || phi_b_fall < 0.0 || sample_fall < 0.0) begin
      fail($sformatf("frame from %0.3f ns lacks a window edge", start_ns));
      return;
    end
    if (!near(phi_a_fall - phi_a_rise, WINDOW_NS))
      fail($sformatf("phi_a is on for %0.3f ns", phi_a_fall - phi_a_rise));
    if (!near(sample_fall - phi_b_rise, WINDOW_NS))
      fail($sformatf("phi_b closing to sample opening is %0.3f ns", sample_fall - phi_b_rise));
    if (!near(phi_b_fall - sample_fall, CLOCK_NS))
      fail($sformatf("sample opens %0.3f ns before phi_b", phi_b_fall - sample_fall));

    // drop edges that no later frame can reach
    while (edge_time.size() > 0 && edge_time[0] < start_ns) begin
      void'(edge_time.pop_front());
      void'(edge_bit.pop_front());
      void'(edge_level.pop_front());
    end
  endtask

  function automatic bit near(input real value, input real target);
    return value > target - TIME_TOLERANCE_NS && value < target + TIME_TOLERANCE_NS;
  endfunction

  always @(posedge phases[PHI_A]) if (checking) check_frame($realtime);

  // steps

  // enable low until the counter has idled for certain
  task automatic go_idle();
    @(posedge clk);
    #2 enable = 1'b0;
    repeat (LAST_CYCLE + 4) @(posedge clk);
    #0.5;
    if (phases !== RESET_PATTERN) fail($sformatf("phases %b after idling", phases));
  endtask

  // edge on which phi_a rises, counting edge 1 as the first after now; 0 if it never does
  task automatic phi_a_edge(input int max_edges, output int found);
    logic previous;
    previous = phases[PHI_A];
    found = 0;
    for (int edge_index = 1; edge_index <= max_edges && found == 0; edge_index++) begin
      @(posedge clk);
      #0.5;
      if (previous !== 1'b1 && phases[PHI_A] === 1'b1) found = edge_index;
      previous = phases[PHI_A];
    end
  endtask

  // cycle 0 on the 12th edge after enable is first seen high
  task automatic check_start(input real offset_ns);
    int found;
    go_idle();
    @(posedge clk);
    #(offset_ns) enable = 1'b1;
    phi_a_edge(START_EDGES + 4, found);
    if (found != START_EDGES)
      fail($sformatf("enable raised %0.2f ns after an edge starts cycle 0 on edge %0d", offset_ns, found));
  endtask

  // a pulse shorter than the start count starts no frame, and the count begins again
  task automatic check_short_pulse(input int high_edges);
    int found;
    go_idle();
    @(posedge clk);
    #2 enable = 1'b1;
    repeat (high_edges) @(posedge clk);
    #2 enable = 1'b0;
    phi_a_edge(LAST_CYCLE * 2, found);
    if (found != 0) fail($sformatf("a %0d-edge enable pulse started a frame", high_edges));
    if (phases !== RESET_PATTERN)
      fail($sformatf("phases %b after a %0d-edge enable pulse", phases, high_edges));

    @(posedge clk);
    #2 enable = 1'b1;
    repeat (high_edges) @(posedge clk);
    #2 enable = 1'b0;
    @(posedge clk);
    #2 enable = 1'b1;
    phi_a_edge(START_EDGES + 4, found);
    if (found != START_EDGES)
      fail($sformatf("after a %0d-edge pulse and one low edge, cycle 0 starts on edge %0d",
                     high_edges, found));
  endtask

  // from idle, raise enable and wait for the frame's first phi_a edge
  task automatic start_frame(input string test, output int found);
    go_idle();
    @(posedge clk);
    #2 enable = 1'b1;
    phi_a_edge(START_EDGES + 4, found);
    if (found == 0) fail($sformatf("no frame started before the %s test", test));
  endtask

  // enable falling in cycle stop_cycle finishes the frame through cycle 24, then idles
  task automatic check_stop(input int stop_cycle);
    int found;
    start_frame("stop", found);
    if (found == 0) return;

    repeat (stop_cycle) @(posedge clk);
    #2 enable = 1'b0;

    for (int cycle = stop_cycle + 1; cycle <= HOLD_CYCLE; cycle++) begin
      @(posedge clk);
      #0.5;
      if (phases !== frame_pattern(cycle))
        fail($sformatf("enable fell in cycle %0d, then phases %b in cycle %0d", stop_cycle,
                       phases, cycle));
    end

    phi_a_edge(LAST_CYCLE * 2, found);
    if (found != 0) fail($sformatf("enable fell in cycle %0d, yet a frame started", stop_cycle));
    if (phases !== RESET_PATTERN)
      fail($sformatf("enable fell in cycle %0d, then phases %b while idle", stop_cycle,
                     phases));
  endtask

  // rst_n in cycle reset_cycle; after release with enable high, two synchroniser edges and the start count
  task automatic check_reset(input int reset_cycle, input real offset_ns);
    int found;
    start_frame("reset", found);
    if (found == 0) return;

    repeat (reset_cycle) @(posedge clk);
    #(offset_ns) rst_n = 1'b0;
    #0.01;
    if (phases !== RESET_PATTERN)
      fail($sformatf("rst_n in cycle %0d gives phases %b", reset_cycle, phases));
    repeat (3) begin
      @(posedge clk);
      #0.5;
      if (phases !== RESET_PATTERN)
        fail($sformatf("phases %b while rst_n is held low", phases));
    end

    #1 rst_n = 1'b1;
    phi_a_edge(SYNC_EDGES + START_EDGES + 4, found);
    if (found != SYNC_EDGES + START_EDGES)
      fail($sformatf("after rst_n in cycle %0d, cycle 0 starts on edge %0d of the release", reset_cycle,
                     found));
  endtask

  // photon train through the model and the ADC
  int pedestal;

  always @(negedge phases[SAMPLE]) begin
    #0.001 convert = 1'b1;
    #0.5 convert = 1'b0;
  end

  // code of one frame, the photons arriving in the flat top (cycle 9.5)
  task automatic record_frame(input int photons, output int frame_code);
    int found;
    phi_a_edge(LAST_CYCLE + 4, found);
    if (found == 0) begin
      fail("no frame for the photon train");
      frame_code = -1;
      return;
    end
    repeat (9) @(posedge clk);
    #(CLOCK_NS / 2) detector_e += photons * PHOTON_E;
    repeat (HOLD_CYCLE - 9) @(posedge clk);
    #1;
    if ($isunknown(code)) begin
      fail("the ADC has no code");
      frame_code = -1;
    end else frame_code = code;
  endtask

  task automatic check_train();
    int frame_code, expected_code;
    real error_codes, tolerance_codes;
    go_idle();
    @(posedge clk);
    #2 enable = 1'b1;

    // settling frame
    record_frame(0, pedestal);
    if (pedestal <= 0 || pedestal >= 1023) fail($sformatf("pedestal code %0d is clipped", pedestal));

    tolerance_codes = TOLERANCE_MV / LSB_MV + 1.0;
    foreach (train[i]) begin
      record_frame(train[i], frame_code);
      if (train[i] == 0) begin
        if (frame_code < pedestal - 1 || frame_code > pedestal + 1)
          fail($sformatf("empty frame %0d reads %0d, pedestal %0d", i, frame_code, pedestal));
      end else begin
        expected_code = pedestal + $rtoi(transistor_mv(train[i]) / LSB_MV);
        error_codes = frame_code - expected_code;
        if (error_codes > tolerance_codes || -error_codes > tolerance_codes)
          fail($sformatf("%0d photons read %0d, transistor %0d (tolerance %0.1f codes)", train[i],
                         frame_code, expected_code, tolerance_codes));
      end
      $display("frame %0d: %0d photons, code %0d", i, train[i], frame_code);
    end
    $display("pedestal code %0d", pedestal);
  endtask

  // bench
  real start_offsets[5] = '{0.25, 1.5, 3.0, 4.5, 5.75};
  int pulse_edges[4] = '{1, 5, 10, 11};
  int stop_cycles[8] = '{0, 4, 7, 12, 19, 23, 24, 30};
  int reset_cycles[9] = '{0, 3, 8, 12, 18, 23, 24, 28, 36};
  real reset_offsets[9] = '{0.5, 2.0, 3.0, 5.5, 1.0, 4.0, 0.2, 2.5, 5.0};

  initial begin
    if (!$test$plusargs("noiseless")) $fatal(1, "the expected codes hold only with +noiseless");
    if (!$test$plusargs("model_parameters=")) $fatal(1, "no +model_parameters=FILE");

    #1 rst_n = 1'b0;
    #0.01;
    if (phases !== RESET_PATTERN) fail($sformatf("phases %b at the first reset", phases));
    checking = 1'b1;
    #20 rst_n = 1'b1;

    // steady frames
    @(posedge clk);
    #2 enable = 1'b1;
    repeat (6 * (LAST_CYCLE + 1)) @(posedge clk);

    foreach (start_offsets[i]) check_start(start_offsets[i]);
    foreach (pulse_edges[i]) check_short_pulse(pulse_edges[i]);
    foreach (stop_cycles[i]) check_stop(stop_cycles[i]);
    foreach (reset_cycles[i]) check_reset(reset_cycles[i], reset_offsets[i]);
    check_train();

    go_idle();
    checking = 1'b0;
    if (frames_checked < MIN_FRAMES_CHECKED)
      fail($sformatf("only %0d frames were checked edge by edge", frames_checked));
    $display("frames checked edge by edge: %0d", frames_checked);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "the bench ran past 1 ms");
  end

endmodule
