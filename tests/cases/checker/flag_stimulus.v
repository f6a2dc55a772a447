// Drives the flag monitor with one made-up FLAG dip around an optional ARM rise.
`timescale 1ns/1ps
module flag_stimulus;

  reg CLK = 1'b0;
  reg ARM = 1'b0;
  reg FLAG = 1'b1;
  integer arm;
  integer dip_ps;
  integer dip_before_arm;
  integer unknown;

  flag_monitor monitor (.CLK(CLK), .ARM(ARM), .FLAG(FLAG));

  always #0.5 CLK = ~CLK;

  initial begin
    if (!$value$plusargs("arm=%d", arm)) arm = 1;
    if (!$value$plusargs("dip_ps=%d", dip_ps)) dip_ps = 0;
    if (!$value$plusargs("dip_before_arm=%d", dip_before_arm)) dip_before_arm = 0;
    if (!$value$plusargs("unknown=%d", unknown)) unknown = 0;

    // DIP BEFORE ARMING
    #2.25;
    if (dip_before_arm) begin
      FLAG = 1'b0;
      #(dip_ps / 1000.0) FLAG = 1'b1;
    end

    // ARM
    #3;
    if (arm) ARM = 1'b1;

    // DIP OR UNKNOWN AFTER ARMING
    #2;
    if (!dip_before_arm && dip_ps > 0) begin
      FLAG = 1'b0;
      #(dip_ps / 1000.0) FLAG = 1'b1;
    end
    if (unknown) begin
      FLAG = 1'bx;
      #0.2 FLAG = 1'b1;
    end

    #4 monitor.report;
    $finish;
  end

endmodule
