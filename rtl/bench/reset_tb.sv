// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

  logic clk, rst_n, start, uv, ov;
  logic tload, busy, done, pass;
  integer unknowns, checks;

  test_sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .uv   (uv),
      .ov   (ov),
      .tload(tload),
      .busy (busy),
      .done (done),
      .pass (pass)
  );

  // Print the outputs and count those that are not 0 or 1
  task automatic check(input string phase);
    logic [3:0] outputs;
    outputs = {tload, busy, done, pass};
    checks = checks + 1;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(outputs[bit_index])) unknowns = unknowns + 1;
    $display("check %s tload=%b busy=%b done=%b pass=%b", phase, tload, busy, done, pass);
  endtask

  task automatic cycle(input int count);
    repeat (count) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
  endtask

  initial begin
    unknowns = 0;
    checks = 0;

    // assert reset with every input unknown
    {clk, rst_n, start, uv, ov} = 5'bxxxxx;
    #5 rst_n = 1'b0;
    #5 check("x_inputs");

    // clock the unknown data inputs while reset is held
    clk = 1'b0;
    cycle(4);
    check("x_data_clocked");

    // make the inputs known while reset is held
    {start, uv, ov} = 3'b000;
    cycle(4);
    check("known_asserted");

    // release reset with known inputs and idle
    #5 rst_n = 1'b1;
    #5 check("known_released");
    cycle(8);
    check("known_idle");

    // run a test, then reset it half way through
    start = 1'b1;
    cycle(4);
    start = 1'b0;
    cycle(20);
    check("known_running");
    #5 rst_n = 1'b0;
    #5 check("known_reset_in_run");
    cycle(2);
    #5 rst_n = 1'b1;
    cycle(4);
    check("known_after_run_reset");

    // start again, then reset the run with every input unknown
    start = 1'b1;
    cycle(4);
    start = 1'b0;
    cycle(40);
    check("known_running_again");
    {start, uv, ov} = 3'bxxx;
    #5 rst_n = 1'b0;
    clk = 1'bx;
    #5 check("x_reset_in_run");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
