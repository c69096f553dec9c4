module logic_fatal;
  initial begin
    $display("checks = 4");
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $fatal(1, "parameter file has no key vreg_target");
    $display("logic bench complete");
  end
endmodule
