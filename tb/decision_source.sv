`timescale 1ns/1ps

// Comparator stand-in: one seeded pseudo-random decision a period, 1 to 58 ns after cmp rises, so
// that it reaches the logic before the edge that loads the bit register. The loop model replaces
// this module with the same ports. The decision is unknown until the first cmp, as a latch at power-up.
module decision_source #(
    parameter int unsigned SEED = 32'h5eed_0001
) (
    input  logic [52:0] out_vec,
    output logic        decision
);
  `include "sequencer_pins.svh"

  int unsigned state = SEED;
  real delay_ns;

  `include "xorshift.svh"

  always @(posedge out_vec[CMP]) begin
    state = xorshift(state);
    delay_ns = 1.0 + (state % 57000) / 1000.0;
    state = xorshift(state);
    #(delay_ns) decision = state[16];
  end
endmodule
