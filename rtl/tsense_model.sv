`timescale 1ns / 1fs

// Timed real-number model of the tsense readout: the controller RTL acting on
// three ideal ramps and two comparators with slope-dependent delay. The node
// voltages are computed at events only (reset, the ends of the reference
// phase, the start of the measure phase), and each comparator edge is
// scheduled as a real delay, so a fine-mode reading takes well under a second.
// Parameters are in SI units. pd holds the ramps as the controller does; the
// analog wake-up transient is not modelled.
module tsense_model #(
    parameter real VDDA = 1.5,
    parameter real I_PT = 50e-9,
    parameter real I_CT = 50e-9,
    parameter real I_REF = 100e-9,
    parameter real C_PT = 4e-12,
    parameter real C_CT = 4e-12,
    parameter real C_REF = 8e-12,

    // comparator delay, measured at two ramp slopes (V/s) in each swap state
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

    // each node's step below VDDA when its reset switch opens
    parameter real START_PT = 0.0,
    parameter real START_CT = 0.0,
    parameter real START_REF = 0.0,

    // NOISE_CMP (V rms at the comparator input) and NOISE_I (relative rms of
    // a ramp's current over one ramp) are estimates from .noise runs of the
    // blocks, because ngspice's devices are silent in a transient.
    parameter real NOISE_CMP = 0.0,
    parameter real NOISE_I = 0.0,
    parameter integer SEED = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine,
    output logic        busy,
    output logic        done,
    output logic        valid,
    output logic        err,
    output logic [9:0]  count,
    output logic [15:0] data,
    input  logic        pd,
    input  logic        test
);

  logic rst, ref_pt, ref_ct, meas, swap;
  wire ref_phase = ref_pt | ref_ct;
  wire cmp_pt, cmp_ct;

  tsense_ctrl controller (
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

  // node voltages at their last event
  real vref, vpt, vct;

  // held V_REF below VDDA, and the times (ns) of the phases and edges; an
  // edge time stays -1 until its comparator fires in this measure phase
  real vref_drop;
  real ref_start_ns, meas_start_ns;
  real pt_edge_ns, ct_edge_ns;

  // this conversion's currents and ramp slopes
  real i_ref, slope_pt, slope_ct;
  real pt_wait_ns, ct_wait_ns;

  logic pt_fired, ct_fired;
  integer ramp;
  integer seed;

  initial begin
    vref = VDDA;
    vpt = VDDA;
    vct = VDDA;
    vref_drop = 0.0;
    ref_start_ns = 0.0;
    meas_start_ns = 0.0;
    pt_edge_ns = -1.0;
    ct_edge_ns = -1.0;
    i_ref = I_REF;
    slope_pt = I_PT / C_PT;
    slope_ct = I_CT / C_CT;
    pt_fired = 1'b0;
    ct_fired = 1'b0;
    ramp = 0;
    seed = SEED;
  end

  // the comparator output rests at swap and flips once its ramp has crossed
  assign cmp_pt = swap ^ pt_fired;
  assign cmp_ct = swap ^ ct_fired;

  // unit Gaussian draw, resolved to 1e-6
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // delay interpolated linearly in the ramp slope
  function automatic real cmp_delay(input real slope, input real slow, input real fast);
    return slow + (fast - slow) * (slope - SLOPE_SLOW) / (SLOPE_FAST - SLOPE_SLOW);
  endfunction

  // time from the start of a ramp to its comparator's output edge, in ns
  function automatic real edge_wait_ns(input real step, input real slope, input real delay);
    real t;
    t = (vref_drop - step) / slope + NOISE_CMP / slope * gauss() + delay;
    return t > 0.0 ? 1.0e9 * t : 0.0;
  endfunction

  // reset: every node at VDDA, each steps down by its injection on release
  always @(posedge rst or negedge rst_n) begin
    pt_fired = 1'b0;
    ct_fired = 1'b0;
    if (rst) begin
      vref = VDDA;
      vpt = VDDA;
      vct = VDDA;
    end
  end

  always @(negedge rst) begin
    vref = VDDA - START_REF;
    vpt = VDDA - START_PT;
    vct = VDDA - START_CT;
  end

  // reference: V_REF falls at I_ref/C_ref for the real length of the phase,
  // so the clock's jitter enters through it. A known-answer conversion has a
  // single sink's switch on, and V_REF falls with that sink's current.
  always @(posedge ref_phase) begin
    ref_start_ns = $realtime;
    // one delta for the other switch to settle
    #0;
    if (ref_pt && !ref_ct) i_ref = I_PT * (1.0 + NOISE_I * gauss());
    else if (ref_ct && !ref_pt) i_ref = I_CT * (1.0 + NOISE_I * gauss());
    else i_ref = I_REF * (1.0 + NOISE_I * gauss());
  end

  task automatic hold_vref();
    vref_drop = START_REF + i_ref * ($realtime - ref_start_ns) * 1.0e-9 / C_REF;
    vref = VDDA - vref_drop;
  endtask

  always @(negedge ref_phase) hold_vref();

  // Each edge waits in its own thread, tagged with its ramp; the sinks leave
  // the capacitors when meas falls, so a crossing still pending then never
  // comes.
  task automatic fire_pt(input integer tag, input real wait_ns);
    #(wait_ns);
    if (tag == ramp) begin
      pt_fired = 1'b1;
      pt_edge_ns = $realtime;
    end
  endtask

  task automatic fire_ct(input integer tag, input real wait_ns);
    #(wait_ns);
    if (tag == ramp) begin
      ct_fired = 1'b1;
      ct_edge_ns = $realtime;
    end
  endtask

  // measure: each ramp falls from its start at I/C and its comparator fires
  // one delay after the crossing. meas can rise a delta before the reference
  // switches fall, so we hold the drop here as well.
  always @(posedge meas) begin
    hold_vref();
    meas_start_ns = $realtime;
    pt_edge_ns = -1.0;
    ct_edge_ns = -1.0;
    slope_pt = I_PT * (1.0 + NOISE_I * gauss()) / C_PT;
    slope_ct = I_CT * (1.0 + NOISE_I * gauss()) / C_CT;
    pt_wait_ns = edge_wait_ns(START_PT, slope_pt,
        swap ? cmp_delay(slope_pt, DELAY_PT1_SLOW, DELAY_PT1_FAST)
             : cmp_delay(slope_pt, DELAY_PT0_SLOW, DELAY_PT0_FAST));
    ct_wait_ns = edge_wait_ns(START_CT, slope_ct,
        swap ? cmp_delay(slope_ct, DELAY_CT1_SLOW, DELAY_CT1_FAST)
             : cmp_delay(slope_ct, DELAY_CT0_SLOW, DELAY_CT0_FAST));
    ramp = ramp + 1;
    fork
      fire_pt(ramp, pt_wait_ns);
      fire_ct(ramp, ct_wait_ns);
    join_none
  end

  always @(negedge meas) begin
    ramp = ramp + 1;
    vpt = VDDA - START_PT - slope_pt * ($realtime - meas_start_ns) * 1.0e-9;
    vct = VDDA - START_CT - slope_ct * ($realtime - meas_start_ns) * 1.0e-9;
  end

endmodule

// Conversion clock with white period jitter: every period is drawn from a
// normal distribution of standard deviation JITTER times the nominal period.
module tsense_model_clock #(
    parameter real FREQ = 4e6,
    parameter real JITTER = 0.052,
    parameter integer SEED = 1
) (
    output logic clk
);

  integer seed;
  real period_ns;

  initial begin
    seed = SEED;
    clk = 1'b0;
    forever begin
      period_ns = 1.0e9 / FREQ * (1.0 + JITTER * $dist_normal(seed, 0, 1000000) * 1.0e-6);
      #(period_ns / 2.0) clk = 1'b1;
      #(period_ns / 2.0) clk = 1'b0;
    end
  end

endmodule
