`timescale 1ns / 1ps

// Frames of the channel model under the sequencer, one per photon count
module record;

  localparam real CLOCK_NS = 6.0;
  localparam real PHOTON_E = 3000.0;
  localparam int PHI_A = 3, SAMPLE = 5;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic [5:0] phases;
  real detector_e = 0.0;
  real out, gate;

  sequencer sequencer (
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

  always #(CLOCK_NS / 2) clk = ~clk;

  string photon_path, output_path;
  int photon_file, output_file, count, frames;
  real photons[$];
  real value;

  initial begin
    if (!$value$plusargs("photons=%s", photon_path)) $fatal(1, "no +photons=FILE");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=FILE");
    photon_file = $fopen(photon_path, "r");
    if (photon_file == 0) $fatal(1, "cannot open %s", photon_path);
    while ($fscanf(photon_file, " %g", value) == 1) photons.push_back(value);
    $fclose(photon_file);
    if (photons.size() < 2) $fatal(1, "%s holds fewer than two photon counts", photon_path);

    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot open %s", output_path);
    $fdisplay(output_file, "photons,out_v");

    #20 rst_n = 1'b1;
    #20 enable = 1'b1;

    // settling frame, then one frame for each count, the photon in the flat top
    frames = 0;
    repeat (photons.size() + 1) begin
      @(negedge phases[PHI_A]);
      #(1.5 * CLOCK_NS);
      if (frames > 0) detector_e += photons[frames - 1] * PHOTON_E;
      @(negedge phases[SAMPLE]);
      #0.001;
      if (frames > 0) $fdisplay(output_file, "%0g,%.9f", photons[frames - 1], out);
      frames++;
    end
    $fclose(output_file);
    $finish;
  end

endmodule
