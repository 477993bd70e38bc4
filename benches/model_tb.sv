`timescale 1ns / 1fs

// Readings of the sensor model with its parameters from the block runs (set with iverilog -P)
module model_tb #(
    parameter real VDDA = 1.5,
    parameter real I_PT = 50e-9,
    parameter real I_CT = 50e-9,
    parameter real I_REF = 100e-9,
    parameter real C_PT = 4e-12,
    parameter real C_CT = 4e-12,
    parameter real C_REF = 8e-12,
    parameter real SLOPE_SLOW = 11.1e3,
    parameter real SLOPE_FAST = 13.9e3,
    parameter real DELAY_PT0_SLOW = 500e-9,
    parameter real DELAY_PT0_FAST = 500e-9,
    parameter real DELAY_PT1_SLOW = 500e-9,
    parameter real DELAY_PT1_FAST = 500e-9,
    parameter real DELAY_CT0_SLOW = 500e-9,
    parameter real DELAY_CT0_FAST = 500e-9,
    parameter real DELAY_CT1_SLOW = 500e-9,
    parameter real DELAY_CT1_FAST = 500e-9,
    parameter real START_PT = 0.0,
    parameter real START_CT = 0.0,
    parameter real START_REF = 0.0,
    parameter real NOISE_CMP = 0.0,
    parameter real NOISE_I = 0.0,
    parameter integer SEED = 1,
    parameter real FREQ = 4e6,
    parameter real JITTER = 0.0,
    parameter integer CLOCK_SEED = 1,
    parameter integer FINE = 0,
    parameter integer TEST = 0,
    parameter integer READINGS = 1
);

  logic clk, rst_n, start, fine;
  logic busy, done, valid, err;
  logic [9:0] count;
  logic [15:0] data;

  tsense_model_clock #(
      .FREQ(FREQ),
      .JITTER(JITTER),
      .SEED(CLOCK_SEED)
  ) clock (
      .clk
  );

  tsense_model #(
      .VDDA(VDDA), .I_PT(I_PT), .I_CT(I_CT), .I_REF(I_REF),
      .C_PT(C_PT), .C_CT(C_CT), .C_REF(C_REF),
      .SLOPE_SLOW(SLOPE_SLOW), .SLOPE_FAST(SLOPE_FAST),
      .DELAY_PT0_SLOW(DELAY_PT0_SLOW), .DELAY_PT0_FAST(DELAY_PT0_FAST),
      .DELAY_PT1_SLOW(DELAY_PT1_SLOW), .DELAY_PT1_FAST(DELAY_PT1_FAST),
      .DELAY_CT0_SLOW(DELAY_CT0_SLOW), .DELAY_CT0_FAST(DELAY_CT0_FAST),
      .DELAY_CT1_SLOW(DELAY_CT1_SLOW), .DELAY_CT1_FAST(DELAY_CT1_FAST),
      .START_PT(START_PT), .START_CT(START_CT), .START_REF(START_REF),
      .NOISE_CMP(NOISE_CMP), .NOISE_I(NOISE_I), .SEED(SEED)
  ) dut (
      .clk, .rst_n, .start, .fine, .busy, .done, .valid, .err, .count, .data, .pd(1'b0), .test(TEST != 0)
  );

  // one line a conversion, once its count is out
  integer conversion = 0;
  logic measured = 1'b0;
  real meas_ns, pt_ns, ct_ns;

  always @(posedge dut.meas) begin
    measured = 1'b1;
    meas_ns = $realtime;
    pt_ns = -1.0;
    ct_ns = -1.0;
  end

  always @(dut.cmp_pt) if (dut.meas && pt_ns < 0.0) pt_ns = $realtime - meas_ns;
  always @(dut.cmp_ct) if (dut.meas && ct_ns < 0.0) ct_ns = $realtime - meas_ns;

  always @(negedge dut.meas) if (measured) begin
    measured = 1'b0;
    @(negedge clk);
    conversion = conversion + 1;
    $display("model: conversion %0d swap %0d count %0d edge_pt %.6f edge_ct %.6f",
             conversion, dut.swap, $signed(count), pt_ns, ct_ns);
  end

  // readings, each started once the previous one is done
  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    fine = (FINE != 0);
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    for (int reading = 1; reading <= READINGS; reading++) begin
      repeat (2) @(negedge clk);
      start = 1'b1;
      @(posedge done);
      repeat (2) @(negedge clk);
      $display("model: reading %0d data %0d valid %0d err %0d", reading, $signed(data),
               valid, err);
      start = 1'b0;
    end
    $finish;
  end

endmodule
