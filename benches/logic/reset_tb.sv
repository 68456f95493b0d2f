`timescale 1ns / 1ps

// Unknown outputs of the sequencer after reset, under random enable and resets
module reset_tb;

  localparam real CLOCK_NS = 6.0;
  localparam int CYCLES = 20000;
  localparam int SEED = 20251;
  localparam int RESETS = 60;
  localparam int REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic [5:0] phases;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .phases(phases)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  int unknowns = 0;
  int looks = 0;
  bit armed = 1'b0;

  task automatic look(input string where);
    int bad;
    bad = 0;
    for (int i = 0; i < 6; i++) if (phases[i] !== 1'b0 && phases[i] !== 1'b1) bad++;
    looks++;
    if (bad > 0) begin
      if (unknowns < REPORT_LIMIT) $display("UNKNOWN at %0.3f ns %s: phases %b", $realtime, where, phases);
      unknowns += bad;
    end
  endtask

  always @(posedge clk) begin
    #0.5;
    if (armed) look("after a clock edge");
  end

  // random enable, held for 1 to 60 cycles and changed between edges
  int seed = SEED;
  int hold_cycles;

  initial begin
    forever begin
      hold_cycles = 1 + {$random(seed)} % 60;
      repeat (hold_cycles) @(posedge clk);
      #(0.5 + ({$random(seed)} % 50) / 10.0) enable = ~enable;
    end
  end

  // asynchronous resets at random instants, each held 1 to 4 edges
  int reset_seed = SEED + 1;
  int gap_cycles;

  initial begin
    #1 rst_n = 1'b0;
    #0.01 look("straight after the first reset");
    armed = 1'b1;
    repeat (5) @(posedge clk);
    #1.5 rst_n = 1'b1;

    repeat (RESETS) begin
      gap_cycles = CYCLES / RESETS / 2 + {$random(reset_seed)} % (CYCLES / RESETS);
      repeat (gap_cycles) @(posedge clk);
      #(0.1 + ({$random(reset_seed)} % 58) / 10.0) rst_n = 1'b0;
      #0.01 look("straight after rst_n fell");
      repeat (1 + {$random(reset_seed)} % 4) @(posedge clk);
      #(0.1 + ({$random(reset_seed)} % 58) / 10.0) rst_n = 1'b1;
    end

    repeat (CYCLES / 4) @(posedge clk);
    #1;
    if (looks < CYCLES) $fatal(1, "only %0d looks at the outputs", looks);
    $display("looks at the outputs: %0d", looks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
