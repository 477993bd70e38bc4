`timescale 1ns / 1ps

// ngspice d_cosim top around tsense_ctrl, simulation only
module tsense_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine,
    input  logic        test,
    input  logic        pd,
    input  logic        cmp_pt,
    input  logic        cmp_ct,
    output logic        rst,
    output logic        ref_pt,
    output logic        ref_ct,
    output logic        meas,
    output logic        swap,
    output logic        busy,
    output logic        done,
    output logic        err,
    output logic        valid,
    output logic [9:0]  count,
    output logic [15:0] data
);

  // d_cosim passes an input on only when it changes, so an rst_n held low
  // from time zero never gives the flops the falling edge that an
  // asynchronous reset acts on. A 1 ps pulse at the start stands in for it.
  logic power_on_reset = 1'b0;

  initial begin
    #0.001 power_on_reset = 1'b1;
    #0.001 power_on_reset = 1'b0;
  end

  tsense_ctrl controller (
      .clk,
      .rst_n(rst_n & ~power_on_reset),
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

endmodule
