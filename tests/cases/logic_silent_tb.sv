// Testbench that prints no figure

`timescale 1ns / 1ps

module logic_silent_tb;
  initial begin
    $display("running");
    $finish;
  end
endmodule
