// Reset test of pa_ctrl: no output may be unknown once TEST_EN has been low

`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 40.0;

  // every register and input starts unknown, as at power-up
  reg EN;
  reg TEST_EN;
  reg TCK;
  reg clock_running;
  reg decide_low;
  reg decide_high;

  wire PA_EN, STROBE, ASEL, DSEL, DATA;
  wire LOW, HIGH;

  integer power_up_case;
  integer seed = 11;
  integer checks = 0;
  integer unknowns = 0;

  pa_ctrl dut (
    .EN(EN), .TEST_EN(TEST_EN), .TCK(TCK), .LOW(LOW), .HIGH(HIGH),
    .PA_EN(PA_EN), .STROBE(STROBE), .ASEL(ASEL), .DSEL(DSEL), .DATA(DATA)
  );

  // The comparator's latches hold an unknown state until their first strobe.
  reg held_low;
  reg held_high;
  always @(posedge STROBE) begin
    held_low <= #3 decide_low;
    held_high <= #3 decide_high;
  end
  assign LOW = PA_EN & held_low;
  assign HIGH = PA_EN & held_high;

  task check;
    integer index;
    reg [4:0] outputs;
    begin
      outputs = {PA_EN, STROBE, ASEL, DSEL, DATA};
      checks = checks + 1;
      for (index = 0; index < 5; index = index + 1)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
          unknowns = unknowns + 1;
          if (unknowns <= 10)
            $display("unknown output at %t: PA_EN STROBE ASEL DSEL DATA = %b", $time, outputs);
        end
    end
  endtask

  task sample(input low_half);
    check;
  endtask

  `include "tck_period.svh"

  task run(input next_en, input next_test_en, input integer count);
    integer index;
    begin
      for (index = 0; index < count; index = index + 1)
        period(next_en, next_test_en);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);
    if (!$value$plusargs("case=%d", power_up_case)) begin
      $display("no power-up case given");
      $finish;
    end

    // Power-up in power-down or transmit, TCK running or stopped. TEST_EN
    // must be low while the supplies ramp, so self-test and DC test are only
    // entered afterwards.
    #5;
    EN = power_up_case[0];
    TEST_EN = 1'b0;
    TCK = 1'b0;
    clock_running = power_up_case[1];
    #5;
    run(power_up_case[0], 0, 4);

    // every mode, with TCK as it came up
    run(1, 1, 3);
    run(0, 1, 22);
    clock_running = 1'b1;
    run(0, 1, 18 + 8 * 3);
    run(0, 0, 3);
    run(0, 1, 18 + 8 * 2);
    run(1, 1, 4);
    run(0, 1, 18 + 8 * 2);
    clock_running = 1'b0;
    run(1, 0, 3);
    run(0, 1, 3);
    clock_running = 1'b1;
    run(0, 1, 18 + 8 * 2);
    run(0, 0, 2);

    $display("case = %0d", power_up_case);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
