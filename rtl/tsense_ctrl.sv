`timescale 1ns / 1ps

// Conversion controller of the tsense temperature sensor. A reading runs 4
// conversions (fast) or 64 (fine, sampled at start), each a 16-cycle reset,
// a 128-cycle reference phase that sets V_REF and a measure phase that ends
// once both synchronised comparator edges have been seen or after 512 cycles.
// count is the signed number of cycles between the two edges of the last
// conversion (positive when the PTAT ramp crosses first, 0 on a tie), and
// data is the signed sum of the reading's counts, so fine mode carries six
// fractional bits of the mean. swap alternates the comparator inputs from one
// conversion to the next, and the comparator polarity is undone with it.
//
// Defined behaviour outside the normal sequence:
// - start is looked at only while idle, so a start during a reading is
//   ignored, and a start held high gives one reading;
// - only the first rising edge of each comparator in a measure phase counts,
//   and a comparator that is already high when the phase opens gives no edge;
// - a comparator that never fires ends its conversion after 512 cycles with
//   the count saturated at the cycles seen, raises err and leaves the reading
//   invalid (valid stays low at done);
// - rst_n is asynchronous and returns every register to idle, with the
//   reset switches open and data, count, valid, err and done cleared.
module tsense_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine,
    input  logic        cmp_pt,
    input  logic        cmp_ct,
    output logic        rst,
    output logic        ref_phase,
    output logic        meas,
    output logic        swap,
    output logic        busy,
    output logic        done,
    output logic        valid,
    output logic        err,
    output logic [9:0]  count,
    output logic [15:0] data
);

  localparam logic [9:0] ResetCycles = 10'd16;
  localparam logic [9:0] ReferenceCycles = 10'd128;
  localparam logic [9:0] MeasureCycles = 10'd512;
  localparam logic [6:0] FastConversions = 7'd4;
  localparam logic [6:0] FineConversions = 7'd64;

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    REFERENCE,
    MEASURE,
    RELEASE
  } state_t;

  state_t state;
  logic [9:0] phase;
  logic [6:0] conversion;
  logic [6:0] conversions;
  logic [1:0] pt_sync, ct_sync;
  logic pt_last, ct_last;
  logic pt_seen, ct_seen, pt_lead;
  logic [9:0] span;
  logic [15:0] sum;

  // comparator synchronisers, polarity undone with swap
  wire pt_fired = pt_sync[1] ^ swap;
  wire ct_fired = ct_sync[1] ^ swap;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pt_sync <= '0;
      ct_sync <= '0;
      pt_last <= 1'b0;
      ct_last <= 1'b0;
    end else begin
      pt_sync <= {pt_sync[0], cmp_pt};
      ct_sync <= {ct_sync[0], cmp_ct};
      pt_last <= pt_fired;
      ct_last <= ct_fired;
    end

  // edge tracking within the measure phase
  wire pt_next = pt_seen | (pt_fired & ~pt_last);
  wire ct_next = ct_seen | (ct_fired & ~ct_last);
  wire lone = pt_next ^ ct_next;
  wire both = pt_next & ct_next;
  wire expired = (phase == MeasureCycles - 10'd1) && !both;
  wire [9:0] span_next = (lone && span != 10'd511) ? span + 10'd1 : span;
  wire lead_next = pt_lead | (pt_next & ~ct_next);
  wire [9:0] count_next = lead_next ? span_next : -span_next;
  wire [15:0] sum_next = sum + {{6{count_next[9]}}, count_next};
  wire last = (conversion == conversions - 7'd1);

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= '0;
      conversion <= '0;
      conversions <= FastConversions;
      rst <= 1'b0;
      ref_phase <= 1'b0;
      meas <= 1'b0;
      swap <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      valid <= 1'b0;
      err <= 1'b0;
      count <= '0;
      data <= '0;
      sum <= '0;
      pt_seen <= 1'b0;
      ct_seen <= 1'b0;
      pt_lead <= 1'b0;
      span <= '0;
    end else begin
      phase <= phase + 10'd1;

      case (state)
        IDLE:
          if (start) begin
            state <= RESET;
            phase <= '0;
            conversion <= '0;
            conversions <= fine ? FineConversions : FastConversions;
            rst <= 1'b1;
            busy <= 1'b1;
            done <= 1'b0;
            valid <= 1'b0;
            err <= 1'b0;
            sum <= '0;
          end

        // Swap moves halfway through the reset, so it is settled well
        // before the reference phase and never changes outside rst.
        RESET: begin
          if (phase == ResetCycles / 10'd2 - 10'd1) swap <= conversion[0];
          if (phase == ResetCycles - 10'd1) begin
            state <= REFERENCE;
            phase <= '0;
            rst <= 1'b0;
            ref_phase <= 1'b1;
          end
        end

        REFERENCE:
          if (phase == ReferenceCycles - 10'd1) begin
            state <= MEASURE;
            phase <= '0;
            ref_phase <= 1'b0;
            meas <= 1'b1;
            pt_seen <= 1'b0;
            ct_seen <= 1'b0;
            pt_lead <= 1'b0;
            span <= '0;
          end

        MEASURE: begin
          pt_seen <= pt_next;
          ct_seen <= ct_next;
          pt_lead <= lead_next;
          span <= span_next;
          if (both || expired) begin
            count <= count_next;
            sum <= sum_next;
            err <= err | expired;
            conversion <= conversion + 7'd1;
            meas <= 1'b0;
            phase <= '0;
            if (last) begin
              // Waiting for start to fall only when it is still high lets a
              // start raised in the cycle after done begin the next reading.
              if (start) state <= RELEASE;
              else state <= IDLE;
              busy <= 1'b0;
              done <= 1'b1;
              valid <= !(err | expired);
              data <= sum_next;
            end else begin
              state <= RESET;
              rst <= 1'b1;
            end
          end
        end

        RELEASE:
          if (!start) state <= IDLE;

        default: state <= IDLE;
      endcase
    end

endmodule
