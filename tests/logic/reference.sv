// Behavioural reference of pa_ctrl, written from the mode table and frame rules

`timescale 1ns / 1ps

module pa_ctrl_reference (
  input  wire EN,
  input  wire TEST_EN,
  input  wire TCK,
  input  wire decide_low,
  input  wire decide_high,
  output wire PA_EN,
  output wire STROBE,
  output wire ASEL,
  output wire DSEL,
  output reg  DATA,
  output integer frames,
  output integer bit_in_frame,
  output reg  [1:0] payload
);

  // The comparator is part of the reference, so the expected frame comes from
  // what the comparator was given at the reference's own strobe.
  localparam integer START_EDGE = 18;

  wire self_test = TEST_EN && !EN;
  integer edges = 0;
  reg kept_on = 1'b0;
  reg strobe_bit = 1'b0;

  initial begin
    DATA = 1'b0;
    frames = 0;
    bit_in_frame = -1;
    payload = 2'b00;
  end

  function automatic frame_bit(input [1:0] sampled, input integer position);
    reg low, high, pass, parity;
    integer ones;
    begin
      low = sampled[1];
      high = sampled[0];
      pass = !low && !high;
      ones = 3 + low + high + pass;
      parity = (ones % 2 == 0);
      case (position)
        0, 1, 2: frame_bit = 1'b1;
        3:       frame_bit = 1'b0;
        4:       frame_bit = low;
        5:       frame_bit = high;
        6:       frame_bit = pass;
        default: frame_bit = parity;
      endcase
    end
  endfunction

  // amplifier kept on in the test modes after one TCK edge
  always @(negedge TEST_EN) kept_on = 1'b0;
  always @(posedge TCK) if (TEST_EN) kept_on = 1'b1;

  // outside self-test the sequencer is held at its start
  always @(self_test)
    if (!self_test) begin
      edges = 0;
      strobe_bit = 1'b0;
      DATA = 1'b0;
      bit_in_frame = -1;
    end

  always @(posedge TCK)
    if (self_test) begin
      edges = edges + 1;
      if (edges >= START_EDGE) begin
        bit_in_frame = (edges - START_EDGE) % 8;
        strobe_bit = (bit_in_frame == 0);
        if (strobe_bit) begin
          payload = {decide_low, decide_high};
          frames = frames + 1;
        end
        DATA = frame_bit(payload, bit_in_frame);
      end
    end

  assign PA_EN  = EN || kept_on;
  assign ASEL   = EN && TEST_EN;
  assign DSEL   = self_test;
  assign STROBE = (EN && TEST_EN && TCK) || strobe_bit;

endmodule
