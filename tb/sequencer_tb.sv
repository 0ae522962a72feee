`timescale 1ns/1fs

module sequencer_tb;
  `include "sequencer_pins.svh"

  localparam real HALF_NS = 15.625;
  localparam real SAMPLE_NS = 5.0;
  localparam real DECISION_NS = 14.0;
  localparam int HALVES = 32;
  localparam int MOST_PERIODS = 300;
  localparam int PRINTED = 40;

  // 100 ns from the sense edge to the sensed sample, in whole half ticks
  localparam int SENSE_HALVES = 7;

  // fewest pulses of each bit, and periods with fb_en low, for a run to count
  localparam int LEAST_PULSES = 100;
  localparam int LEAST_OPEN = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fb_en = 1'b1;
  logic decision;
  logic [6:0] cint = '0;
  logic [3:0] cfb = '0;
  logic [INPUTS-1:0] in_vec;
  logic [OUTPUTS-1:0] out_vec;

  assign in_vec = {cfb, cint, fb_en, decision, rst_n, clk};

  sequencer dut (.in_vec(in_vec), .out_vec(out_vec));
  decision_source #(.SEED(32'h5eed_0001)) comparator (.out_vec(out_vec), .decision(decision));

  always #(HALF_NS) clk = ~clk;

  // samples of the current segment, 5 ns after each clock edge
  logic [OUTPUTS-1:0] trace [0:HALVES*MOST_PERIODS-1];
  logic [10:0] codes [0:HALVES*MOST_PERIODS-1];
  logic decided [0:MOST_PERIODS-1];
  logic closed [0:MOST_PERIODS-1];

  int failures = 0;
  int segment = -1;
  int period_now = -1;
  int periods = 0;
  int planned = 0;
  int open_periods = 0;
  int pulses [0:1];
  int unsigned random_state = 32'hc0de_0001;
  bit armed = 0;

  task automatic fail(input int period, input string message);
    failures++;
    if (failures <= PRINTED) $display("FAIL segment %0d period %0d: %s", segment, period, message);
  endtask

  `include "xorshift.svh"

  // phase table: output, half tick at which it rises and half tick at which it falls
  localparam int FIXED = 11;

  task automatic fixed_phase(input int row, output int pin, output int rise, output int fall);
    case (row)
      0:  begin pin = RST;   rise = 0;  fall = 3;  end
      1:  begin pin = CM1;   rise = 1;  fall = 3;  end
      2:  begin pin = CM2;   rise = 4;  fall = 0;  end
      3:  begin pin = PRE;   rise = 1;  fall = 2;  end
      4:  begin pin = ISO;   rise = 2;  fall = 16; end
      5:  begin pin = CDS_R; rise = 15; fall = 6;  end
      6:  begin pin = CDS_S; rise = 7;  fall = 14; end
      7:  begin pin = SNS;   rise = 7;  fall = 15; end
      8:  begin pin = INT_S; rise = 15; fall = 27; end
      9:  begin pin = INT_R; rise = 28; fall = 14; end
      10: begin pin = CMP;   rise = 28; fall = 0;  end
    endcase
  endtask

  // force pulse of the held bit's side, both pull-downs at dump, the other side's pull-down through fb
  localparam int PULSE_RISE = 16;
  localparam int PULSE_FALL = 31;
  localparam int DUMP_RISE = 0;
  localparam int DUMP_FALL = 1;
  localparam int HOLD_RISE = 17;
  localparam int HOLD_FALL = 0;
  localparam int CHOP_TURN = 28;

  // non-overlap: the second output may be high only once the first has been low for this many half ticks
  localparam int GAPS = 24;

  task automatic gap_row(input int row, output int first, output int second, output int least);
    case (row)
      0:  begin first = ISO;   second = UP_P;  least = 0; end
      1:  begin first = ISO;   second = UP_N;  least = 0; end
      2:  begin first = UP_P;  second = ISO;   least = 1; end
      3:  begin first = UP_N;  second = ISO;   least = 1; end
      4:  begin first = DN_P;  second = UP_P;  least = 0; end
      5:  begin first = UP_P;  second = DN_P;  least = 1; end
      6:  begin first = DN_N;  second = UP_N;  least = 0; end
      7:  begin first = UP_N;  second = DN_N;  least = 1; end
      8:  begin first = UP_P;  second = UP_N;  least = 0; end
      9:  begin first = UP_N;  second = UP_P;  least = 0; end
      10: begin first = CDS_R; second = CDS_S; least = 1; end
      11: begin first = CDS_S; second = CDS_R; least = 1; end
      12: begin first = INT_R; second = INT_S; least = 1; end
      13: begin first = INT_S; second = INT_R; least = 1; end
      14: begin first = CM1;   second = CM2;   least = 1; end
      15: begin first = CM2;   second = CM1;   least = 1; end
      16: begin first = CDS_R; second = SNS;   least = 1; end
      17: begin first = SNS;   second = CDS_R; least = 0; end
      18: begin first = DN_P;  second = PRE;   least = 0; end
      19: begin first = PRE;   second = DN_P;  least = 0; end
      20: begin first = DN_N;  second = PRE;   least = 0; end
      21: begin first = PRE;   second = DN_N;  least = 0; end
      22: begin first = ISO;   second = PRE;   least = 0; end
      23: begin first = PRE;   second = ISO;   least = 0; end
    endcase
  endtask

  // order within a period: the second edge at least this many half ticks after the first
  localparam int ORDERS = 8;

  task automatic order_row(input int row, output string name, output int first, output logic first_rises,
                           output int second, output logic second_rises, output int least);
    case (row)
      0: begin name = "rst release to reset sample";  first = RST;   first_rises = 0; second = CDS_R; second_rises = 0; least = 1; end
      1: begin name = "reset sample to sense edge";   first = CDS_R; first_rises = 0; second = SNS;   second_rises = 1; least = 1; end
      2: begin name = "sense edge to sensed sample";  first = SNS;   first_rises = 1; second = CDS_S; second_rises = 0; least = SENSE_HALVES; end
      3: begin name = "sensed sample to fall of sns"; first = CDS_S; first_rises = 0; second = SNS;   second_rises = 0; least = 1; end
      4: begin name = "fall of sns to fall of iso";   first = SNS;   first_rises = 0; second = ISO;   second_rises = 0; least = 1; end
      5: begin name = "rise of iso to sense edge";    first = ISO;   first_rises = 1; second = SNS;   second_rises = 1; least = 1; end
      6: begin name = "sensed sample to int_s";       first = CDS_S; first_rises = 0; second = INT_S; second_rises = 1; least = 1; end
      7: begin name = "end of int_s to cmp";          first = INT_S; first_rises = 0; second = CMP;   second_rises = 1; least = 1; end
    endcase
  endtask

  localparam int PAIRS = 12;

  task automatic complement_row(input int row, output int pin, output int complement);
    case (row)
      0:  begin pin = CM1;   complement = CM1B;   end
      1:  begin pin = CM2;   complement = CM2B;   end
      2:  begin pin = INT_S; complement = INT_SB; end
      3:  begin pin = INT_R; complement = INT_RB; end
      4:  begin pin = ISO;   complement = ISOB;   end
      5:  begin pin = UP_P;  complement = UP_PB;  end
      6:  begin pin = UP_N;  complement = UP_NB;  end
      7:  begin pin = DN_P;  complement = DN_PB;  end
      8:  begin pin = DN_N;  complement = DN_NB;  end
      9:  begin pin = BITD;  complement = BITDB;  end
      10: begin pin = CHOP;  complement = CHOPB;  end
      11: begin pin = CLR;   complement = CLRB;   end
    endcase
  endtask

  function automatic logic [31:0] mask(input int rise, input int fall);
    logic [31:0] result;
    for (int half = 0; half < HALVES; half++)
      result[half] = rise < fall ? half >= rise && half < fall : half >= rise || half < fall;
    return result;
  endfunction

  function automatic logic [31:0] observed(input int period, input int pin);
    logic [31:0] result;
    for (int half = 0; half < HALVES; half++) result[half] = trace[period * HALVES + half][pin];
    return result;
  endfunction

  // half ticks at which a pattern is high, as spans, with unknown ones marked
  function automatic string spans(input logic [31:0] pattern);
    string text = "";
    int start = -1;
    for (int half = 0; half <= HALVES; half++) begin
      if (half < HALVES && pattern[half] === 1'b1) begin
        if (start < 0) start = half;
      end else if (start >= 0) begin
        if (start == half - 1) text = {text, $sformatf(" %0d", start)};
        else text = {text, $sformatf(" %0d-%0d", start, half - 1)};
        start = -1;
      end
      if (half < HALVES && pattern[half] !== 1'b1 && pattern[half] !== 1'b0) text = {text, $sformatf(" %0d:x", half)};
    end
    if (text == "") text = " none";
    return text;
  endfunction

  function automatic logic opposite(input logic first, input logic second);
    return (first === 1'b0 && second === 1'b1) || (first === 1'b1 && second === 1'b0);
  endfunction

  // half tick of the period at which pin rises (or falls), -1 if it does not
  function automatic int edge_at(input int period, input int pin, input logic rises);
    int found;
    int index;
    found = -1;
    for (int half = HALVES - 1; half >= (period == 0 ? 1 : 0); half--) begin
      index = period * HALVES + half;
      if (trace[index - 1][pin] === !rises && trace[index][pin] === rises) found = half;
    end
    return found;
  endfunction

  task automatic compare(input int period, input int pin, input logic [31:0] expected);
    logic [31:0] seen;
    seen = observed(period, pin);
    if (seen !== expected)
      fail(period, $sformatf("%s high at%s, expected at%s", pin_name(pin), spans(seen), spans(expected)));
  endtask

  task automatic check_period(input int period);
    string name;
    int pin, complement, rise, fall, first, second, least, from, to, index, up_count;
    logic first_rises, second_rises, held, fires, bad;
    logic [31:0] pulse, hold_p, hold_n;
    logic [6:0] cint_in;
    logic [3:0] cfb_in;

    // phase table
    for (int row = 0; row < FIXED; row++) begin
      fixed_phase(row, pin, rise, fall);
      compare(period, pin, mask(rise, fall));
    end

    // held bit, force pulse and pull-downs; the bit decided in the period before is held here
    held = period == 0 ? 1'b0 : decided[period - 1];
    fires = period > 0 && closed[period] === 1'b1;
    pulse = mask(PULSE_RISE, PULSE_FALL);
    hold_p = fires && !held ? '0 : mask(HOLD_RISE, HOLD_FALL);
    hold_n = fires && held ? '0 : mask(HOLD_RISE, HOLD_FALL);
    compare(period, BIT, {32{held}});
    compare(period, BITD, {32{held}});
    compare(period, UP_P, fires && !held ? pulse : '0);
    compare(period, UP_N, fires && held ? pulse : '0);
    compare(period, DN_P, mask(DUMP_RISE, DUMP_FALL) | hold_p);
    compare(period, DN_N, mask(DUMP_RISE, DUMP_FALL) | hold_n);
    compare(period, CHOP, period % 2 == 0 ? mask(CHOP_TURN, 0) : ~mask(CHOP_TURN, 0));
    compare(period, CLR, '0);

    up_count = (observed(period, UP_P) !== '0) + (observed(period, UP_N) !== '0);
    if (period == 0 && up_count != 0)
      fail(period, "a pull-up closed before the first decision");
    else if (fires && (up_count != 1 || observed(period, held ? UP_N : UP_P) === '0))
      fail(period, $sformatf("held bit %b drove %0d pull-ups, expected up_%s alone", held, up_count, held ? "n" : "p"));
    else if (!fires && up_count != 0)
      fail(period, "a pull-up closed with fb_en low");
    if (fires) pulses[held]++;
    if (closed[period] === 1'b0) open_periods++;

    // non-overlap, looking back into the period before
    for (int row = 0; row < GAPS; row++) begin
      gap_row(row, first, second, least);
      bad = 0;
      for (index = period * HALVES; index < (period + 1) * HALVES; index++)
        if (trace[index][second] !== 1'b0)
          for (int back = 0; back <= least && back <= index; back++)
            if (trace[index - back][first] !== 1'b0) bad = 1;
      if (bad && least == 0)
        fail(period, $sformatf("%s high with %s", pin_name(second), pin_name(first)));
      else if (bad)
        fail(period, $sformatf("%s high within %0d half tick of %s", pin_name(second), least, pin_name(first)));
    end

    // order and intervals
    for (int row = 0; row < ORDERS; row++) begin
      order_row(row, name, first, first_rises, second, second_rises, least);
      from = edge_at(period, first, first_rises);
      to = edge_at(period, second, second_rises);
      if (from < 0 || to < 0)
        fail(period, $sformatf("%s: an edge is missing (%0d, %0d)", name, from, to));
      else if (to - from < least)
        fail(period, $sformatf("%s: %0d half ticks, at least %0d", name, to - from, least));
    end

    // complements, and the trim codes as they were applied
    for (int row = 0; row < PAIRS; row++) begin
      complement_row(row, pin, complement);
      bad = 0;
      for (index = period * HALVES; index < (period + 1) * HALVES; index++)
        if (!opposite(trace[index][pin], trace[index][complement])) bad = 1;
      if (bad) fail(period, $sformatf("%s is not the complement of %s", pin_name(complement), pin_name(pin)));
    end
    bad = 0;
    for (index = period * HALVES; index < (period + 1) * HALVES; index++) begin
      cint_in = codes[index][6:0];
      cfb_in = codes[index][10:7];
      if (trace[index][CINT0_Q +: 7] !== cint_in || trace[index][CINT0B +: 7] !== ~cint_in
          || trace[index][CFB0_Q +: 4] !== cfb_in || trace[index][CFB0B +: 4] !== ~cfb_in
          || $isunknown(codes[index]))
        bad = 1;
    end
    if (bad) fail(period, "a trim code or its complement differs from the code applied");
  endtask

  // the logic's state while reset is asserted: stators held low, no pull-up, iso open, bit cleared
  task automatic check_reset(inout logic [6:0] seen);
    logic [OUTPUTS-1:0] now;
    now = out_vec;
    if (now[UP_P] !== 1'b0 || now[UP_N] !== 1'b0) seen[0] = 1;
    if (now[DN_P] !== 1'b1 || now[DN_N] !== 1'b1) seen[1] = 1;
    if (now[ISO] !== 1'b0 || now[PRE] !== 1'b0) seen[2] = 1;
    if (now[BITD] !== 1'b0 || now[BIT] !== 1'b0) seen[3] = 1;
    if (now[CLR] !== 1'b1 || now[CLRB] !== 1'b0) seen[4] = 1;
    if (now[CMP] !== 1'b0) seen[5] = 1;
    if ($isunknown(now)) seen[6] = 1;
  endtask

  // phase outputs may change on the clock's edges only
  localparam logic [OUTPUTS-1:0] CODE_PINS = {{(OUTPUTS - CFB0B - 4){1'b0}}, {(CFB0B + 4 - CINT0_Q){1'b1}}, {CINT0_Q{1'b0}}};
  logic [OUTPUTS-1:0] last_phases;

  always @(out_vec) begin
    real position;
    if (armed && rst_n === 1'b1 && (out_vec & ~CODE_PINS) !== last_phases) begin
      position = $realtime / HALF_NS;
      if (position - $floor(position + 0.5) > 1e-9 || $floor(position + 0.5) - position > 1e-9)
        fail(period_now, $sformatf("a phase output changed at %.4f ns, off the half ticks", $realtime));
    end
    last_phases = out_vec & ~CODE_PINS;
  end

  task automatic run_segment(input logic after_rise, input real offset_ns, input logic closed_first,
                             input int count, input int open_at, input int close_at);
    logic [6:0] seen;
    string text;
    int index;
    seen = '0;
    segment++;
    planned += count;

    // assert reset off the half-tick grid and hold it for two periods
    armed = 0;
    rst_n = 1'b0;
    #0.001 check_reset(seen);
    repeat (2 * HALVES) begin
      @(clk);
      #(SAMPLE_NS) check_reset(seen);
    end
    if (seen != 0) begin
      text = "wrong in reset:";
      if (seen[0]) text = {text, " pull-up"};
      if (seen[1]) text = {text, " pull-down"};
      if (seen[2]) text = {text, " iso or pre"};
      if (seen[3]) text = {text, " bit"};
      if (seen[4]) text = {text, " clr"};
      if (seen[5]) text = {text, " cmp"};
      if (seen[6]) text = {text, " unknown output"};
      fail(-1, text);
    end

    // release at the given offset after a clock edge; the next rising edge starts period 0
    if (after_rise) @(posedge clk);
    else @(negedge clk);
    #(offset_ns) rst_n = 1'b1;
    fb_en = closed_first;
    @(posedge clk);
    last_phases = out_vec & ~CODE_PINS;
    armed = 1;

    for (int period = 0; period < count; period++) begin
      period_now = period;
      for (int half = 0; half < HALVES; half++) begin
        index = period * HALVES + half;
        #(SAMPLE_NS);
        trace[index] = out_vec;
        codes[index] = {cfb, cint};
        if (clk !== (half % 2 == 0)) fail(period, "the testbench lost the clock");
        if (half == 4 && period == open_at) fb_en = 1'b0;
        if (half == 4 && period == close_at) fb_en = 1'b1;
        if (half == 8) begin
          random_state = xorshift(random_state);
          {cfb, cint} = random_state[20:10];
        end
        if (half == 16) closed[period] = fb_en;
        if (half == HALVES - 1) begin
          #(DECISION_NS - SAMPLE_NS);
          decided[period] = decision;
          if (decision !== 1'b0 && decision !== 1'b1) fail(period, "the comparator gave no decision");
          #(HALF_NS - DECISION_NS);
        end else begin
          #(HALF_NS - SAMPLE_NS);
        end
      end
      check_period(period);
      periods++;
    end

    // into the next period's force pulse, where the next reset is asserted
    #(20 * HALF_NS + 3.3);
  endtask

  initial begin
    // two periods with every register unknown
    #(2 * HALVES * HALF_NS + 3.3);

    run_segment(1, 5.0, 1'b1, 300, 150, 225);
    run_segment(0, HALF_NS / 2, 1'b0, 200, -1, 100);
    run_segment(0, HALF_NS - 0.001, 1'b1, 100, -1, -1);
    run_segment(0, 0.001, 1'b0, 100, -1, 50);
    run_segment(1, HALF_NS - 0.001, 1'b1, 100, 60, -1);

    if (periods != planned) fail(-1, $sformatf("%0d periods checked of %0d", periods, planned));
    if (pulses[0] < LEAST_PULSES || pulses[1] < LEAST_PULSES)
      fail(-1, $sformatf("too few pulses to judge: %0d of bit 0, %0d of bit 1", pulses[0], pulses[1]));
    if (open_periods < LEAST_OPEN) fail(-1, $sformatf("too few periods with fb_en low: %0d", open_periods));

    $display("periods = %0d", periods);
    $display("open_periods = %0d", open_periods);
    $display("pulses = %0d", pulses[0] + pulses[1]);
    $display("failures = %0d", failures);
    $display("sequencer_tb done");
    $finish;
  end
endmodule
