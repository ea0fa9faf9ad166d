// Self-checking testbench of snip_ctrl, for the RTL and the gate-level netlist

`timescale 1ns / 10ps

module tb_snip_ctrl;

  localparam real HALF_PERIOD = 25.0;
  localparam integer RANDOM_CYCLES = 4000;

  // Inputs start unknown and are driven at time zero, so the reset sees a
  // real falling edge as it would from a bench.
  logic clk = 1'b0;
  logic en;
  logic regulate;
  logic above;
  wire  run;

  // reference model state
  logic expected = 1'b0;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;
  integer seed = 20261224;
  integer cycle;

  snip_ctrl dut (
      .clk(clk),
      .en(en),
      .regulate(regulate),
      .above(above),
      .run(run)
  );

  always #(HALF_PERIOD) clk = !clk;

  // The model follows the controller's definition cycle by cycle: cleared
  // while en is low, otherwise the next run is 1 unless regulation is on and
  // the output is above the trip point.
  always @(posedge clk) begin
    if (en === 1'b1) expected <= (regulate === 1'b1 && above === 1'b1) ? 1'b0 : 1'b1;
  end
  always @(en) begin
    if (en !== 1'b1) expected = 1'b0;
  end

  task automatic check_known(input string where);
    if ($isunknown(run)) begin
      unknown_outputs = unknown_outputs + 1;
      if (unknown_outputs <= 20) $display("unknown run=%b at %t (%s)", run, $time, where);
    end
  endtask

  task automatic check(input string where);
    check_known(where);
    checks = checks + 1;
    if (run !== expected) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("mismatch at %t (%s): en=%b reg=%b above=%b run=%b expected=%b",
                 $time, where, en, regulate, above, run, expected);
    end
  endtask

  // Inputs change 5 ns after the falling edge, far from the sampling edge.
  // The output is checked after each rising edge and after each input change.
  task automatic step(input logic next_en, input logic next_regulate, input logic next_above,
                      input string where);
    @(negedge clk);
    #5;
    en = next_en;
    regulate = next_regulate;
    above = next_above;
    #1;
    check(where);
    @(posedge clk);
    #2;
    check(where);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset test: en held low, then released with every input known
    en = 1'b0;
    regulate = 1'b1;
    above = 1'b0;
    #1;
    check("reset at start");
    repeat (3) step(1'b0, 1'b1, 1'b0, "reset");
    step(1'b1, 1'b1, 1'b0, "reset release");
    repeat (4) step(1'b1, 1'b1, 1'b1, "after release");

    // regulation off: the pump runs every cycle whatever above says
    for (cycle = 0; cycle < 16; cycle = cycle + 1) step(1'b1, 1'b0, cycle[0] ^ cycle[2], "reg low");

    // regulation on, above toggling every cycle and then in pairs
    for (cycle = 0; cycle < 16; cycle = cycle + 1) step(1'b1, 1'b1, cycle[0], "above toggling");
    for (cycle = 0; cycle < 16; cycle = cycle + 1) step(1'b1, 1'b1, cycle[1], "above in pairs");

    // en falling in mid-cycle clears run at once
    step(1'b1, 1'b1, 1'b0, "before mid-cycle reset");
    @(posedge clk);
    #12;
    en = 1'b0;
    #1;
    check("mid-cycle reset");
    @(posedge clk);
    #2;
    check("held in reset");
    step(1'b1, 1'b0, 1'b1, "release into reg low");
    step(1'b1, 1'b0, 1'b1, "reg low after release");

    // fixed-seed random sequence, en mostly high and reg changing rarely
    for (cycle = 0; cycle < RANDOM_CYCLES; cycle = cycle + 1)
      step(($random(seed) & 15) != 0, ($random(seed) & 7) != 0 ? regulate : !regulate,
           $random(seed) & 1, "random");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
