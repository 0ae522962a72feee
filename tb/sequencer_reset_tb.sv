`timescale 1ns/1fs

module sequencer_reset_tb;
  `include "sequencer_pins.svh"

  localparam real HALF_NS = 15.625;
  localparam int HALVES = 32;
  localparam int CASES = 10;
  localparam int AFTER_PERIODS = 6;
  localparam int PRINTED = 40;

  logic clk = 1'b0;
  logic [CASES-1:0] rst_n = '1;
  logic [CASES-1:0] decision;
  logic [CASES-1:0] watched = '0;
  logic [CASES*OUTPUTS-1:0] out_vecs;
  logic [CASES*OUTPUTS-1:0] unknown = '0;
  int unknown_starts = 0;
  int finished = 0;

  always #(HALF_NS) clk = ~clk;

  // one logic a case, each with every register unknown until its own reset
  for (genvar index = 0; index < CASES; index++) begin : cases
    logic [INPUTS-1:0] in_vec;
    assign in_vec = {4'd3, 7'd44, 1'b1, decision[index], rst_n[index], clk};
    sequencer dut (.in_vec(in_vec), .out_vec(out_vecs[index*OUTPUTS +: OUTPUTS]));
    decision_source #(.SEED(32'h5eed_0100 + index))
        comparator (.out_vec(out_vecs[index*OUTPUTS +: OUTPUTS]), .decision(decision[index]));
  end

  task automatic look(input int index);
    int bit_index;
    for (int pin = 0; pin < OUTPUTS; pin++) begin
      bit_index = index * OUTPUTS + pin;
      if (watched[index] && out_vecs[bit_index] !== 1'b0 && out_vecs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    end
  endtask

  // release instants, from a rising edge for cases 0 to 4 and from a falling edge for 5 to 9
  function automatic real release_offset(input int index);
    case (index % 5)
      0: return -HALF_NS / 4;
      1: return -0.001;
      2: return 0.0;
      3: return 0.001;
      default: return HALF_NS / 4;
    endcase
  endfunction

  // reset asserted off the grid, at a different instant in each case, and released about three periods on
  for (genvar index = 0; index < CASES; index++) begin : drive
    initial begin
      real asserted, released;
      int edge_number;
      asserted = 2 * HALVES * HALF_NS + 3.3 + 7.1 * index;
      edge_number = 5 * HALVES + 2 * index + (index < 5 ? 1 : 0);
      released = edge_number * HALF_NS + release_offset(index);

      #(asserted - 0.001);
      if ($isunknown(out_vecs[index*OUTPUTS +: OUTPUTS])) unknown_starts++;
      #0.001 rst_n[index] = 1'b0;
      #0.001 watched[index] = 1'b1;
      look(index);
      #(released - $realtime) rst_n[index] = 1'b1;
      #(AFTER_PERIODS * HALVES * HALF_NS);
      look(index);
      watched[index] = 1'b0;
      finished++;
    end
  end

  // every output, four times a half tick and never on an edge
  initial begin
    #(HALF_NS / 8);
    forever begin
      for (int index = 0; index < CASES; index++) look(index);
      #(HALF_NS / 4);
    end
  end

  initial begin
    int count, printed;
    #((5 * HALVES + 2 * CASES + 2 + AFTER_PERIODS * HALVES) * HALF_NS);
    count = 0;
    printed = 0;
    for (int index = 0; index < CASES; index++)
      for (int pin = 0; pin < OUTPUTS; pin++)
        if (unknown[index * OUTPUTS + pin]) begin
          count++;
          printed++;
          if (printed <= PRINTED) $display("FAIL case %0d: %s unknown after reset", index, pin_name(pin));
        end
    if (finished != CASES) $display("FAIL %0d of %0d cases finished", finished, CASES);
    $display("cases = %0d", finished);
    $display("unknown_starts = %0d", unknown_starts);
    $display("unknown_outputs = %0d", count);
    $display("sequencer_reset_tb done");
    $finish;
  end
endmodule
