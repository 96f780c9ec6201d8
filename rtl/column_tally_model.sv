// column_tally_model

`timescale 1ns / 1ps

module column_tally_model #(
    parameter real GAIN_ERROR = 0.0,
    parameter real OFFSET = 0.0,
    parameter real UNIT_SCALE = 1.0
) (
    input  real         vdda,
    input  real         vdd,
    input  real         iref,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] act,
    input  logic        wen,
    input  logic [3:0]  waddr,
    input  logic        wdata,
    input  logic [3:0]  trim,
    output logic [6:0]  count,
    output logic        valid,
    output logic        ovf,
    output logic        busy
);

  logic [15:0] rwl_en, wwl;
  logic [3:0] trim_q;
  logic wbl, wblb, chg, dis, rst_int, cmp, cmp_hold;

  tally_ctrl logic_block (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .wen(wen),
      .wdata(wdata),
      .waddr(waddr),
      .trim(trim),
      .act(act),
      .rwl_en(rwl_en),
      .wwl(wwl),
      .wbl(wbl),
      .wblb(wblb),
      .chg(chg),
      .dis(dis),
      .rst_int(rst_int),
      .trim_q(trim_q),
      .count(count),
      .valid(valid),
      .ovf(ovf),
      .busy(busy),
      .cmp_hold(cmp_hold)
  );

  column_model #(
      .GAIN_ERROR(GAIN_ERROR),
      .OFFSET(OFFSET),
      .UNIT_SCALE(UNIT_SCALE)
  ) analog (
      .vdda(vdda),
      .iref(iref),
      .clk(clk),
      .rwl_en(rwl_en),
      .wwl(wwl),
      .wbl(wbl),
      .wblb(wblb),
      .chg(chg),
      .dis(dis),
      .rst_int(rst_int),
      .trim_q(trim_q),
      .cmp_hold(cmp_hold),
      .cmp(cmp)
  );

endmodule
