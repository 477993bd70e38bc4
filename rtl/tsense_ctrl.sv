`timescale 1ns / 1ps

// Conversion controller of the tsense temperature sensor. A reading runs 4
// conversions (fast) or 64 (fine, sampled at start), each a 16-cycle reset,
// a 128-cycle reference phase that sets V_REF and a measure phase that ends
// once both synchronised comparator edges have been seen or after 512 cycles.
// count is the signed number of cycles between the two edges of the last
// conversion (positive when the PTAT ramp crosses first, 0 on a tie), and
// data is the signed sum of the reading's counts, so fine mode carries six
// fractional bits of the mean. swap alternates the comparator inputs from one
// conversion to the next, and the comparator polarity is undone with it. pd
// powers the sensor down, and test (sampled with fine, and winning over it)
// asks for a self-test reading instead of a measurement.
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
//   reset switches open and data, count, valid, err and done cleared;
// - pd forces rst high and ref_pt, ref_ct and meas low at once, clock or
//   not; once synchronised it ends a reading with done, err high, valid low
//   and data 0, and holds the controller idle with start ignored;
// - after pd falls, busy stays high for a 256-cycle wake-up, and a start seen
//   in it (from the cycle the synchronised pd falls) is kept with its fine and
//   test values and begins its reading when the wake-up ends;
// - a self-test reading runs four known-answer conversions (PTAT sink, then
//   CTAT sink, each in both swap states) with only that sink's reference
//   switch on, then an ordinary fast reading. Each known answer is the
//   measure-phase cycle in which its sink's edge is seen; the two swap states
//   of each sink are summed. It always ends valid, with data[0] pass,
//   data[1] PTAT and data[2] CTAT known answer failed, data[3] ordinary
//   reading timed out, data[4] its sum out of range, data[15:7] the PTAT
//   sum and count the CTAT sum, both saturating.
module tsense_ctrl (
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
  localparam logic [6:0] TestConversions = 7'd8;
  localparam logic [9:0] WakeCycles = 10'd256;

  // Known-answer window on the sum of both swap states. The self-test bench
  // gives 134 at tt, ss_cold and ff_hot (4 MHz), about 133 to 135 over 3 to
  // 5 MHz, and the mismatch bench at ss_cold (30 samples, 0 and 70 C) a
  // swap-mean sigma of at most 0.95 cycles, 1.9 on the sum. 122 to 146 holds
  // 6 sigma beyond either clock end, and C_ref one unit large (-14 on the sum)
  // or any other capacitor one unit out lands outside.
  localparam logic [9:0] KnownLow = 10'd122;
  localparam logic [9:0] KnownHigh = 10'd146;

  // D of -85 to +55 cycles: -40 to 85 C with room for the corners
  localparam logic signed [15:0] SumLow = -16'sd340;
  localparam logic signed [15:0] SumHigh = 16'sd220;

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    REFERENCE,
    MEASURE,
    RELEASE,
    POWER_DOWN,
    WAKE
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
  logic rst_q, ref_pt_q, ref_ct_q, meas_q;
  logic [1:0] pd_sync;
  logic test_mode, pending;
  logic [9:0] answer;
  logic answered;
  logic [9:0] pt_answers, ct_answers;
  logic pt_failed, ct_failed, late;

  // pd acts on the switches without a clock
  assign rst = rst_q | pd;
  assign ref_pt = ref_pt_q & ~pd;
  assign ref_ct = ref_ct_q & ~pd;
  assign meas = meas_q & ~pd;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pd_sync <= '0;
    else pd_sync <= {pd_sync[0], pd};

  wire powered_down = pd_sync[1];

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

  // known answers
  wire known = test_mode && conversion < 7'd4;
  wire known_ct = conversion[1];
  wire known_edge = known_ct ? ct_next & ~ct_seen : pt_next & ~pt_seen;
  wire answered_next = answered | known_edge;
  wire [9:0] answer_next = (known_edge && !answered) ? phase : answer;
  wire [10:0] pt_total = {1'b0, pt_answers} + {1'b0, answer_next};
  wire [10:0] ct_total = {1'b0, ct_answers} + {1'b0, answer_next};
  wire [9:0] pt_answers_next = (known && !known_ct && answered_next)
      ? (pt_total[10] ? 10'd1023 : pt_total[9:0]) : pt_answers;
  wire [9:0] ct_answers_next = (known && known_ct && answered_next)
      ? (ct_total[10] ? 10'd1023 : ct_total[9:0]) : ct_answers;
  wire pt_failed_next = pt_failed | (known && !known_ct && !answered_next)
      | (last && (pt_answers_next < KnownLow || pt_answers_next > KnownHigh));
  wire ct_failed_next = ct_failed | (known && known_ct && !answered_next)
      | (last && (ct_answers_next < KnownLow || ct_answers_next > KnownHigh));
  wire late_next = late | (expired && !known);
  wire [15:0] ordinary_sum = known ? sum : sum_next;
  wire out_of_range = $signed(ordinary_sum) < SumLow || $signed(ordinary_sum) > SumHigh;
  wire [8:0] pt_field = pt_answers_next[9] ? 9'd511 : pt_answers_next[8:0];
  wire passed = !(pt_failed_next || ct_failed_next || late_next || out_of_range);

  // reading start, from idle or at the end of the wake-up
  wire mode_taken = start && !powered_down
      && (state == IDLE || ((state == WAKE || state == POWER_DOWN) && !pending));
  wire launch = (state == IDLE && start && !powered_down)
      || (state == WAKE && phase == WakeCycles - 10'd1 && (pending || start) && !powered_down);

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= '0;
      conversion <= '0;
      conversions <= FastConversions;
      test_mode <= 1'b0;
      pending <= 1'b0;
      rst_q <= 1'b0;
      ref_pt_q <= 1'b0;
      ref_ct_q <= 1'b0;
      meas_q <= 1'b0;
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
      answer <= '0;
      answered <= 1'b0;
      pt_answers <= '0;
      ct_answers <= '0;
      pt_failed <= 1'b0;
      ct_failed <= 1'b0;
      late <= 1'b0;
    end else begin
      phase <= phase + 10'd1;

      if (mode_taken) begin
        conversions <= test ? TestConversions : fine ? FineConversions : FastConversions;
        test_mode <= test;
      end

      case (state)
        IDLE:
          if (powered_down) state <= POWER_DOWN;

        // Swap moves halfway through the reset, so it is settled well
        // before the reference phase and never changes outside rst.
        RESET: begin
          if (phase == ResetCycles / 10'd2 - 10'd1) swap <= conversion[0];
          if (phase == ResetCycles - 10'd1) begin
            state <= REFERENCE;
            phase <= '0;
            rst_q <= 1'b0;
            ref_pt_q <= !known || !known_ct;
            ref_ct_q <= !known || known_ct;
          end
        end

        REFERENCE:
          if (phase == ReferenceCycles - 10'd1) begin
            state <= MEASURE;
            phase <= '0;
            ref_pt_q <= 1'b0;
            ref_ct_q <= 1'b0;
            meas_q <= 1'b1;
            pt_seen <= 1'b0;
            ct_seen <= 1'b0;
            pt_lead <= 1'b0;
            span <= '0;
            answer <= '0;
            answered <= 1'b0;
          end

        MEASURE: begin
          pt_seen <= pt_next;
          ct_seen <= ct_next;
          pt_lead <= lead_next;
          span <= span_next;
          answer <= answer_next;
          answered <= answered_next;
          if (both || expired) begin
            count <= count_next;
            sum <= ordinary_sum;
            err <= err | (expired && !test_mode);
            pt_answers <= pt_answers_next;
            ct_answers <= ct_answers_next;
            pt_failed <= pt_failed_next;
            ct_failed <= ct_failed_next;
            late <= late_next;
            conversion <= conversion + 7'd1;
            meas_q <= 1'b0;
            phase <= '0;
            if (last) begin
              // Waiting for start to fall only when it is still high lets a
              // start raised in the cycle after done begin the next reading.
              if (start) state <= RELEASE;
              else state <= IDLE;
              busy <= 1'b0;
              done <= 1'b1;
              if (test_mode) begin
                valid <= 1'b1;
                err <= 1'b0;
                data <= {pt_field, 2'b00, out_of_range, late_next, ct_failed_next,
                         pt_failed_next, passed};
                count <= ct_answers_next;
              end else begin
                valid <= !(err | expired);
                data <= sum_next;
              end
            end else begin
              state <= RESET;
              rst_q <= 1'b1;
            end
          end
        end

        RELEASE:
          if (!start) state <= IDLE;

        // The wake-up counts from the cycle the synchronised pd falls.
        POWER_DOWN:
          if (!powered_down) begin
            state <= WAKE;
            phase <= '0;
            busy <= 1'b1;
            pending <= start;
          end

        WAKE: begin
          if (start) pending <= 1'b1;
          if (phase == WakeCycles - 10'd1 && !pending && !start) begin
            state <= IDLE;
            busy <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase

      if (launch) begin
        state <= RESET;
        phase <= '0;
        conversion <= '0;
        pending <= 1'b0;
        rst_q <= 1'b1;
        busy <= 1'b1;
        done <= 1'b0;
        valid <= 1'b0;
        err <= 1'b0;
        sum <= '0;
        pt_answers <= '0;
        ct_answers <= '0;
        pt_failed <= 1'b0;
        ct_failed <= 1'b0;
        late <= 1'b0;
      end

      // A reading cut by pd ends at once and reads as failed.
      if (powered_down && state != IDLE && state != POWER_DOWN) begin
        state <= POWER_DOWN;
        pending <= 1'b0;
        rst_q <= 1'b0;
        ref_pt_q <= 1'b0;
        ref_ct_q <= 1'b0;
        meas_q <= 1'b0;
        busy <= 1'b0;
        if (state != WAKE && state != RELEASE) begin
          done <= 1'b1;
          valid <= 1'b0;
          err <= 1'b1;
          data <= '0;
        end
      end
    end

endmodule
