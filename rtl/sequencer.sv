`timescale 1ns/1ps

module sequencer (
    input  logic [14:0] in_vec,
    output logic [52:0] out_vec
);

  localparam int TICKS = 16;
  localparam logic [5:0] HALVES = 6'(2 * TICKS);

  logic       clk;
  logic       rst_n;
  logic       decision;
  logic       fb_en;
  logic [6:0] cint;
  logic [3:0] cfb;

  assign clk      = in_vec[0];
  assign rst_n    = in_vec[1];
  assign decision = in_vec[2];
  assign fb_en    = in_vec[3];
  assign cint     = in_vec[10:4];
  assign cfb      = in_vec[14:11];

  // high while half tick h lies in [first, last), wrapping at the period
  function automatic logic window(input logic [5:0] h, input logic [5:0] first, input logic [5:0] last);
    if (first <= last) return h >= first && h < last;
    return h >= first || h < last;
  endfunction

  logic [3:0] tick;
  logic [3:0] next_tick;
  logic [5:0] even_half;
  logic [5:0] odd_half;

  assign next_tick = tick + 4'd1;
  assign even_half = {1'b0, next_tick, 1'b0};
  assign odd_half = {1'b0, tick, 1'b1};

  // registers on the rising edge set the even half ticks
  logic clr, decided, held_bit, chop;
  logic rst_e, cm2_e, cds_r_e, cds_s_e, int_r_e, cmp_e, iso_e, up_p_e, up_n_e, dn_e, dump_e;

  // a pulse is requested only for a decided bit with the loop closed
  logic fire_p, fire_n;
  assign fire_p = decided && fb_en && !held_bit;
  assign fire_n = decided && fb_en && held_bit;

  // reset asserts at once, so no output is ever unknown, and releases on a clock edge;
  // tick 15 during reset, so the first edge after release starts a period
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick     <= 4'(TICKS - 1);
      clr      <= 1'b1;
      decided  <= 1'b0;
      held_bit <= 1'b0;
      chop     <= 1'b0;
      rst_e    <= 1'b0;
      cm2_e    <= 1'b1;
      cds_r_e  <= 1'b1;
      cds_s_e  <= 1'b0;
      int_r_e  <= 1'b1;
      cmp_e    <= 1'b0;
      iso_e    <= 1'b0;
      up_p_e   <= 1'b0;
      up_n_e   <= 1'b0;
      dn_e     <= 1'b1;
      dump_e   <= 1'b1;
    end else begin
      tick <= next_tick;
      clr  <= 1'b0;

      // bit register, loaded at the start of the period after a decision
      if (next_tick == 4'd0 && cmp_e) begin
        decided  <= 1'b1;
        held_bit <= decision;
      end

      // integrator1's chopper turns over once a period at half tick 28, with cmp,
      // after integrator2 has let go of its output and before the bit moves c_fb1
      if (next_tick == 4'd14) chop <= ~chop;

      rst_e   <= window(even_half, 6'd0, 6'd4);
      cm2_e   <= window(even_half, 6'd4, HALVES);
      cds_r_e <= window(even_half, 6'd14, 6'd6);
      cds_s_e <= window(even_half, 6'd6, 6'd14);
      int_r_e <= window(even_half, 6'd28, 6'd14);
      cmp_e   <= window(even_half, 6'd28, HALVES);
      iso_e   <= window(even_half, 6'd2, 6'd16);
      up_p_e  <= window(even_half, 6'd16, HALVES) && fire_p;
      up_n_e  <= window(even_half, 6'd16, HALVES) && fire_n;
      dn_e    <= window(even_half, 6'd16, 6'd2);
      dump_e  <= window(even_half, 6'd0, 6'd2);
    end
  end

  // registers on the falling edge set the odd half ticks
  logic rst_o, cm1_o, cds_r_o, cds_s_o, sns_o, int_s_o, dn_p_o, dn_n_o, dump_o, pre_o, pulse_o;

  // the pull-up opens a half tick before the period ends and the stator floats at vhv until both
  // pull-downs close at the period's start; both open a half tick later for the stators' precharge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // at its half tick 31 level, so the first period's rst spans half ticks 0 to 3 however the
      // release falls against the clock; rst_e holds rst low during reset
      rst_o   <= 1'b1;
      cm1_o   <= 1'b0;
      cds_r_o <= 1'b1;
      cds_s_o <= 1'b0;
      sns_o   <= 1'b0;
      int_s_o <= 1'b0;
      dn_p_o  <= 1'b1;
      dn_n_o  <= 1'b1;
      dump_o  <= 1'b1;
      pre_o   <= 1'b0;
      pulse_o <= 1'b0;
    end else begin
      rst_o   <= window(odd_half, 6'd31, 6'd3);
      cm1_o   <= window(odd_half, 6'd1, 6'd3);
      cds_r_o <= window(odd_half, 6'd15, 6'd7);
      cds_s_o <= window(odd_half, 6'd7, 6'd15);
      sns_o   <= window(odd_half, 6'd7, 6'd15);
      int_s_o <= window(odd_half, 6'd15, 6'd27);
      dn_p_o  <= window(odd_half, 6'd17, HALVES) && !fire_p;
      dn_n_o  <= window(odd_half, 6'd17, HALVES) && !fire_n;
      dump_o  <= window(odd_half, 6'd31, 6'd1);
      pre_o   <= window(odd_half, 6'd1, 6'd3);
      pulse_o <= window(odd_half, 6'd1, 6'd31);
    end
  end

  // phases, each edge from one register only
  logic rst, cm1, cm2, cds_r, cds_s, sns, int_s, int_r, cmp, iso, up_p, up_n, dn_p, dn_n, pre;

  // rst releases at half tick 3, three half ticks before the reset sample, for the front end's recovery
  assign rst   = rst_e & rst_o;
  assign cm1   = cm1_o;
  assign cm2   = cm2_e;
  assign cds_r = cds_r_e & cds_r_o;
  assign cds_s = cds_s_e & cds_s_o;
  assign sns   = sns_o;
  assign int_s = int_s_o;
  assign int_r = int_r_e;
  assign cmp   = cmp_e;
  assign iso   = iso_e;
  assign up_p  = up_p_e & pulse_o;
  assign up_n  = up_n_e & pulse_o;
  assign dn_p  = (dn_e & dn_p_o) | (dump_e & dump_o);
  assign dn_n  = (dn_e & dn_n_o) | (dump_e & dump_o);
  assign pre   = dump_e & pre_o;

  assign out_vec = {
    ~clr, ~chop, chop, pre,
    ~cfb, cfb, ~cint, cint,
    held_bit, ~held_bit, held_bit,
    ~dn_n, dn_n, ~dn_p, dn_p, ~up_n, up_n, ~up_p, up_p,
    ~iso, iso, cmp, ~int_r, int_r, ~int_s, int_s, sns, cds_r, cds_s,
    ~cm2, cm2, ~cm1, cm1, rst, clr
  };

endmodule
