// tally_ctrl testbench

`timescale 1ns / 1ps

module tb_tally_ctrl;

  localparam real PERIOD = 100.0;
  localparam int POWER_UP_CYCLES = 80;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        cmp = 1'b0;
  logic        wen = 1'b0;
  logic        wdata = 1'b0;
  logic [3:0]  waddr = '0;
  logic [3:0]  trim = 4'd8;
  logic [15:0] act = '0;
  logic [15:0] rwl_en, wwl;
  logic        wbl, wblb, chg, dis, rst_int, valid, ovf, busy, cmp_hold;
  logic [3:0]  trim_q;
  logic [6:0]  count;

  tally_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  logic [58:0] outputs;
  assign outputs = {rwl_en, wwl, wbl, wblb, chg, dis, rst_int, trim_q, count, valid, ovf, busy, cmp_hold};

  // Icarus's $isunknown and $countones gave wrong answers here, so both are written out.
  function automatic bit unknown(input logic [58:0] bits);
    unknown = (^bits) === 1'bx;
  endfunction

  int passed = 0;
  int failed = 0;

  task automatic expect_true(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // column stand-in: stored weights and the charge left on the integrator, in unit-cycles
  logic [15:0] weights = '0;
  real charge = 0.0;
  real offset = 0.0;
  bit  stuck_high = 1'b0;
  int  active_cells;

  always @(posedge clk) begin
    for (int row = 0; row < 16; row++)
      if (wwl[row]) weights[row] <= wbl;
  end

  always @(posedge clk) begin
    if (rst_int) charge <= 0.0;
    if (chg) charge <= charge + (active_cells + 1) * (0.92 + 0.01 * trim_q);
    if (dis) charge <= charge - 4.0;
  end

  // the comparator decides at each falling edge, as the latch does
  always @(negedge clk) begin
    if (dis) cmp <= stuck_high || (charge + offset - 2.0 > 0.0);
    else cmp <= stuck_high || (charge + offset > 0.0);
  end

  assign active_cells = ones(rwl_en & weights);

  // rules that hold at every edge
  int wordline_writes = 0;
  int double_writes = 0;
  int held_clocks = 0;
  int reset_overlaps = 0;
  int unknown_edges = 0;
  int results_seen = 0;
  int valid_seen = 0;
  logic [6:0] last_count;
  logic last_ovf;

  always @(posedge clk) begin
    if (unknown(outputs)) begin
      if (unknown_edges == 0) $display("unknown output at %0t ns: %b", $time, outputs);
      unknown_edges++;
    end
    if (rst_n) begin
      if (|wwl && |rwl_en) wordline_writes++;
      if (ones(wwl) > 1) double_writes++;
      if (|wwl && wbl == wblb) double_writes++;
      if (cmp_hold == dis) held_clocks++;
      if (rst_int && (chg || dis)) reset_overlaps++;
      if (valid) begin
        valid_seen++;
        last_count = count;
        last_ovf = ovf;
      end
    end
  end

  function automatic int ones(input logic [15:0] bits);
    ones = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++) ones += int'(bits[bit_index]);
  endfunction

  task automatic write_row(input int row, input bit value);
    @(negedge clk);
    wen = 1'b1;
    waddr = 4'(row);
    wdata = value;
    @(negedge clk);
    wen = 1'b0;
  endtask

  task automatic write_pattern(input logic [15:0] pattern);
    for (int row = 0; row < 16; row++) write_row(row, pattern[row]);
  endtask

  // run one frame from its cycle 0 and return its strobe
  task automatic run_frame(input logic [15:0] activations, output bit strobe, output logic [6:0] result,
                           output bit overflow);
    int seen;
    @(negedge clk);
    act = activations;
    start = 1'b1;
    @(posedge clk);
    #1;
    seen = valid_seen;
    expect_true(busy, "BUSY rises with the frame");
    expect_true(rwl_en == activations, "wordlines follow ACT from cycle 0");
    repeat (127) @(posedge clk);
    #1;
    strobe = valid_seen != seen || valid;
    result = count;
    overflow = ovf;
  endtask

  // the cycles after RST_N rises: INT held at VRST, wordlines off, START ignored
  task automatic power_up_wait(output int faults);
    faults = 0;
    repeat (POWER_UP_CYCLES) begin
      @(posedge clk);
      #1;
      if (!busy || !rst_int || rwl_en != '0 || chg || dis || valid) begin
        if (faults == 0) $display("power-up wait broken at %0t ns: %b", $time, outputs);
        faults++;
      end
    end
  endtask

  // the frame that START, held high through the wait, begins at the next edge
  task automatic first_frame(input string name, input logic [15:0] activations, input int mac);
    @(posedge clk);
    #1;
    expect_true(busy && rwl_en == activations, {name, ": the first frame begins at the edge after the wait"});
    repeat (127) @(posedge clk);
    #1;
    expect_true(valid && count == 7'(4 * mac) && !ovf,
                $sformatf("%s: the first frame is VALID with COUNT %0d for a MAC of %0d", name, count, mac));
    $display("frame %s: MAC %0d, COUNT %0d, VALID %0d", name, mac, count, valid);
  endtask

  // one write a cycle, the first driven in the current cycle
  task automatic write_burst(input logic [15:0] pattern);
    for (int row = 0; row < 16; row++) begin
      @(negedge clk);
      wen = 1'b1;
      waddr = 4'(row);
      wdata = pattern[row];
    end
    @(negedge clk);
    wen = 1'b0;
  endtask

  // A full burst driven from cycle 95 must be in place for the next frame. From cycle 96 the last row
  // lands in the next frame's count phase, so that frame converts it old, and the frame after converts
  // the whole burst.
  task automatic burst_from(input int start_cycle, input logic [15:0] old_pattern, input logic [15:0] new_pattern);
    bit strobe, overflow;
    logic [6:0] result;
    logic [15:0] converted, expected;
    string name;
    name = $sformatf("burst from cycle %0d", start_cycle);
    expected = start_cycle <= 95 ? new_pattern : {old_pattern[15], new_pattern[14:0]};
    fork
      run_frame(16'hffff, strobe, result, overflow);
      begin
        @(posedge clk);
        repeat (start_cycle) @(posedge clk);
        write_burst(new_pattern);
      end
    join
    expect_true(result == 7'(4 * ones(old_pattern)), $sformatf("%s: its own frame converts the old pattern (COUNT %0d)",
                                                                 name, result));
    fork
      run_frame(16'hffff, strobe, result, overflow);
      begin
        @(posedge clk);
        #1;
        converted = weights;
      end
    join
    expect_true(converted == expected, $sformatf("%s: the next frame converts %h, not %h", name, converted, expected));
    expect_true(result >= 7'(4 * ones(old_pattern & new_pattern)) && result <= 7'(4 * ones(old_pattern | new_pattern)),
                $sformatf("%s: COUNT %0d of the next frame lies outside a mix of old and new rows", name, result));
    expect_true(result == 7'(4 * ones(expected)), $sformatf("%s: the next frame reads COUNT %0d for a MAC of %0d", name,
                                                            result, ones(expected)));
    $display("frame after a %s: weights %h, COUNT %0d", name, converted, result);
    check_mac({name, ", the frame after next"}, new_pattern, 16'hffff);
  endtask

  task automatic check_mac(input string name, input logic [15:0] pattern, input logic [15:0] activations);
    bit strobe, overflow;
    logic [6:0] result;
    int mac;
    mac = ones(pattern & activations);
    run_frame(activations, strobe, result, overflow);
    expect_true(strobe, {name, ": VALID strobes"});
    expect_true(result == 7'(4 * mac), $sformatf("%s: COUNT %0d for a MAC of %0d", name, result, mac));
    expect_true(!overflow, {name, ": no OVF"});
    $display("frame %s: MAC %0d, COUNT %0d", name, mac, result);
  endtask

  initial begin
    bit strobe, overflow;
    logic [6:0] result;
    int chg_cycles, dis_cycles, rst_cycles, trim_seen, faults, strobes_before;

    rst_n = 1'b0;
    $display("reset test");
    #1;
    expect_true(!unknown(outputs), "outputs are known as soon as RST_N falls");
    #(3.3 * PERIOD);
    expect_true(!unknown(outputs), "outputs are known while RST_N is low");
    expect_true(rwl_en == '0 && wwl == '0 && !chg && !dis && rst_int && busy && !valid,
                "reset holds the column idle with INT at VRST and BUSY high");

    $display("power-up wait, with START held high and the weights written in it");
    @(negedge clk);
    rst_n = 1'b1;
    act = 16'hffff;
    start = 1'b1;
    fork
      power_up_wait(faults);
      write_pattern(16'hffff);
    join
    expect_true(faults == 0, $sformatf("%0d cycles of wait hold INT at VRST with no frame (%0d faults)",
                                        POWER_UP_CYCLES, faults));
    expect_true(weights == 16'hffff, "a pattern written from the first cycle is applied within the wait");
    first_frame("first", 16'hffff, 16);

    $display("back-to-back frames 16, 0, 16");
    check_mac("all", 16'hffff, 16'hffff);
    check_mac("none", 16'hffff, 16'h0000);
    check_mac("all again", 16'hffff, 16'hffff);

    $display("writes during settle and integrate");
    fork
      check_mac("during writes", 16'hffff, 16'hf0f0);
      begin
        repeat (5) @(posedge clk);
        write_pattern(16'h5a3c);
      end
    join
    check_mac("new pattern", 16'h5a3c, 16'hffff);
    check_mac("new pattern, half", 16'h5a3c, 16'h00ff);
    expect_true(weights == 16'h5a3c, "every row written during a frame is applied");

    $display("full bursts from the last cycle that is in place for the next frame and the first that is not");
    burst_from(95, 16'h5a3c, 16'hc3e7);
    burst_from(96, 16'hc3e7, 16'h5a3c);

    $display("TRIM sampled at cycle 0");
    fork
      run_frame(16'h0001, strobe, result, overflow);
      begin
        repeat (3) @(posedge clk);
        trim_seen = trim_q;
        trim = 4'd3;
        repeat (40) @(posedge clk);
        expect_true(trim_q == 4'(trim_seen), "TRIM does not change inside a frame");
      end
    join
    run_frame(16'h0001, strobe, result, overflow);
    expect_true(trim_q == 4'd3, "TRIM is taken at the next cycle 0");
    trim = 4'd8;
    run_frame(16'h0001, strobe, result, overflow);

    $display("phase lengths");
    chg_cycles = 0;
    dis_cycles = 0;
    rst_cycles = 0;
    fork
      run_frame(16'hffff, strobe, result, overflow);
      repeat (128) @(posedge clk) begin
        #1;
        chg_cycles += chg;
        dis_cycles += dis;
        rst_cycles += rst_int;
      end
    join
    expect_true(chg_cycles == 16, $sformatf("CHG is high for exactly 16 cycles (%0d)", chg_cycles));
    expect_true(dis_cycles == 4 * (ones(weights) + 1) + 1,
                $sformatf("DIS ends at the first edge after the crossing (%0d)", dis_cycles));
    expect_true(rst_cycles == 128 - chg_cycles - dis_cycles,
                $sformatf("RST holds INT whenever CHG and DIS are low (%0d cycles)", rst_cycles));

    $display("pedestal removed and floored at zero");
    offset = -9.0;
    check_mac("floor", 16'h5a3c, 16'h0000);
    offset = 0.0;

    $display("no crossing");
    stuck_high = 1'b1;
    run_frame(16'hffff, strobe, result, overflow);
    expect_true(overflow && result == 7'h7f, "OVF with COUNT held at its top when INT never crosses");
    stuck_high = 1'b0;
    check_mac("after OVF", 16'h5a3c, 16'hffff);

    $display("reset in the count phase of a frame");
    @(posedge clk);
    #1;
    strobes_before = valid_seen;
    repeat (49) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    expect_true(!unknown(outputs) && rst_int && !dis && !chg && rwl_en == '0 && busy && !valid,
                "reset stops a frame at once and holds INT at VRST");
    @(negedge clk);
    rst_n = 1'b1;
    power_up_wait(faults);
    expect_true(faults == 0, $sformatf("the wait starts again after a second reset (%0d faults)", faults));
    expect_true(valid_seen == strobes_before, "neither the interrupted frame nor the wait strobes VALID");
    first_frame("after a second reset", 16'hffff, ones(weights));

    @(negedge clk);
    start = 1'b0;
    repeat (130) @(posedge clk);
    #1;
    expect_true(!busy && rst_int && rwl_en == '0, "idle after START falls");

    expect_true(unknown_edges == 0, $sformatf("no unknown output after reset (%0d edges)", unknown_edges));
    expect_true(wordline_writes == 0, $sformatf("no write with a wordline on (%0d)", wordline_writes));
    expect_true(double_writes == 0, $sformatf("one row a write, complementary bitlines (%0d)", double_writes));
    expect_true(held_clocks == 0, $sformatf("the comparator clock runs exactly while DIS is high (%0d)", held_clocks));
    expect_true(reset_overlaps == 0, $sformatf("RST is never closed with CHG or DIS high (%0d)", reset_overlaps));
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(PERIOD * 128 * 30);
    $display("FAIL: time-out");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
