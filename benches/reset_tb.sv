`timescale 1ns / 1ps

// Reset test of tsense_ctrl, counting unknown output bits after each reset
module reset_tb;

  localparam real Period = 250.0;

  logic clk, rst_n, start, fine, test, pd, cmp_pt, cmp_ct;
  logic rst, ref_pt, ref_ct, meas, swap, busy, done, valid, err;
  logic [9:0] count;
  logic [15:0] data;

  tsense_ctrl dut (
      .clk,
      .rst_n,
      .start,
      .fine,
      .test,
      .pd,
      .cmp_pt,
      .cmp_ct,
      .rst,
      .ref_pt,
      .ref_ct,
      .meas,
      .swap,
      .busy,
      .done,
      .valid,
      .err,
      .count,
      .data
  );

  // clock, unknown until it starts
  logic clock_on = 1'b0;

  initial begin
    clk = 1'bx;
    wait (clock_on);
    forever begin
      clk = 1'b0;
      #(Period / 2.0);
      clk = 1'b1;
      #(Period / 2.0);
    end
  end

  // Comparator stand-ins fire 120 and 135 cycles into the measure phase.
  // They switch on the falling clock edge, away from the sampling edge.
  logic comparators_on = 1'b0;
  integer meas_cycles = 0;

  always @(negedge clk) begin
    meas_cycles = meas ? meas_cycles + 1 : 0;
    if (comparators_on) begin
      cmp_pt = swap ^ (meas_cycles > 120);
      cmp_ct = swap ^ (meas_cycles > 135);
    end
  end

  // unknown bits of every output
  integer unknown_outputs = 0;

  function automatic integer unknown_bits();
    logic [34:0] outputs;
    integer n;
    outputs = {rst, ref_pt, ref_ct, meas, swap, busy, done, valid, err, count, data};
    n = 0;
    for (int i = 0; i < $bits(outputs); i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check(input string when);
    integer n;
    n = unknown_bits();
    if (n != 0) $display("reset test: %0d output bits unknown %s", n, when);
    unknown_outputs += n;
  endtask

  // rst_n pulled low between clock edges, checked while low and after release
  task automatic pulse_reset(input string when);
    #(Period * 0.3);
    rst_n = 1'b0;
    #1 check({"at reset in ", when});
    repeat (3) @(posedge clk);
    #(Period * 0.1) check({"with reset held in ", when});
    #(Period * 0.3) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check({"after reset in ", when});
  endtask

  task automatic start_reading(input logic fine_mode, input logic test_mode = 1'b0);
    @(negedge clk);
    fine = fine_mode;
    test = test_mode;
    start = 1'b1;
    wait (busy);
    @(negedge clk) start = 1'b0;
  endtask

  initial begin
    rst_n = 1'bx;
    start = 1'bx;
    fine = 1'bx;
    test = 1'bx;
    pd = 1'bx;
    cmp_pt = 1'bx;
    cmp_ct = 1'bx;

    // power-up: inputs unknown, clock running, then reset
    #300 clock_on = 1'b1;
    repeat (4) @(posedge clk);
    if (unknown_bits() == 0) begin
      $display("reset test: outputs known before the first reset, the test sees no X");
      $finish;
    end
    // pd drives rst without the clock, so it is known with the reset
    #(Period * 0.3) rst_n = 1'b0;
    pd = 1'b0;
    #1 check("at the first reset");
    repeat (3) @(posedge clk);
    #1 check("with the first reset held");
    start = 1'b0;
    fine = 1'b0;
    test = 1'b0;
    comparators_on = 1'b1;
    #(Period * 0.3) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check("after the first reset");

    // idle
    repeat (5) @(posedge clk);
    pulse_reset("idle");

    // each phase of a fast-mode reading
    start_reading(1'b0);
    wait (rst);
    repeat (5) @(posedge clk);
    pulse_reset("the reset phase");

    start_reading(1'b0);
    wait (ref_pt);
    repeat (40) @(posedge clk);
    pulse_reset("the reference phase");

    start_reading(1'b0);
    wait (meas);
    repeat (125) @(posedge clk);
    pulse_reset("the measure phase, one edge seen");

    // second conversion, swap set
    start_reading(1'b0);
    wait (meas);
    wait (!meas);
    wait (meas);
    repeat (10) @(posedge clk);
    pulse_reset("the measure phase with swap set");

    // start held high through a reset, then through a whole reading
    @(negedge clk) start = 1'b1;
    repeat (30) @(posedge clk);
    pulse_reset("a reading with start high");
    wait (done);
    repeat (3) @(posedge clk);
    pulse_reset("done with start high");
    start = 1'b0;

    // fine mode, after its third conversion
    start_reading(1'b1);
    repeat (3) @(negedge meas);
    pulse_reset("a fine-mode reading");

    // self-test, in a known-answer and in an ordinary conversion
    start_reading(1'b0, 1'b1);
    repeat (2) @(negedge meas);
    pulse_reset("a known-answer conversion");
    start_reading(1'b0, 1'b1);
    repeat (5) @(negedge meas);
    pulse_reset("the ordinary part of a self-test");
    test = 1'b0;

    // power-down in a reading, then in the wake-up with a start waiting
    start_reading(1'b0);
    wait (ref_pt);
    repeat (20) @(posedge clk);
    @(negedge clk) pd = 1'b1;
    repeat (10) @(posedge clk);
    #1 check("in power-down");
    pulse_reset("power-down");
    pd = 1'b0;
    repeat (40) @(posedge clk);
    @(negedge clk) pd = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) pd = 1'b0;
    repeat (20) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (50) @(posedge clk);
    pulse_reset("the wake-up with a start waiting");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #20ms $display("reset test: time limit reached");
    $finish;
  end

endmodule
