// Mode control of the PA and its test port. TCK meets an AND gate with
// TEST_EN and then a clock-gate cell, so a tester clock running in power-down
// or in transmit mode stops at a two-input gate, whose input draws far less
// than the clock-gate cell's own clock pin. In DC test mode the gated clock is
// the comparator strobe. LOW and HIGH are kept for the self-test sequencer.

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

  logic tck_enabled;
  logic test_clock;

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
  assign PA_EN  = EN;
  assign ASEL   = EN & TEST_EN;
  assign DSEL   = ~EN & TEST_EN;
  assign STROBE = EN & test_clock;
  assign DATA   = 1'b0;

endmodule
