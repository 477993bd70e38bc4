`timescale 1ns / 1fs

// Self-checking bench of the controller inside the real-number model

// Expected count, end of measure and data from the comparator and clock
// edges. It reads the controller's pins and the comparator nets only.
module reading_checker #(
    parameter string NAME = "model"
) (
    input logic        clk,
    input logic        rst_n,
    input logic        fine,
    input logic        test,
    input logic        pd,
    input logic        cmp_pt,
    input logic        cmp_ct,
    input logic        rst,
    input logic        ref_pt,
    input logic        ref_ct,
    input logic        meas,
    input logic        swap,
    input logic        busy,
    input logic        done,
    input logic        valid,
    input logic        err,
    input logic [9:0]  count,
    input logic [15:0] data
);

  localparam integer ResetCycles = 16;
  localparam integer ReferenceCycles = 128;
  localparam integer MeasureCycles = 512;
  localparam integer Never = 1 << 30;
  localparam integer KnownLow = 122;
  localparam integer KnownHigh = 146;
  localparam integer SumLow = -340;
  localparam integer SumHigh = 220;

  wire ref_phase = ref_pt | ref_ct;

  // an edge closer than this to a clock edge has no defined count
  localparam real Resolution = 0.001;

  integer failures = 0;
  integer readings = 0;
  integer conversion = 0;
  integer conversions = 4;
  integer expected_count = 0;
  logic [15:0] expected_sum = '0;
  logic expected_err = 1'b0;
  logic reading_open = 1'b0;
  logic swap_expected = 1'b0;

  // self-test and power-down
  logic test_mode = 1'b0;
  logic cut = 1'b0;
  integer cut_readings = 0;
  integer tests = 0;
  integer pt_answers, ct_answers;
  logic pt_failed, ct_failed;

  real clock_edges[$];
  real pt_edge_ns, ct_edge_ns;
  logic pt_armed, ct_armed;
  integer rst_cycles = 0;
  integer ref_cycles = 0;

  task automatic fail(input string reason);
    failures++;
    $display("%s FAILED at %0.3f ns, conversion %0d: %s", NAME, $realtime, conversion, reason);
  endtask

  // Reading start, at its first reset phase, as busy also covers a wake-up.
  // The bench holds the mode from start to done.
  always @(posedge rst)
    if (pd !== 1'b1 && !reading_open) begin
      reading_open = 1'b1;
      cut = 1'b0;
      conversion = 0;
      test_mode = test;
      conversions = test ? 8 : fine ? 64 : 4;
      expected_sum = '0;
      expected_err = 1'b0;
      pt_answers = 0;
      ct_answers = 0;
      pt_failed = 1'b0;
      ct_failed = 1'b0;
    end

  always @(posedge pd) cut = 1'b1;

  function automatic logic known();
    return test_mode && conversion < 4;
  endfunction

  // reference switches: one sink in a known-answer conversion, both otherwise
  always @(posedge clk)
    if (reading_open && pd === 1'b0 && ref_phase === 1'b1) begin
      if (known() && {ref_pt, ref_ct} !== (conversion[1] ? 2'b01 : 2'b10))
        fail($sformatf("ref_pt %b ref_ct %b in known-answer conversion %0d", ref_pt, ref_ct,
                       conversion));
      if (!known() && {ref_pt, ref_ct} !== 2'b11)
        fail($sformatf("ref_pt %b ref_ct %b in an ordinary conversion", ref_pt, ref_ct));
    end

  always @(negedge rst_n) reading_open = 1'b0;

  // phase lengths
  always @(posedge clk) begin
    if (rst === 1'b1) rst_cycles++;
    if (ref_phase === 1'b1) ref_cycles++;
    if (meas === 1'b1) clock_edges.push_back($realtime);
  end

  always @(posedge rst) rst_cycles = 0;
  always @(posedge ref_phase) ref_cycles = 0;

  always @(negedge rst)
    if (rst_n === 1'b1 && !cut && rst_cycles != ResetCycles)
      fail($sformatf("reset phase of %0d cycles, not %0d", rst_cycles, ResetCycles));

  always @(negedge ref_phase)
    if (rst_n === 1'b1 && !cut && ref_cycles != ReferenceCycles)
      fail($sformatf("reference phase of %0d cycles, not %0d", ref_cycles, ReferenceCycles));

  // Measure phase: clock edge 0 is the one that raised meas. The first rise
  // of each comparator, with the swap undone, is kept; an output already
  // fired when the phase opens gives no edge until it has fallen.
  always @(posedge meas) begin
    clock_edges.delete();
    clock_edges.push_back($realtime);
    swap_expected = conversion[0];
    if (swap !== swap_expected) fail($sformatf("swap %b, expected %b", swap, swap_expected));
    if (!reading_open) fail("measure phase outside a reading");
    pt_edge_ns = -1.0;
    ct_edge_ns = -1.0;
    pt_armed = (cmp_pt ^ swap_expected) !== 1'b1;
    ct_armed = (cmp_ct ^ swap_expected) !== 1'b1;
  end

  always @(cmp_pt)
    if (meas === 1'b1) begin
      if ((cmp_pt ^ swap_expected) === 1'b0) pt_armed = 1'b1;
      else if (pt_armed && pt_edge_ns < 0.0) pt_edge_ns = $realtime;
    end

  always @(cmp_ct)
    if (meas === 1'b1) begin
      if ((cmp_ct ^ swap_expected) === 1'b0) ct_armed = 1'b1;
      else if (ct_armed && ct_edge_ns < 0.0) ct_edge_ns = $realtime;
    end

  // index of the first clock edge after an edge at time t, Never if none
  logic ambiguous;

  function automatic integer first_clock_after(input real t);
    if (t < 0.0) return Never;
    foreach (clock_edges[j]) begin
      if (clock_edges[j] - t < Resolution && t - clock_edges[j] < Resolution) ambiguous = 1'b1;
      if (clock_edges[j] > t) return j;
    end
    return Never;
  endfunction

  // Each edge is seen two clock edges after the first flop takes it, so the
  // latency cancels in the count but sets the end of the phase.
  always @(negedge meas)
    if (rst_n === 1'b1 && !cut) begin
      integer k_pt, k_ct, seen_pt, seen_ct, end_edge, first, seen;
      logic timeout;
      ambiguous = 1'b0;
      k_pt = first_clock_after(pt_edge_ns);
      k_ct = first_clock_after(ct_edge_ns);
      seen_pt = k_pt == Never ? Never : k_pt + 2;
      seen_ct = k_ct == Never ? Never : k_ct + 2;

      if (seen_pt <= MeasureCycles && seen_ct <= MeasureCycles) begin
        timeout = 1'b0;
        end_edge = seen_pt > seen_ct ? seen_pt : seen_ct;
        expected_count = k_ct - k_pt;
      end else begin
        timeout = 1'b1;
        end_edge = MeasureCycles;
        first = seen_pt < seen_ct ? seen_pt : seen_ct;
        if (first > MeasureCycles) expected_count = 0;
        else begin
          expected_count = MeasureCycles + 1 - first;
          if (expected_count > 511) expected_count = 511;
          if (seen_ct < seen_pt) expected_count = -expected_count;
        end
      end

      #1;
      if (ambiguous)
        fail("a comparator edge lies within 1 ps of a clock edge, so its count is not defined");
      if (clock_edges.size() - 1 != end_edge)
        fail($sformatf("measure phase ended at clock edge %0d, expected %0d (edges seen at %0d and %0d)",
                       clock_edges.size() - 1, end_edge, seen_pt, seen_ct));
      if (!(test_mode && conversion == conversions - 1) && $signed(count) != expected_count)
        fail($sformatf("count %0d, expected %0d from edges at %0.3f and %0.3f ns",
                       $signed(count), expected_count, pt_edge_ns, ct_edge_ns));

      // a known answer is the phase count in the cycle its edge is seen
      if (known()) begin
        seen = conversion[1] ? seen_ct : seen_pt;
        if (seen > MeasureCycles) begin
          if (conversion[1]) ct_failed = 1'b1;
          else pt_failed = 1'b1;
        end else if (conversion[1]) ct_answers += seen - 1;
        else pt_answers += seen - 1;
      end else begin
        expected_sum = expected_sum + 16'(expected_count);
        expected_err = expected_err | timeout;
      end
      conversion++;
    end

  // Reading end, after the last count is in: meas passes through a gate and
  // falls a delta after done rises.
  always @(posedge done) begin
    #2;
    if (!reading_open) fail("done outside a reading");
    if (cut) begin
      if (data !== '0 || err !== 1'b1 || valid !== 1'b0 || busy !== 1'b0)
        fail($sformatf("reading cut by pd: data %0d err %b valid %b busy %b", data, err, valid,
                       busy));
      $display("%s: reading cut by pd after %0d conversions", NAME, conversion);
      reading_open = 1'b0;
      cut_readings++;
    end else if (test_mode) begin
      logic [15:0] expected;
      logic late, out_of_range;
      if (pt_answers < KnownLow || pt_answers > KnownHigh) pt_failed = 1'b1;
      if (ct_answers < KnownLow || ct_answers > KnownHigh) ct_failed = 1'b1;
      late = expected_err;
      out_of_range = $signed(expected_sum) < SumLow || $signed(expected_sum) > SumHigh;
      expected = {9'(pt_answers > 511 ? 511 : pt_answers), 2'b00, out_of_range, late, ct_failed,
                  pt_failed, !(pt_failed || ct_failed || late || out_of_range)};
      if (conversion != conversions)
        fail($sformatf("self-test of %0d conversions, expected %0d", conversion, conversions));
      if (data !== expected) fail($sformatf("self-test data %b, expected %b", data, expected));
      if (count !== 10'(ct_answers > 1023 ? 1023 : ct_answers))
        fail($sformatf("self-test count %0d, expected %0d", count, ct_answers));
      if (valid !== 1'b1 || err !== 1'b0 || busy !== 1'b0)
        fail($sformatf("self-test done with valid %b err %b busy %b", valid, err, busy));
      $display("%s: self-test of %0d conversions, known answers %0d and %0d, sum %0d, data %b",
               NAME, conversion, pt_answers, ct_answers, $signed(expected_sum), data);
      reading_open = 1'b0;
      tests++;
    end else begin
      if (conversion != conversions)
        fail($sformatf("reading of %0d conversions, expected %0d", conversion, conversions));
      if (data !== expected_sum)
        fail($sformatf("data %0d, expected %0d", $signed(data), $signed(expected_sum)));
      if (err !== expected_err) fail($sformatf("err %b, expected %b", err, expected_err));
      if (valid !== !expected_err) fail($sformatf("valid %b, expected %b", valid, !expected_err));
      if (busy !== 1'b0) fail("busy still high at done");
      $display("%s: reading of %0d conversions, data %0d, valid %b, err %b", NAME, conversion,
               $signed(data), valid, err);
      reading_open = 1'b0;
      readings++;
    end
  end

endmodule

// Self-checking bench around tsense_model. One model runs on a steady clock
// with its comparator nets forced for the edge cases, two run on their own
// ramps with a jittered clock in fast and fine mode.
module logic_tb;

  localparam real Period = 250.0;

  integer failures = 0;
  logic forced_done_all = 1'b0;
  logic models_done_all = 1'b0;

  task automatic fail(input string reason);
    failures++;
    $display("bench FAILED at %0.3f ns: %s", $realtime, reason);
  endtask

  // ---- forced model, steady clock ----

  logic steady_clk;
  logic forced_rst_n;
  logic forced_start = 1'b0;
  logic forced_fine = 1'b0;
  logic forced_test = 1'b0;
  logic forced_pd = 1'b0;
  logic forced_busy, forced_done, forced_valid, forced_err;
  logic [9:0] forced_count;
  logic [15:0] forced_data;

  tsense_model_clock #(.JITTER(0.0)) steady_clock (.clk(steady_clk));

  tsense_model forced (
      .clk(steady_clk),
      .rst_n(forced_rst_n),
      .start(forced_start),
      .fine(forced_fine),
      .busy(forced_busy),
      .done(forced_done),
      .valid(forced_valid),
      .err(forced_err),
      .count(forced_count),
      .data(forced_data),
      .pd(forced_pd),
      .test(forced_test)
  );

  reading_checker #(.NAME("forced")) forced_checker (
      .clk(steady_clk),
      .rst_n(forced_rst_n),
      .fine(forced_fine),
      .test(forced_test),
      .pd(forced_pd),
      .cmp_pt(forced.cmp_pt),
      .cmp_ct(forced.cmp_ct),
      .rst(forced.rst),
      .ref_pt(forced.ref_pt),
      .ref_ct(forced.ref_ct),
      .meas(forced.meas),
      .swap(forced.swap),
      .busy(forced_busy),
      .done(forced_done),
      .valid(forced_valid),
      .err(forced_err),
      .count(forced_count),
      .data(forced_data)
  );

  // Edge cases, one a conversion, in cycles after the clock edge that opens
  // the measure phase: when each output fires, and for a double edge when it
  // falls and fires again (negative when unused). The intended count guards
  // the case itself against a slip in its times.
  string case_name[$];
  real case_pt_fire[$], case_pt_fall[$], case_pt_again[$];
  real case_ct_fire[$], case_ct_fall[$], case_ct_again[$];
  integer case_intended[$];
  string now_name;
  integer now_intended;
  integer force_tag = 0;

  task automatic double_edge(input string name, input real pt_fire, input real pt_fall,
                             input real pt_again, input real ct_fire, input real ct_fall,
                             input real ct_again, input integer intended);
    case_name.push_back(name);
    case_pt_fire.push_back(pt_fire);
    case_pt_fall.push_back(pt_fall);
    case_pt_again.push_back(pt_again);
    case_ct_fire.push_back(ct_fire);
    case_ct_fall.push_back(ct_fall);
    case_ct_again.push_back(ct_again);
    case_intended.push_back(intended);
  endtask

  task automatic pair(input string name, input real pt_fire, input real ct_fire,
                      input integer intended);
    double_edge(name, pt_fire, -1.0, -1.0, ct_fire, -1.0, -1.0, intended);
  endtask

  task automatic clear_cases();
    case_name.delete();
    case_pt_fire.delete();
    case_pt_fall.delete();
    case_pt_again.delete();
    case_ct_fire.delete();
    case_ct_fall.delete();
    case_ct_again.delete();
    case_intended.delete();
  endtask

  // The fired level is 1 ^ swap, as the comparator's own polarity follows
  // the swap pin. A thread whose conversion has ended leaves the net alone.
  task automatic drive_pt(input integer tag, input logic polarity, input real fire,
                          input real fall, input real again);
    if (polarity) force forced.cmp_pt = 1'b1;
    else force forced.cmp_pt = 1'b0;
    if (fire < 0.0) return;
    #(fire * Period);
    if (tag != force_tag) return;
    if (polarity) force forced.cmp_pt = 1'b0;
    else force forced.cmp_pt = 1'b1;
    if (fall < 0.0) return;
    #((fall - fire) * Period);
    if (tag != force_tag) return;
    if (polarity) force forced.cmp_pt = 1'b1;
    else force forced.cmp_pt = 1'b0;
    #((again - fall) * Period);
    if (tag != force_tag) return;
    if (polarity) force forced.cmp_pt = 1'b0;
    else force forced.cmp_pt = 1'b1;
  endtask

  task automatic drive_ct(input integer tag, input logic polarity, input real fire,
                          input real fall, input real again);
    if (polarity) force forced.cmp_ct = 1'b1;
    else force forced.cmp_ct = 1'b0;
    if (fire < 0.0) return;
    #(fire * Period);
    if (tag != force_tag) return;
    if (polarity) force forced.cmp_ct = 1'b0;
    else force forced.cmp_ct = 1'b1;
    if (fall < 0.0) return;
    #((fall - fire) * Period);
    if (tag != force_tag) return;
    if (polarity) force forced.cmp_ct = 1'b1;
    else force forced.cmp_ct = 1'b0;
    #((again - fall) * Period);
    if (tag != force_tag) return;
    if (polarity) force forced.cmp_ct = 1'b0;
    else force forced.cmp_ct = 1'b1;
  endtask

  task automatic release_comparators();
    force_tag++;
    release forced.cmp_pt;
    release forced.cmp_ct;
  endtask

  always @(posedge forced.meas)
    if (case_name.size() != 0) begin
      now_name = case_name.pop_front();
      now_intended = case_intended.pop_front();
      fork
        drive_pt(force_tag, forced.swap, case_pt_fire.pop_front(), case_pt_fall.pop_front(),
                 case_pt_again.pop_front());
        drive_ct(force_tag, forced.swap, case_ct_fire.pop_front(), case_ct_fall.pop_front(),
                 case_ct_again.pop_front());
      join_none
    end

  always @(negedge forced.meas)
    if (forced_rst_n === 1'b1 && forced_pd !== 1'b1) begin
      #2;
      if (forced_checker.expected_count != now_intended)
        fail($sformatf("case '%s' works out to %0d, not the intended %0d", now_name,
                       forced_checker.expected_count, now_intended));
    end

  always @(posedge forced.rst or posedge forced_done or negedge forced_rst_n)
    release_comparators();

  task automatic forced_reading(input logic fine_mode);
    @(negedge steady_clk);
    forced_fine = fine_mode;
    forced_start = 1'b1;
    wait (forced_busy);
    @(negedge steady_clk) forced_start = 1'b0;
  endtask

  // pd from a falling clock edge: the switches at once, the reading's end
  // once pd is through its synchroniser
  task automatic power_down(input string when);
    @(negedge steady_clk) forced_pd = 1'b1;
    #1;
    if (forced.rst !== 1'b1 || forced.ref_pt !== 1'b0 || forced.ref_ct !== 1'b0
        || forced.meas !== 1'b0)
      fail($sformatf("pd in %s: switches not forced at once", when));
    repeat (4) @(posedge steady_clk);
    #1;
    if (forced_done !== 1'b1 || forced_valid !== 1'b0 || forced_err !== 1'b1
        || forced_busy !== 1'b0 || forced_data !== '0)
      fail($sformatf("pd in %s: done %b valid %b err %b busy %b data %0d", when, forced_done,
                     forced_valid, forced_err, forced_busy, forced_data));
  endtask

  // Wake-up after pd falls, with a one-cycle start start_at cycles into it,
  // or a start raised with pd's fall (0), or none (negative). busy must stay
  // high for exactly 256 cycles before the reset phase or idle.
  task automatic wake_up(input integer start_at, input string when);
    integer cycles;
    @(negedge steady_clk);
    forced_pd = 1'b0;
    if (start_at == 0) forced_start = 1'b1;
    @(posedge forced_busy);
    cycles = 0;
    while (forced.rst !== 1'b1 && forced_busy === 1'b1 && cycles < 300) begin
      @(negedge steady_clk);
      if (start_at == 0 || cycles == start_at + 1) forced_start = 1'b0;
      else if (cycles == start_at) forced_start = 1'b1;
      @(posedge steady_clk);
      #1 cycles++;
    end
    if (cycles != 256)
      fail($sformatf("%s: wake-up of %0d cycles, expected 256", when, cycles));
    if ((start_at >= 0) !== (forced.rst === 1'b1) || (start_at >= 0) !== (forced_busy === 1'b1))
      fail($sformatf("%s: after the wake-up rst %b busy %b", when, forced.rst, forced_busy));
  endtask

  // outputs of the controller in the forced model after a reset
  task automatic check_cleared(input string when);
    if ({forced_busy, forced_done, forced_valid, forced_err, forced.rst, forced.ref_phase,
         forced.meas, forced.swap} !== 8'b0 || forced_count !== '0 || forced_data !== '0)
      fail($sformatf("%s: outputs not cleared (busy %b done %b valid %b err %b count %0d data %0d)",
                     when, forced_busy, forced_done, forced_valid, forced_err, forced_count,
                     forced_data));
  endtask

  initial begin
    // five readings of four conversions: a tie, then 0.3, 0.7 and 1.3
    // cycles apart in both orders, inside a cycle and across clock edges
    pair("tie", 100.4, 100.4, 0);
    pair("0.3 apart in a cycle, PTAT first", 100.2, 100.5, 0);
    pair("0.3 apart in a cycle, CTAT first", 100.5, 100.2, 0);
    pair("0.3 apart across an edge, PTAT first", 99.85, 100.15, 1);
    pair("0.3 apart across an edge, CTAT first", 100.15, 99.85, -1);
    pair("0.7 apart in a cycle, PTAT first", 100.15, 100.85, 0);
    pair("0.7 apart in a cycle, CTAT first", 100.85, 100.15, 0);
    pair("0.7 apart across an edge, PTAT first", 99.65, 100.35, 1);
    pair("0.7 apart across an edge, CTAT first", 100.35, 99.65, -1);
    pair("1.3 apart across one edge, PTAT first", 100.1, 101.4, 1);
    pair("1.3 apart across one edge, CTAT first", 101.4, 100.1, -1);
    pair("1.3 apart across two edges, PTAT first", 99.9, 101.2, 2);
    pair("1.3 apart across two edges, CTAT first", 101.2, 99.9, -2);

    // 12.5 ns either side of a clock edge, and counts near the ends of the range
    pair("0.1 apart around an edge, PTAT first", 99.95, 100.05, 1);
    pair("0.1 apart around an edge, CTAT first", 100.05, 99.95, -1);
    pair("28 cycles, PTAT first", 100.3, 128.6, 28);
    pair("31 cycles, CTAT first", 131.2, 100.4, -31);

    // double edges: only the first rise counts
    double_edge("PTAT fires twice", 100.3, 103.3, 110.6, 105.4, -1.0, -1.0, 5);
    double_edge("CTAT fires twice", 108.2, -1.0, -1.0, 100.7, 102.7, 104.1, -8);
    double_edge("both fire twice", 100.6, 101.8, 102.6, 100.6, 103.6, 106.6, 0);
  end

  initial begin
    #(3 * Period) forced_rst_n = 1'b1;
    repeat (5) @(posedge steady_clk);

    // five fast-mode readings of edge cases, a start during the last
    repeat (4) begin
      forced_reading(1'b0);
      wait (forced_done);
    end
    forced_reading(1'b0);
    wait (forced.meas);
    repeat (50) @(posedge steady_clk);
    @(negedge steady_clk) forced_start = 1'b1;
    @(negedge steady_clk) forced_start = 1'b0;
    wait (forced_done);
    repeat (40) @(posedge steady_clk);
    if (forced_busy !== 1'b0 || forced_done !== 1'b1 || forced.rst !== 1'b0)
      fail("a start during a reading began another reading");
    if (forced_checker.readings != 5)
      fail($sformatf("%0d edge-case readings ended, expected 5", forced_checker.readings));

    // a missing edge times out: err, valid low, the other conversions count
    pair("CTAT never fires", 100.3, -1.0, 410);
    pair("PTAT never fires", -1.0, 100.3, -410);
    pair("neither fires", -1.0, -1.0, 0);
    pair("after time-outs", 100.3, 103.6, 3);
    forced_reading(1'b0);
    wait (forced_done);
    if (forced_err !== 1'b1 || forced_valid !== 1'b0)
      fail("a missing edge left err low or valid high");

    // reset in the middle of a reading, after a time-out has raised err
    pair("CTAT never fires", 100.3, -1.0, 410);
    pair("cut by reset", 100.3, 120.6, 20);
    forced_reading(1'b0);
    wait (forced.meas);
    wait (!forced.meas);
    wait (forced.meas);
    repeat (105) @(posedge steady_clk);
    #(0.4 * Period) forced_rst_n = 1'b0;
    #1 check_cleared("reset during a measure phase");
    clear_cases();
    repeat (3) @(posedge steady_clk);
    #(0.4 * Period) forced_rst_n = 1'b1;
    repeat (3) @(posedge steady_clk);
    #1 check_cleared("release after a reset during a reading");

    // a clean reading after it, with start held high past done
    pair("after reset", 100.3, 122.5, 22);
    pair("after reset", 122.5, 100.3, -22);
    pair("after reset", 100.45, 100.55, 0);
    pair("after reset", 99.4, 101.6, 2);
    @(negedge steady_clk) forced_start = 1'b1;
    wait (forced_done);
    repeat (40) @(posedge steady_clk);
    if (forced_busy !== 1'b0 || forced_done !== 1'b1)
      fail("start held high gave more than one reading");
    @(negedge steady_clk) forced_start = 1'b0;
    repeat (5) @(posedge steady_clk);
    if (forced_done !== 1'b1 || forced_valid !== 1'b1)
      fail("done or valid fell before the next start");
    if (forced_checker.readings != 7)
      fail($sformatf("%0d forced readings ended, expected 7", forced_checker.readings));
    if (case_name.size() != 0) fail($sformatf("%0d edge cases never ran", case_name.size()));

    // pd in the reset phase, a start ignored in power-down, a wake-up alone
    forced_reading(1'b0);
    repeat (5) @(posedge steady_clk);
    power_down("the reset phase");
    @(negedge steady_clk) forced_start = 1'b1;
    repeat (10) @(posedge steady_clk);
    #1;
    if (forced_busy !== 1'b0 || forced.rst !== 1'b1 || forced.ref_pt !== 1'b0 || forced.meas !== 1'b0)
      fail("a start in power-down was not ignored");
    @(negedge steady_clk) forced_start = 1'b0;
    repeat (10) @(posedge steady_clk);
    wake_up(-1, "wake-up without a start");
    repeat (10) @(posedge steady_clk);

    // pd in the reference phase, a start in the cycle pd falls
    forced_reading(1'b0);
    wait (forced.ref_pt);
    repeat (30) @(posedge steady_clk);
    power_down("the reference phase");
    repeat (20) @(posedge steady_clk);
    pair("after a wake-up", 100.3, 104.4, 4);
    pair("after a wake-up", 104.4, 100.3, -4);
    pair("after a wake-up", 100.3, 101.4, 1);
    pair("after a wake-up", 101.4, 100.3, -1);
    wake_up(0, "start with pd's fall");
    wait (forced_done);
    #5;
    if (forced_valid !== 1'b1) fail("the reading after a wake-up is not valid");

    // pd in the measure phase, a start halfway through the wake-up
    pair("cut by pd", 100.3, 120.6, 20);
    forced_reading(1'b0);
    wait (forced.meas);
    repeat (50) @(posedge steady_clk);
    power_down("the measure phase");
    repeat (20) @(posedge steady_clk);
    pair("after a wake-up", 100.3, 110.4, 10);
    pair("after a wake-up", 110.4, 100.3, -10);
    pair("after a wake-up", 100.3, 100.4, 0);
    pair("after a wake-up", 100.4, 100.3, 0);
    wake_up(100, "start during the wake-up");
    wait (forced_done);
    #5;
    if (forced_valid !== 1'b1) fail("the reading after a wake-up is not valid");
    if (forced_checker.readings != 9 || forced_checker.cut_readings != 3)
      fail($sformatf("%0d readings and %0d cut by pd, expected 9 and 3", forced_checker.readings,
                     forced_checker.cut_readings));
    if (case_name.size() != 0) fail($sformatf("%0d edge cases never ran", case_name.size()));

    // self-test with a PTAT known answer timed out, and an ordinary part
    // timed out and out of range
    pair("known answer, PTAT never fires", -1.0, 100.3, -410);
    pair("known answer, PTAT swapped", 66.3, 66.3, 0);
    pair("known answer, CTAT", 66.3, 66.3, 0);
    pair("known answer, CTAT swapped", 66.3, 66.3, 0);
    pair("ordinary, CTAT never fires", 100.3, -1.0, 410);
    pair("ordinary", 100.3, 103.6, 3);
    pair("ordinary", 100.3, 103.6, 3);
    pair("ordinary", 100.3, 103.6, 3);
    forced_test = 1'b1;
    forced_reading(1'b0);
    wait (forced_done);
    #5;
    forced_test = 1'b0;
    if (forced_checker.tests != 1) fail("the forced self-test did not end");
    if (forced_data[4:0] !== 5'b11010 || forced_valid !== 1'b1 || forced_err !== 1'b0)
      fail($sformatf("forced self-test: flags %b valid %b err %b", forced_data[4:0], forced_valid,
                     forced_err));
    if (case_name.size() != 0) fail($sformatf("%0d edge cases never ran", case_name.size()));

    forced_done_all = 1'b1;
  end

  // ---- model on its own ramps, jittered clock ----

  // warm: x = 0.8 (D about +28.8), uneven delays, injection and noise
  logic warm_clk;
  logic warm_rst_n;
  logic warm_start = 1'b0;
  logic warm_fine = 1'b0;
  logic warm_test = 1'b0;
  logic warm_pd = 1'b0;
  logic warm_busy, warm_done, warm_valid, warm_err;
  logic [9:0] warm_count;
  logic [15:0] warm_data;

  tsense_model_clock #(.JITTER(0.052), .SEED(11)) warm_clock (.clk(warm_clk));

  tsense_model #(
      .I_CT(40e-9),
      .I_REF(90e-9),
      .DELAY_PT0_SLOW(520e-9),
      .DELAY_PT0_FAST(500e-9),
      .DELAY_PT1_SLOW(540e-9),
      .DELAY_PT1_FAST(515e-9),
      .DELAY_CT0_SLOW(510e-9),
      .DELAY_CT0_FAST(495e-9),
      .DELAY_CT1_SLOW(530e-9),
      .DELAY_CT1_FAST(505e-9),
      .START_PT(2e-3),
      .START_CT(2.5e-3),
      .START_REF(4e-3),
      .NOISE_CMP(0.2e-3),
      .NOISE_I(0.002),
      .SEED(7)
  ) warm (
      .clk(warm_clk),
      .rst_n(warm_rst_n),
      .start(warm_start),
      .fine(warm_fine),
      .busy(warm_busy),
      .done(warm_done),
      .valid(warm_valid),
      .err(warm_err),
      .count(warm_count),
      .data(warm_data),
      .pd(warm_pd),
      .test(warm_test)
  );

  reading_checker #(.NAME("warm")) warm_checker (
      .clk(warm_clk),
      .rst_n(warm_rst_n),
      .fine(warm_fine),
      .test(warm_test),
      .pd(warm_pd),
      .cmp_pt(warm.cmp_pt),
      .cmp_ct(warm.cmp_ct),
      .rst(warm.rst),
      .ref_pt(warm.ref_pt),
      .ref_ct(warm.ref_ct),
      .meas(warm.meas),
      .swap(warm.swap),
      .busy(warm_busy),
      .done(warm_done),
      .valid(warm_valid),
      .err(warm_err),
      .count(warm_count),
      .data(warm_data)
  );

  // cold: x = 1.2 (D about -23.5), noiseless, so its equations are checked
  logic cold_clk;
  logic cold_rst_n;
  logic cold_start = 1'b0;
  logic cold_fine = 1'b0;
  logic cold_test = 1'b0;
  logic cold_pd = 1'b0;
  logic cold_busy, cold_done, cold_valid, cold_err;
  logic [9:0] cold_count;
  logic [15:0] cold_data;

  localparam real ColdIct = 60e-9;
  localparam real ColdIref = 110e-9;
  localparam real ColdStartRef = 3e-3;
  localparam real ColdStartPt = 1e-3;
  localparam real ColdStartCt = 1.5e-3;

  tsense_model_clock #(.JITTER(0.052), .SEED(5)) cold_clock (.clk(cold_clk));

  tsense_model #(
      .I_CT(ColdIct),
      .I_REF(ColdIref),
      .DELAY_PT0_SLOW(560e-9),
      .DELAY_PT0_FAST(500e-9),
      .DELAY_PT1_SLOW(450e-9),
      .DELAY_PT1_FAST(470e-9),
      .DELAY_CT0_SLOW(520e-9),
      .DELAY_CT0_FAST(480e-9),
      .DELAY_CT1_SLOW(600e-9),
      .DELAY_CT1_FAST(540e-9),
      .START_PT(ColdStartPt),
      .START_CT(ColdStartCt),
      .START_REF(ColdStartRef),
      .SEED(3)
  ) cold (
      .clk(cold_clk),
      .rst_n(cold_rst_n),
      .start(cold_start),
      .fine(cold_fine),
      .busy(cold_busy),
      .done(cold_done),
      .valid(cold_valid),
      .err(cold_err),
      .count(cold_count),
      .data(cold_data),
      .pd(cold_pd),
      .test(cold_test)
  );

  reading_checker #(.NAME("cold")) cold_checker (
      .clk(cold_clk),
      .rst_n(cold_rst_n),
      .fine(cold_fine),
      .test(cold_test),
      .pd(cold_pd),
      .cmp_pt(cold.cmp_pt),
      .cmp_ct(cold.cmp_ct),
      .rst(cold.rst),
      .ref_pt(cold.ref_pt),
      .ref_ct(cold.ref_ct),
      .meas(cold.meas),
      .swap(cold.swap),
      .busy(cold_busy),
      .done(cold_done),
      .valid(cold_valid),
      .err(cold_err),
      .count(cold_count),
      .data(cold_data)
  );

  // self-test of a sound sensor: known answers near 64 cycles plus the
  // comparator delay and the synchroniser, inside the window
  logic sound_clk;
  logic sound_rst_n;
  logic sound_start = 1'b0;
  logic sound_fine = 1'b0;
  logic sound_test = 1'b0;
  logic sound_pd = 1'b0;
  logic sound_busy, sound_done, sound_valid, sound_err;
  logic [9:0] sound_count;
  logic [15:0] sound_data;

  tsense_model_clock #(.JITTER(0.052), .SEED(17)) sound_clock (.clk(sound_clk));

  tsense_model sound (
      .clk(sound_clk),
      .rst_n(sound_rst_n),
      .start(sound_start),
      .fine(sound_fine),
      .busy(sound_busy),
      .done(sound_done),
      .valid(sound_valid),
      .err(sound_err),
      .count(sound_count),
      .data(sound_data),
      .pd(sound_pd),
      .test(sound_test)
  );

  reading_checker #(.NAME("sound")) sound_checker (
      .clk(sound_clk),
      .rst_n(sound_rst_n),
      .fine(sound_fine),
      .test(sound_test),
      .pd(sound_pd),
      .cmp_pt(sound.cmp_pt),
      .cmp_ct(sound.cmp_ct),
      .rst(sound.rst),
      .ref_pt(sound.ref_pt),
      .ref_ct(sound.ref_ct),
      .meas(sound.meas),
      .swap(sound.swap),
      .busy(sound_busy),
      .done(sound_done),
      .valid(sound_valid),
      .err(sound_err),
      .count(sound_count),
      .data(sound_data)
  );

  // self-test with C_PT one unit out, so the PTAT known answer is long
  logic faulty_clk;
  logic faulty_rst_n;
  logic faulty_start = 1'b0;
  logic faulty_fine = 1'b0;
  logic faulty_test = 1'b0;
  logic faulty_pd = 1'b0;
  logic faulty_busy, faulty_done, faulty_valid, faulty_err;
  logic [9:0] faulty_count;
  logic [15:0] faulty_data;

  tsense_model_clock #(.JITTER(0.052), .SEED(23)) faulty_clock (.clk(faulty_clk));

  tsense_model #(.C_PT(5e-12)) faulty (
      .clk(faulty_clk),
      .rst_n(faulty_rst_n),
      .start(faulty_start),
      .fine(faulty_fine),
      .busy(faulty_busy),
      .done(faulty_done),
      .valid(faulty_valid),
      .err(faulty_err),
      .count(faulty_count),
      .data(faulty_data),
      .pd(faulty_pd),
      .test(faulty_test)
  );

  reading_checker #(.NAME("faulty")) faulty_checker (
      .clk(faulty_clk),
      .rst_n(faulty_rst_n),
      .fine(faulty_fine),
      .test(faulty_test),
      .pd(faulty_pd),
      .cmp_pt(faulty.cmp_pt),
      .cmp_ct(faulty.cmp_ct),
      .rst(faulty.rst),
      .ref_pt(faulty.ref_pt),
      .ref_ct(faulty.ref_ct),
      .meas(faulty.meas),
      .swap(faulty.swap),
      .busy(faulty_busy),
      .done(faulty_done),
      .valid(faulty_valid),
      .err(faulty_err),
      .count(faulty_count),
      .data(faulty_data)
  );

  // The cold model's held drop and edge times against its equations, with
  // the phase lengths taken from the clock. Slopes are I/C exactly here.
  real cold_ref_rise_ns, cold_meas_rise_ns;

  function automatic real interpolate(input real slope, input real slow, input real fast);
    return slow + (fast - slow) * (slope - 11.1e3) / (13.9e3 - 11.1e3);
  endfunction

  always @(posedge cold.ref_phase) cold_ref_rise_ns = $realtime;

  always @(negedge cold.ref_phase) begin
    real expected;
    expected = ColdStartRef + ColdIref * ($realtime - cold_ref_rise_ns) * 1e-9 / 8e-12;
    #0;
    if (cold.vref_drop - expected > 1e-9 || expected - cold.vref_drop > 1e-9)
      fail($sformatf("cold: held drop %0.6f V, equation %0.6f V", cold.vref_drop, expected));
  end

  always @(posedge cold.meas) cold_meas_rise_ns = $realtime;

  always @(negedge cold.meas)
    if (cold_rst_n === 1'b1) begin
      real pt_expected, ct_expected, slope_pt, slope_ct;
      slope_pt = 50e-9 / 4e-12;
      slope_ct = ColdIct / 4e-12;
      pt_expected = (cold.vref_drop - ColdStartPt) / slope_pt
          + (cold.swap ? interpolate(slope_pt, 450e-9, 470e-9) : interpolate(slope_pt, 560e-9, 500e-9));
      ct_expected = (cold.vref_drop - ColdStartCt) / slope_ct
          + (cold.swap ? interpolate(slope_ct, 600e-9, 540e-9) : interpolate(slope_ct, 520e-9, 480e-9));
      pt_expected = cold_meas_rise_ns + 1e9 * pt_expected;
      ct_expected = cold_meas_rise_ns + 1e9 * ct_expected;
      if (cold.pt_edge_ns - pt_expected > 0.001 || pt_expected - cold.pt_edge_ns > 0.001)
        fail($sformatf("cold: PTAT edge at %0.4f ns, equation %0.4f ns", cold.pt_edge_ns, pt_expected));
      if (cold.ct_edge_ns - ct_expected > 0.001 || ct_expected - cold.ct_edge_ns > 0.001)
        fail($sformatf("cold: CTAT edge at %0.4f ns, equation %0.4f ns", cold.ct_edge_ns, ct_expected));
      if (cold.pt_edge_ns != cold_checker.pt_edge_ns || cold.ct_edge_ns != cold_checker.ct_edge_ns)
        fail("cold: the model's edge times differ from its comparator nets");
    end

  initial begin
    fork
      begin
        #(3 * Period) warm_rst_n = 1'b1;
        @(negedge warm_clk) warm_start = 1'b1;
        wait (warm_busy);
        @(negedge warm_clk) warm_start = 1'b0;
        wait (warm_done);
        @(negedge warm_clk) warm_fine = 1'b1;
        warm_start = 1'b1;
        wait (warm_busy);
        @(negedge warm_clk) warm_start = 1'b0;
        wait (warm_done);
      end
      begin
        #(3 * Period) cold_rst_n = 1'b1;
        @(negedge cold_clk) cold_fine = 1'b1;
        cold_start = 1'b1;
        wait (cold_busy);
        @(negedge cold_clk) cold_start = 1'b0;
        wait (cold_done);
        @(negedge cold_clk) cold_fine = 1'b0;
        cold_start = 1'b1;
        wait (cold_busy);
        @(negedge cold_clk) cold_start = 1'b0;
        wait (cold_done);
      end
      begin
        #(3 * Period) sound_rst_n = 1'b1;
        @(negedge sound_clk) sound_fine = 1'b1;
        sound_test = 1'b1;
        sound_start = 1'b1;
        wait (sound_busy);
        @(negedge sound_clk) sound_start = 1'b0;
        wait (sound_done);
      end
      begin
        #(3 * Period) faulty_rst_n = 1'b1;
        @(negedge faulty_clk) faulty_test = 1'b1;
        faulty_start = 1'b1;
        wait (faulty_busy);
        @(negedge faulty_clk) faulty_start = 1'b0;
        wait (faulty_done);
      end
    join
    #10;
    if (sound_checker.tests != 1 || faulty_checker.tests != 1)
      fail("a self-test reading did not end");
    if (sound_data[4:0] !== 5'b00001)
      fail($sformatf("sound: self-test flags %b, expected a pass", sound_data[4:0]));
    if (faulty_data[4:0] !== 5'b00010)
      fail($sformatf("faulty: self-test flags %b, expected the PTAT known answer failed",
                     faulty_data[4:0]));
    #10;
    if (warm_checker.readings != 2 || cold_checker.readings != 2)
      fail("a model reading on its own ramps did not end");
    if ($signed(warm_data) < 64 * 26 || $signed(warm_data) > 64 * 32)
      fail($sformatf("warm: fine reading %0d, far from 64 x 28.8", $signed(warm_data)));
    if ($signed(cold_data) < -4 * 26 || $signed(cold_data) > -4 * 21)
      fail($sformatf("cold: fast reading %0d, far from 4 x -23.5", $signed(cold_data)));
    models_done_all = 1'b1;
  end

  // ---- verdict ----

  // Every reset falls after time zero, so the controllers see its edge.
  initial begin
    #10;
    forced_rst_n = 1'b0;
    warm_rst_n = 1'b0;
    cold_rst_n = 1'b0;
    sound_rst_n = 1'b0;
    faulty_rst_n = 1'b0;
  end


  initial begin
    fork
      wait (forced_done_all && models_done_all);
      begin
        #50ms;
        fail($sformatf("time limit reached with %0d forced, %0d warm and %0d cold readings ended",
                       forced_checker.readings, warm_checker.readings, cold_checker.readings));
      end
    join_any
    $display("failures = %0d",
             failures + forced_checker.failures + warm_checker.failures + cold_checker.failures
             + sound_checker.failures + faulty_checker.failures);
    $finish;
  end

endmodule
