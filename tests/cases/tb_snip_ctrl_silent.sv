// Deliberate test bug: a testbench that ends without printing its counts.

`timescale 1ns / 10ps

module tb_snip_ctrl;
  initial begin
    #10;
    $finish;
  end
endmodule
