// Self-checking testbench of pa_ctrl against its behavioural reference

`timescale 1ns / 1ps

module tb_logic;

  // A slow TCK leaves room for the unit delays of the netlist's cell models.
  localparam real PERIOD = 40.0;
  localparam integer STREAM_LENGTH = 8192;
  localparam integer SEED = 7;

  // inputs unknown until the supplies are up, as at power-up
  reg EN;
  reg TEST_EN;
  reg TCK;
  reg decide_low;
  reg decide_high;
  reg clock_running = 1'b0;

  wire PA_EN, STROBE, ASEL, DSEL, DATA;
  wire LOW, HIGH;
  wire ref_pa_en, ref_strobe, ref_asel, ref_dsel, ref_data;
  integer ref_frames, ref_bit;
  wire [1:0] ref_payload;

  integer seed = SEED;
  integer failures = 0;
  integer checks = 0;
  integer decoded = 0;
  integer decoder_failures = 0;
  integer sessions = 0;
  integer seen_payloads [0:3];

  pa_ctrl dut (
    .EN(EN), .TEST_EN(TEST_EN), .TCK(TCK), .LOW(LOW), .HIGH(HIGH),
    .PA_EN(PA_EN), .STROBE(STROBE), .ASEL(ASEL), .DSEL(DSEL), .DATA(DATA)
  );

  pa_ctrl_reference reference (
    .EN(EN), .TEST_EN(TEST_EN), .TCK(TCK),
    .decide_low(decide_low), .decide_high(decide_high),
    .PA_EN(ref_pa_en), .STROBE(ref_strobe), .ASEL(ref_asel), .DSEL(ref_dsel), .DATA(ref_data),
    .frames(ref_frames), .bit_in_frame(ref_bit), .payload(ref_payload)
  );

  // comparator: samples on STROBE's rising edge, holds, outputs low while disabled
  reg held_low = 1'b0;
  reg held_high = 1'b0;
  always @(posedge STROBE) begin
    held_low <= #3 decide_low;
    held_high <= #3 decide_high;
  end
  assign LOW = PA_EN & held_low;
  assign HIGH = PA_EN & held_high;

  // DATA as the tester reads it, one bit before each rising TCK edge in self-test
  reg stream [0:STREAM_LENGTH-1];
  reg frame_start [0:STREAM_LENGTH-1];
  reg [1:0] truth [0:STREAM_LENGTH-1];
  integer stream_length = 0;

  // compare every output with the reference
  task compare;
    begin
      checks = checks + 1;
      if ({PA_EN, STROBE, ASEL, DSEL, DATA} !== {ref_pa_en, ref_strobe, ref_asel, ref_dsel, ref_data}) begin
        failures = failures + 1;
        if (failures <= 10)
          $display("mismatch at %t: EN %b TEST_EN %b TCK %b, pa_ctrl %b%b%b%b%b, reference %b%b%b%b%b",
                   $time, EN, TEST_EN, TCK, PA_EN, STROBE, ASEL, DSEL, DATA,
                   ref_pa_en, ref_strobe, ref_asel, ref_dsel, ref_data);
      end
    end
  endtask

  function automatic legal(input integer at);
    reg low, high, pass, parity;
    begin
      low = stream[at + 4];
      high = stream[at + 5];
      pass = stream[at + 6];
      parity = stream[at + 7];
      legal = stream[at] && stream[at + 1] && stream[at + 2] && !stream[at + 3]
              && (pass == (!low && !high))
              && ((3 + low + high + pass + parity) % 2 == 1);
    end
  endfunction

  // Tester's decoder: start listening at every bit of the session, lock on
  // the first legal frame and read frames until the stream ends.
  task decode_session;
    integer start, at, locked, complete;
    begin
      for (start = 0; start + 16 <= stream_length; start = start + 1) begin
        locked = -1;
        for (at = start; at + 8 <= stream_length && locked < 0; at = at + 1)
          if (legal(at)) locked = at;

        // a whole frame after the start must be found
        complete = 0;
        for (at = start; at + 8 <= stream_length; at = at + 1)
          if (frame_start[at]) complete = 1;
        if (locked < 0) begin
          if (complete) decoder_failures = decoder_failures + 1;
        end else begin
          for (at = locked; at + 8 <= stream_length; at = at + 8) begin
            decoded = decoded + 1;
            if (!frame_start[at] || !legal(at) || {stream[at + 4], stream[at + 5]} !== truth[at]) begin
              decoder_failures = decoder_failures + 1;
              if (decoder_failures <= 10)
                $display("decoder wrong at bit %0d of session %0d (start %0d)", at, sessions, start);
            end
          end
        end
      end
      stream_length = 0;
    end
  endtask

  // Record the bit on DATA, then let the reference's next edge tell where
  // it sits. The reference moves on the same edge, so its state is read
  // just before it.
  task record_bit;
    begin
      if (TEST_EN && !EN && clock_running && stream_length < STREAM_LENGTH) begin
        stream[stream_length] = DATA;
        frame_start[stream_length] = (ref_bit == 0);
        truth[stream_length] = ref_payload;
        stream_length = stream_length + 1;
      end
    end
  endtask

  // checks just before each TCK edge; the stream is read while TCK is low
  task sample(input low_half);
    begin
      compare;
      if (low_half) record_bit;
    end
  endtask

  `include "tck_period.svh"

  // mode changes seen, from {EN, TEST_EN} to {EN, TEST_EN}
  integer changes [0:15];

  task run(input next_en, input next_test_en, input integer count);
    integer index;
    begin
      if ({EN, TEST_EN} !== {next_en, next_test_en})
        changes[{EN, TEST_EN, next_en, next_test_en}] = changes[{EN, TEST_EN, next_en, next_test_en}] + 1;
      if (TEST_EN && !EN && !(next_test_en && !next_en)) begin
        sessions = sessions + 1;
        decode_session;
      end
      for (index = 0; index < count; index = index + 1)
        period(next_en, next_test_en);
    end
  endtask

  always @(posedge ref_strobe)
    if (!(EN && TEST_EN)) seen_payloads[{decide_low, decide_high}] = seen_payloads[{decide_low, decide_high}] + 1;

  integer step, mode, length;
  initial begin
    $timeformat(-9, 1, " ns", 12);
    for (step = 0; step < 4; step = step + 1) seen_payloads[step] = 0;
    for (step = 0; step < 16; step = step + 1) changes[step] = 0;
    #1;
    {EN, TEST_EN, TCK, decide_low, decide_high} = 5'b00000;
    #1;

    // power-down and transmit, TCK running and stopped
    clock_running = 1'b1;
    run(0, 0, 20);
    clock_running = 1'b0;
    run(0, 0, 5);
    run(1, 0, 5);
    clock_running = 1'b1;
    run(1, 0, 20);

    // DC test: STROBE follows TCK
    run(1, 1, 20);
    clock_running = 1'b0;
    run(1, 1, 5);
    clock_running = 1'b1;

    // DC test to self-test, several frames
    run(0, 1, 18 + 8 * 40);

    // TCK stopped inside a frame, then running again
    run(0, 1, 3);
    clock_running = 1'b0;
    run(0, 1, 7);
    clock_running = 1'b1;
    run(0, 1, 8 * 6);

    // back to DC test and into self-test again
    run(1, 1, 12);
    run(0, 1, 18 + 8 * 4);

    // power-down in the middle of a frame, then self-test from power-down
    run(0, 0, 10);
    run(0, 1, 18 + 8 * 12 + 5);

    // self-test entered with TCK stopped
    run(0, 0, 4);
    clock_running = 1'b0;
    run(0, 1, 6);
    clock_running = 1'b1;
    run(0, 1, 18 + 8 * 6);

    // self-test to transmit and back
    run(1, 0, 10);
    run(0, 1, 18 + 8 * 3);
    run(1, 0, 6);

    // random walk over the four modes, TCK running or stopped
    for (step = 0; step < 300; step = step + 1) begin
      mode = $unsigned($random(seed)) % 4;
      length = 1 + $unsigned($random(seed)) % 60;
      clock_running = ($unsigned($random(seed)) % 5) != 0;
      run(mode[0], mode[1], length);
    end
    clock_running = 1'b1;
    run(0, 1, 18 + 8 * 10);
    run(0, 0, 4);

    // every LOW and HIGH pair must have been shifted out
    for (step = 0; step < 4; step = step + 1)
      if (seen_payloads[step] < 10) begin
        $display("LOW HIGH %b%b sampled only %0d times in self-test", step[1], step[0], seen_payloads[step]);
        failures = failures + 1;
      end
    // every change between two modes, in both directions
    for (step = 0; step < 16; step = step + 1)
      if (step[3:2] != step[1:0] && changes[step] == 0) begin
        $display("no change from EN TEST_EN %b%b to %b%b", step[3], step[2], step[1], step[0]);
        failures = failures + 1;
      end
    if (decoded < 1000) begin
      $display("only %0d frames decoded", decoded);
      failures = failures + 1;
    end

    $display("checks = %0d", checks);
    $display("frames = %0d", ref_frames);
    $display("sessions = %0d", sessions);
    $display("decoded = %0d", decoded);
    $display("decoder_failures = %0d", decoder_failures);
    $display("compare_failures = %0d", failures);
    $display("failures = %0d", failures + decoder_failures);
    $finish;
  end

endmodule
