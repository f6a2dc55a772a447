// Runs the checker block at one clock period and reports its error flag.
`timescale 1ns/1ps
module checker_tb;

  reg CLK = 1'b0;
  reg ARM = 1'b0;
  wire FLAG;
  real period;
  integer arm_cycles;
  integer check_cycles;
  integer cycle;
  reg [8*1024-1:0] sdf_file;

  checker_block dut (.CLK(CLK), .ARM(ARM), .FLAG(FLAG));
  flag_monitor monitor (.CLK(CLK), .ARM(ARM), .FLAG(FLAG));

  // SETTINGS
  initial begin
    if (!$value$plusargs("period=%f", period) || period <= 0.0) begin
      $display("error = no +period in ns");
      $finish;
    end
    if (!$value$plusargs("arm_cycles=%d", arm_cycles))
      arm_cycles = 8;
    if (!$value$plusargs("check_cycles=%d", check_cycles))
      check_cycles = 80;
    if ($value$plusargs("sdf=%s", sdf_file))
      $sdf_annotate(sdf_file, dut);
    $display("period_ns = %0.4f", period);
  end

  // CLOCK
  initial begin
    #1;
    forever #(period / 2.0) CLK = ~CLK;
  end

  // ARM AND STOP
  // ARM rises on a falling edge, half a period clear of the flops' recovery check.
  initial begin
    #1;
    for (cycle = 0; cycle < arm_cycles; cycle = cycle + 1)
      @(posedge CLK);
    @(negedge CLK);
    ARM = 1'b1;
    for (cycle = 0; cycle < check_cycles; cycle = cycle + 1)
      @(posedge CLK);
    @(negedge CLK);
    monitor.report;
    $finish;
  end

endmodule
