// tally_ctrl

`timescale 1ns / 1ps

module tally_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    input  logic        wen,
    input  logic        wdata,
    input  logic [3:0]  waddr,
    input  logic [3:0]  trim,
    input  logic [15:0] act,
    output logic [15:0] rwl_en,
    output logic [15:0] wwl,
    output logic        wbl,
    output logic        wblb,
    output logic        chg,
    output logic        dis,
    output logic        rst_int,
    output logic [3:0]  trim_q,
    output logic [6:0]  count,
    output logic        valid,
    output logic        ovf,
    output logic        busy,
    output logic        cmp_hold
);

  localparam int unsigned INTEGRATE_FIRST = 16;
  localparam int unsigned COUNT_FIRST = 32;
  localparam int unsigned RESULT_CYCLE = 127;
  localparam int unsigned PEDESTAL = 4;
  // Hold RST closed for 80 cycles after reset and then through the first settle phase, 9.6 us in all:
  // VRST takes 8.6 us at ss_0C_1v08 to bring INT from 0 V to within 0.25 mV of VR.
  localparam int unsigned POWER_UP_CYCLES = 80;

  logic [6:0]  cycle;
  logic        running;
  logic [6:0]  power_up;
  logic [6:0]  counter;
  logic [15:0] pending;
  logic [15:0] pending_data;
  logic        write_hold;

  // next cycle of the frame
  logic       run_next;
  logic [6:0] cycle_next;

  always_comb begin
    if (running && cycle != 7'(RESULT_CYCLE)) begin
      run_next = 1'b1;
      cycle_next = cycle + 7'd1;
    end else begin
      run_next = start && power_up == '0;
      cycle_next = '0;
    end
  end

  // phases of the next cycle
  logic settle_next, integrate_next, count_next, wordlines_next;

  assign settle_next = run_next && cycle_next < 7'(INTEGRATE_FIRST);
  assign integrate_next = run_next && cycle_next >= 7'(INTEGRATE_FIRST) && cycle_next < 7'(COUNT_FIRST);
  assign count_next = run_next && cycle_next >= 7'(COUNT_FIRST);
  assign wordlines_next = settle_next || integrate_next;

  // discharge and its stop at the first edge after the crossing
  logic counting, crossed, dis_next;
  logic [6:0] counter_next;

  assign counting = running && dis && cycle >= 7'(COUNT_FIRST);
  assign crossed = counting && !cmp;

  always_comb begin
    counter_next = counter;
    if (run_next && cycle_next == 7'(COUNT_FIRST))
      counter_next = '0;
    else if (counting && cmp)
      counter_next = counter + 7'd1;
  end

  always_comb begin
    if (run_next && cycle_next == 7'(COUNT_FIRST))
      dis_next = 1'b1;
    else if (!count_next || crossed)
      dis_next = 1'b0;
    else
      dis_next = dis;
  end

  // result, less the pedestal, floored at zero
  logic result_edge;
  logic [6:0] result_count;

  assign result_edge = run_next && cycle_next == 7'(RESULT_CYCLE);
  assign result_count = (counter_next > 7'(PEDESTAL)) ? counter_next - 7'(PEDESTAL) : '0;

  // lowest pending row, issued only into a cycle with the wordlines off
  logic        issue;
  logic [3:0]  issue_row;

  always_comb begin
    issue_row = '0;
    for (int row = 15; row >= 0; row--)
      if (pending[row]) issue_row = 4'(row);
  end

  assign issue = (|pending) && !write_hold && !wordlines_next;

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      cycle <= '0;
      power_up <= 7'(POWER_UP_CYCLES);
      trim_q <= 4'b1000;
      rwl_en <= '0;
      chg <= 1'b0;
      dis <= 1'b0;
      rst_int <= 1'b1;
      counter <= '0;
      count <= '0;
      valid <= 1'b0;
      ovf <= 1'b0;
      busy <= 1'b1;
      cmp_hold <= 1'b1;
    end else begin
      running <= run_next;
      cycle <= cycle_next;
      if (power_up != '0) power_up <= power_up - 7'd1;
      busy <= run_next || power_up != '0;
      counter <= counter_next;
      dis <= dis_next;
      cmp_hold <= !dis_next;
      chg <= integrate_next;
      // INT is held at VRST whenever it is neither charged nor discharged: in the power-up wait, in
      // settle, from the stop to cycle 127, and while idle, so VRST has most of a frame to restore it
      rst_int <= !integrate_next && !dis_next;

      if (run_next && cycle_next == '0) begin
        trim_q <= trim;
        rwl_en <= act;
      end else if (!wordlines_next) begin
        rwl_en <= '0;
      end

      valid <= result_edge;
      if (result_edge) begin
        ovf <= dis_next;
        count <= dis_next ? 7'h7f : result_count;
      end
    end
  end

  // write decoder: one row a cycle with the word line up, then a cycle with the data held
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending <= '0;
      pending_data <= '0;
      write_hold <= 1'b0;
      wwl <= '0;
      wbl <= 1'b0;
      wblb <= 1'b1;
    end else begin
      write_hold <= issue;
      wwl <= '0;
      if (issue) begin
        pending[issue_row] <= 1'b0;
        wwl[issue_row] <= 1'b1;
        wbl <= pending_data[issue_row];
        wblb <= !pending_data[issue_row];
      end
      if (wen) begin
        pending[waddr] <= 1'b1;
        pending_data[waddr] <= wdata;
      end
    end
  end

endmodule
