// Counts error-flag falls, checked cycles and unknown flag values after arming.
`timescale 1ns/1ps
module flag_monitor #(
  parameter integer MIN_DIP_PS = 10,
  parameter integer ARMED_SAMPLE_PS = 100
) (
  input CLK,
  input ARM,
  input FLAG
);

  integer arm_seen = 0;
  integer armed = 0;
  integer checked_cycles = 0;
  integer flag_falls = 0;
  integer flag_unknown = 0;
  integer low = 0;
  real low_since = 0.0;

  function integer picoseconds(input real span);
    picoseconds = $rtoi(span * 1000.0 + 0.5);
  endfunction

  // ARMING
  always @(posedge ARM) begin
    if (!arm_seen) begin
      arm_seen = 1;
      #(ARMED_SAMPLE_PS / 1000.0);
      armed = (FLAG === 1'b1);
    end
  end

  // CHECKED CYCLES
  // The first rising edge after ARM registers the first comparison.
  always @(posedge CLK)
    if (arm_seen)
      checked_cycles = checked_cycles + 1;

  // FALLS AND UNKNOWNS
  // Count a dip as a fall once it has lasted MIN_DIP_PS, so that a zero-width
  // glitch between two events at one simulation time does not count.
  always @(FLAG) begin
    if (arm_seen) begin
      if (FLAG !== 1'b0 && FLAG !== 1'b1)
        flag_unknown = flag_unknown + 1;
      if (low)
        close_dip;
      if (FLAG === 1'b0) begin
        low = 1;
        low_since = $realtime;
      end
    end
  end

  task close_dip;
    begin
      if (picoseconds($realtime - low_since) >= MIN_DIP_PS)
        flag_falls = flag_falls + 1;
      low = 0;
    end
  endtask

  // REPORT
  task report;
    begin
      if (low)
        close_dip;
      $display("armed = %0d", armed);
      $display("checked_cycles = %0d", checked_cycles);
      $display("flag_falls = %0d", flag_falls);
      $display("flag_unknown = %0d", flag_unknown);
    end
  endtask

endmodule
