// One TCK period: EN may change a quarter period after the rising edge and
// TEST_EN a quarter period after the falling edge, while TCK is low. The
// including testbench defines sample(), run just before each TCK edge.
task period(input next_en, input next_test_en);
  begin
    if (clock_running) TCK = 1'b1;
    #(PERIOD / 4);
    EN = next_en;
    #(PERIOD / 4 - 1);
    sample(1'b0);
    #1;
    TCK = 1'b0;
    #(PERIOD / 8);
    decide_low = $random(seed);
    decide_high = $random(seed);
    #(PERIOD / 8);
    TEST_EN = next_test_en;
    #(PERIOD / 4 - 1);
    sample(1'b1);
    #1;
  end
endtask
