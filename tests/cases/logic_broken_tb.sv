// Testbench that does not compile

module logic_broken_tb;
  initial begin
    $display("running")
  end
endmodule
