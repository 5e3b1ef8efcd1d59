// Mode control of the PA and its self-test sequencer. EN and TEST_EN pick
// power-down, transmit, DC test or self-test, and TCK reaches the registers
// only through an AND gate with TEST_EN and a clock-gate cell. In self-test
// the sequencer leaves reset through two TCK flops, waits 16 TCK with the
// amplifier on, strobes the comparator and shifts the 8-bit frame
// (1110, LOW, HIGH, PASS, odd parity) out on DATA, one frame a strobe.

module pa_ctrl (
  input  logic EN,
  input  logic TEST_EN,
  input  logic TCK,
  input  logic LOW,
  input  logic HIGH,
  output logic PA_EN,
  output logic STROBE,
  output logic ASEL,
  output logic DSEL,
  output logic DATA
);

  localparam logic [4:0] WAIT_LAST   = 5'd15;
  localparam logic [4:0] FRAME_FIRST = 5'd16;
  localparam logic [4:0] FRAME_LAST  = 5'd23;

  logic tck_enabled;
  logic test_clock;
  logic self_test;
  logic [1:0] release_sync;
  logic running;
  logic amplifier_on;
  logic [4:0] step;
  logic in_frame;
  logic [2:0] bit_index;
  logic pass;
  logic parity;
  logic [7:0] frame;
  logic strobe_bit;
  logic data_bit;

  // clock entry and clock gate, kept out of synthesis by explicit instances
  sky130_fd_sc_hd__and2_1 tck_entry (
    .A(TCK),
    .B(TEST_EN),
    .X(tck_enabled)
  );

  sky130_fd_sc_hd__dlclkp_1 tck_gate (
    .CLK (tck_enabled),
    .GATE(TEST_EN),
    .GCLK(test_clock)
  );

  // mode decode
  assign self_test = TEST_EN & ~EN;
  assign ASEL      = EN & TEST_EN;
  assign DSEL      = self_test;

  // Once TCK has ticked in a test mode, PA_EN stays on until TEST_EN falls.
  // A change from DC test to self-test then keeps the detector settled.
  always_ff @(posedge test_clock or negedge TEST_EN)
    if (!TEST_EN) amplifier_on <= 1'b0;
    else          amplifier_on <= 1'b1;

  assign PA_EN = EN | amplifier_on;

  // reset release
  always_ff @(posedge test_clock or negedge self_test)
    if (!self_test) release_sync <= 2'b00;
    else            release_sync <= {release_sync[0], 1'b1};

  assign running = release_sync[1];

  // step counter: wait 0 to 15, frame 16 to 23, the rest back to the wait
  always_ff @(posedge test_clock or negedge running)
    if (!running)                   step <= '0;
    else if (step[4] & step[3])     step <= '0;
    else if (step == FRAME_LAST)    step <= FRAME_FIRST;
    else                            step <= step + 5'd1;

  // frame
  assign pass   = ~LOW & ~HIGH;
  assign parity = LOW ^ HIGH ^ pass;
  assign frame  = {4'b1110, LOW, HIGH, pass, parity};

  // STROBE and the frame's first bit leave on the edge that ends step 15 or
  // 23, so LOW and HIGH are read four edges after the strobe and the next
  // strobe comes one edge after the parity bit has been read.
  assign in_frame  = (step == WAIT_LAST) | (step[4] & ~step[3]);
  assign bit_index = step[2:0] + 3'd1;

  always_ff @(posedge test_clock or negedge running)
    if (!running) begin
      strobe_bit <= 1'b0;
      data_bit   <= 1'b0;
    end else begin
      strobe_bit <= in_frame & (step[2:0] == 3'd7);
      data_bit   <= in_frame & frame[3'd7 - bit_index];
    end

  assign STROBE = (EN & test_clock) | strobe_bit;
  assign DATA   = data_bit;

endmodule
