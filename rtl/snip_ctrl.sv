// Pulse-skip controller of the charge pump. On every rising edge of the
// pump clock it registers whether the next cycle may run: with regulation on,
// the pump runs only while the comparator reports the output below the trip
// point, and with regulation off it runs every cycle. Pulling en low clears
// run at once, which parks the clock generator.
//
// The mode pin is named regulate because reg is a SystemVerilog keyword. The
// SPICE subcircuit keeps the name reg.

module snip_ctrl (
    input  logic clk,
    input  logic en,
    input  logic regulate,
    input  logic above,
    output logic run
);

  // run comes straight from a flop so that the clock gate never sees a glitch
  always_ff @(posedge clk or negedge en) begin
    if (!en) run <= 1'b0;
    else     run <= !(regulate && above);
  end

endmodule
