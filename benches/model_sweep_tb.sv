// model sweep testbench

`timescale 1ns / 1ps

module model_sweep_tb #(
    parameter real GAIN_ERROR = 0.0,
    parameter real OFFSET = 0.0,
    parameter real UNIT_SCALE = 1.0
);

  localparam real PERIOD = 100.0;
  localparam int MAX_FRAMES = 64;

  real vdda = 1.2;
  real vdd = 1.2;
  real iref = 100.0e-9;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [15:0] act = '0;
  logic wen = 1'b0;
  logic [3:0] waddr = '0;
  logic wdata = 1'b0;
  logic [3:0] trim = 4'd8;
  logic [6:0] count;
  logic valid, ovf, busy;

  column_tally_model #(
      .GAIN_ERROR(GAIN_ERROR),
      .OFFSET(OFFSET),
      .UNIT_SCALE(UNIT_SCALE)
  ) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int cells [0:MAX_FRAMES-1];
  int frames;

  // read the code and the list of cell counts
  function automatic void read_plan();
    string list, item;
    int code, number, first;
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 15)
      $fatal(1, "model_sweep_tb: give +code=0..15");
    trim = 4'(code);
    if (!$value$plusargs("cells=%s", list))
      $fatal(1, "model_sweep_tb: give +cells=N,N,...");
    frames = 0;
    first = 0;
    for (int i = 0; i <= list.len(); i++)
      if (i == list.len() || list[i] == ",") begin
        item = list.substr(first, i - 1);
        if ($sscanf(item, "%d", number) != 1 || number < 0 || number > 16 || frames == MAX_FRAMES)
          $fatal(1, "model_sweep_tb: %s in +cells is not a cell count from 0 to 16", item);
        cells[frames++] = number;
        first = i + 1;
      end
    void'($value$plusargs("vdda=%f", vdda));
    vdd = vdda;
    void'($value$plusargs("iref=%f", iref));
  endfunction

  function automatic logic [15:0] lowest_rows(input int number);
    return 16'((32'd1 << number) - 1);
  endfunction

  initial begin
    read_plan();
    $display("model sweep: code %0d, %0d frames, VDDA %.3f V, IREF %.4g A", trim, frames, vdda, iref);

    // release reset and write a 1 into every row in the power-up wait
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    for (int row = 0; row < 16; row++) begin
      @(posedge clk);
      #1 wen = 1'b1;
      waddr = 4'(row);
      wdata = 1'b1;
    end
    @(posedge clk);
    #1 wen = 1'b0;

    // run the frames back to back
    act = lowest_rows(cells[0]);
    start = 1'b1;
    for (int frame = 0; frame < frames; frame++) begin
      do @(negedge clk); while (valid !== 1'b1);
      if (frame + 1 < frames) act = lowest_rows(cells[frame + 1]);
      if ($isunknown(count) || $isunknown(ovf))
        $fatal(1, "model_sweep_tb: frame %0d gave an unknown result", frame);
      $display("frame %0d: cells %0d count %0d ovf %0d", frame, cells[frame], count, ovf);
    end
    $display("model sweep done");
    $finish;
  end

  // stop a run that never strobes
  initial begin
    #((90 + 130 * MAX_FRAMES) * PERIOD);
    $fatal(1, "model_sweep_tb: no result within %0d frames", MAX_FRAMES);
  end

endmodule
