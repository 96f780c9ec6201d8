// column-tally logic bench

`timescale 1ns / 1ps

module tb_column_tally;

  localparam real PERIOD = 100.0;
  localparam int POWER_UP_CYCLES = 80;
  localparam int INTEGRATE_FIRST = 16;
  localparam int COUNT_FIRST = 32;
  localparam int RESULT_CYCLE = 127;
  localparam int CYCLE_LIMIT = 60000;
  localparam int SHOWN_FAILURES = 20;

  // phases of the cycle in which a write arrives
  localparam int WAIT = 0;
  localparam int SETTLE = 1;
  localparam int INTEGRATE = 2;
  localparam int COUNTING = 3;
  localparam int IDLE = 4;

  // START modes
  localparam int BACK_TO_BACK = 0;
  localparam int GAPS = 1;
  localparam int STOPPED = 2;

  // pins
  real vdda = 1.2;
  real vdd = 1.2;
  real iref = 100.0e-9;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [15:0] act = '0;
  logic wen = 1'b0;
  logic [3:0] waddr = '0;
  logic wdata = 1'b0;
  logic [3:0] trim = 4'd8;
  logic [6:0] count;
  logic valid, ovf, busy;

  column_tally_model dut (
      .vdda(vdda),
      .vdd(vdd),
      .iref(iref),
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .act(act),
      .wen(wen),
      .waddr(waddr),
      .wdata(wdata),
      .trim(trim),
      .count(count),
      .valid(valid),
      .ovf(ovf),
      .busy(busy)
  );

  always #(PERIOD / 2) clk = !clk;

  // checks and failures
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Icarus 13 gives $isunknown of a concatenation and $countones of an expression wrongly, so both are
  // written out.
  function automatic bit unknown(input logic [15:0] bits);
    return (^bits) === 1'bx;
  endfunction

  function automatic int ones(input logic [15:0] bits);
    int total = 0;
    for (int row = 0; row < 16; row++) total += (bits[row] === 1'b1) ? 1 : 0;
    return total;
  endfunction

  function automatic int lowest(input logic [15:0] bits);
    for (int row = 0; row < 16; row++)
      if (bits[row]) return row;
    return -1;
  endfunction

  function automatic string phase_name(input int phase);
    case (phase)
      WAIT: return "power-up wait";
      SETTLE: return "settle";
      INTEGRATE: return "integrate";
      COUNTING: return "count";
      default: return "idle";
    endcase
  endfunction

  // random numbers from a fixed seed
  int unsigned seed = 32'd20240611;

  function automatic int below(input int limit);
    return $urandom(seed) % limit;
  endfunction

  // each bit one with a chance of density in 8
  function automatic logic [15:0] pattern(input int density);
    logic [15:0] bits;
    for (int row = 0; row < 16; row++) bits[row] = below(8) < density;
    return bits;
  endfunction

  // reference sequencer and write queue
  bit running_ref = 1'b0;
  int cycle_ref = 0;
  int power_up_ref = POWER_UP_CYCLES;
  bit hold_ref = 1'b0;
  logic [15:0] weights_ref = 'x;
  logic [15:0] pending_ref = '0;
  logic [15:0] pending_data_ref = '0;
  logic [15:0] deferred_ref = '0;
  logic [15:0] deferred_changes = '0;
  bit valid_ref = 1'b0;
  bit busy_ref = 1'b1;

  // what the frame in progress reads
  logic [15:0] frame_act = '0;
  logic [15:0] frame_weights = '0;
  logic [3:0] frame_trim = 4'd8;
  int frame_mac = 0;
  bit frame_known = 1'b1;

  // coverage
  int trim_ends[3] = '{0, 8, 15};
  int results_due = 0;
  int frames_checked = 0;
  int back_to_back_frames = 0;
  int gap_frames = 0;
  int deferred_reads = 0;
  int frame_resets = 0;
  int cycles = 0;
  int writes_in[5];
  int frames_at_trim[16];
  int frames_with_mac[17];
  int full_frames_at_trim[16];

  initial begin
    foreach (writes_in[i]) writes_in[i] = 0;
    foreach (frames_at_trim[i]) frames_at_trim[i] = 0;
    foreach (full_frames_at_trim[i]) full_frames_at_trim[i] = 0;
    foreach (frames_with_mac[i]) frames_with_mac[i] = 0;
  end

  always @(posedge clk or negedge rst_n) begin
    bit run_next, wordlines_next, issue;
    int cycle_next, row, phase;

    if (!rst_n) begin
      if (running_ref) frame_resets++;
      running_ref = 1'b0;
      cycle_ref = 0;
      power_up_ref = POWER_UP_CYCLES;
      hold_ref = 1'b0;
      pending_ref = '0;
      valid_ref = 1'b0;
      busy_ref = 1'b1;
    end else begin
      if (running_ref && cycle_ref != RESULT_CYCLE) begin
        run_next = 1'b1;
        cycle_next = cycle_ref + 1;
      end else begin
        run_next = start && power_up_ref == 0;
        cycle_next = 0;
      end
      wordlines_next = run_next && cycle_next < COUNT_FIRST;

      if (running_ref) phase = cycle_ref < INTEGRATE_FIRST ? SETTLE : cycle_ref < COUNT_FIRST ? INTEGRATE : COUNTING;
      else phase = power_up_ref != 0 ? WAIT : IDLE;

      // apply the lowest pending row into a cycle with the wordlines off, at most every other cycle
      issue = pending_ref != '0 && !hold_ref && !wordlines_next;
      hold_ref = issue;
      if (issue) begin
        row = lowest(pending_ref);
        if (deferred_ref[row] && weights_ref[row] !== pending_data_ref[row]) deferred_changes[row] = 1'b1;
        weights_ref[row] = pending_data_ref[row];
        pending_ref[row] = 1'b0;
      end

      // queue the write that this edge takes
      if (wen) begin
        pending_ref[waddr] = 1'b1;
        pending_data_ref[waddr] = wdata;
        deferred_ref[waddr] = phase == SETTLE || phase == INTEGRATE;
        writes_in[phase]++;
      end

      // the frame's activations, trim and weights, all fixed at cycle 0
      if (run_next && cycle_next == 0) begin
        if (running_ref) back_to_back_frames++;
        else gap_frames++;
        frame_act = act;
        frame_trim = trim;
        frame_weights = weights_ref;
        frame_known = !unknown(act & weights_ref) && !unknown(16'(trim));
        frame_mac = ones(act & weights_ref);
        if ((deferred_changes & act) != '0) deferred_reads++;
        deferred_changes = '0;
      end

      valid_ref = run_next && cycle_next == RESULT_CYCLE;
      if (valid_ref) results_due++;
      busy_ref = run_next || power_up_ref != 0;
      if (power_up_ref != 0) power_up_ref--;
      running_ref = run_next;
      cycle_ref = cycle_next;
    end
  end

  // outputs known at every edge, RST_N low included
  task automatic check_known(input string edge_name);
    check(!unknown({count, valid, ovf, busy}),
          $sformatf("unknown output after the %s edge: COUNT %b VALID %b OVF %b BUSY %b (RST_N %b)", edge_name, count,
                    valid, ovf, busy, rst_n));
  endtask

  always @(posedge clk) begin
    #1;
    check_known("rising");
  end

  // VALID, BUSY and the result against the reference, once the edge's outputs have settled
  always @(negedge clk) begin
    check_known("falling");
    check(valid === valid_ref, $sformatf("VALID %b where the reference gives %b (frame cycle %0d, running %0d)", valid,
                                         valid_ref, cycle_ref, running_ref));
    check(busy === busy_ref, $sformatf("BUSY %b where the reference gives %b (frame cycle %0d, power-up %0d)", busy,
                                       busy_ref, cycle_ref, power_up_ref));
    if (valid_ref) check_result();
  end

  // Decode COUNT by the mirror ratio of the frame's trim code, 0.92 + 0.01 c, times the column's own gain,
  // and round to whole cells. The gain is read from the first frame, 16 cells at code 8, as a production
  // trim reads it, because the real-number column runs a few percent below its nominal ratio.
  real column_gain = 1.0;
  bit calibrated = 1'b0;

  task automatic check_result();
    real ratio;
    int decoded;
    if (!calibrated) begin
      column_gain = count / 64.0;
      calibrated = 1'b1;
      $display("column gain from the first frame: %0d counts at 16 cells, gain %.4f", count, column_gain);
      check(frame_mac == 16 && frame_trim == 8 && column_gain > 0.9 && column_gain < 1.1,
            $sformatf("the first frame reads MAC %0d at trim %0d and gives a gain of %.4f", frame_mac, frame_trim,
                      column_gain));
    end
    ratio = (0.92 + 0.01 * frame_trim) * column_gain;
    decoded = $rtoi(count / (4.0 * ratio) + 0.5);
    frames_checked++;
    frames_at_trim[frame_trim]++;
    frames_with_mac[frame_mac]++;
    if (frame_act == 16'hffff && frame_weights == 16'hffff) full_frames_at_trim[frame_trim]++;
    $display("frame %0d: trim %0d, ACT %h, weights %h, MAC %0d, COUNT %0d, decoded %0d, OVF %b", frames_checked,
             frame_trim, frame_act, frame_weights, frame_mac, count, decoded, ovf);
    check(frame_known, $sformatf("frame %0d reads a weight that was never written (weights %b, ACT %h)",
                                 frames_checked, frame_weights, frame_act));
    check(decoded == frame_mac, $sformatf("frame %0d: COUNT %0d decodes to MAC %0d at trim %0d, the weights give %0d",
                                          frames_checked, count, decoded, frame_trim, frame_mac));
    check(ovf === 1'b0, $sformatf("frame %0d: OVF with a MAC of %0d", frames_checked, frame_mac));
  endtask

  // random stimulus
  bit random_writes = 1'b0;
  int write_chance = 6;
  int data_density = 4;
  int act_density = 4;
  int trim_mode = 8;
  int start_mode = STOPPED;

  // Change the inputs 1 ns after the falling edge, so that a mode that the directed steps set at that edge
  // already holds for the cycle.
  always @(negedge clk) begin
    #1;
    if (random_writes) begin
      wen = below(write_chance) == 0;
      waddr = 4'(below(16));
      wdata = below(8) < data_density;
    end
    act = pattern(act_density);
    // trim_mode is a fixed code, or -1 for the two ends and the middle, or -2 for any code
    case (trim_mode)
      -1: trim = below(3) == 0 ? 4'd0 : below(2) == 0 ? 4'd8 : 4'd15;
      -2: trim = 4'(below(16));
      default: trim = 4'(trim_mode);
    endcase
    case (start_mode)
      BACK_TO_BACK: start = 1'b1;
      GAPS: start = below(8) == 0;
      default: start = 1'b0;
    endcase
  end

  // cycle limit
  always @(posedge clk) begin
    cycles++;
    if (cycles == CYCLE_LIMIT) begin
      check(1'b0, $sformatf("the bench reached its limit of %0d cycles", CYCLE_LIMIT));
      summary();
    end
  end

  // directed steps
  task automatic wait_cycles(input int number);
    repeat (number) @(negedge clk);
  endtask

  task automatic wait_results(input int number);
    int target;
    target = results_due + number;
    while (results_due < target) @(negedge clk);
  endtask

  task automatic wait_frame_cycle(input int cycle);
    do @(negedge clk); while (!(running_ref && cycle_ref == cycle));
  endtask

  task automatic write_row(input int row, input logic value);
    bit writes_before;
    writes_before = random_writes;
    random_writes = 1'b0;
    wen = 1'b1;
    waddr = 4'(row);
    wdata = value;
    @(negedge clk);
    wen = 1'b0;
    random_writes = writes_before;
  endtask

  task automatic write_rows(input logic [15:0] weights);
    for (int row = 0; row < 16; row++) write_row(row, weights[row]);
  endtask

  // the weight that a row holds once its pending write lands
  function automatic logic settled_weight(input int row);
    return pending_ref[row] ? pending_data_ref[row] : weights_ref[row];
  endfunction

  function automatic logic [15:0] settled_weights();
    logic [15:0] weights;
    for (int row = 0; row < 16; row++) weights[row] = settled_weight(row);
    return weights;
  endfunction

  task automatic reset_and_wait(input logic [15:0] weights);
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    wait_cycles(3);
    rst_n = 1'b1;
    write_rows(weights);
  endtask

  task automatic settings(input int mode, input int trim_setting, input int writes, input int data,
                          input int activations);
    start_mode = mode;
    trim_mode = trim_setting;
    random_writes = writes != 0;
    write_chance = writes;
    data_density = data;
    act_density = activations;
  endtask

  initial begin
    int row;

    $timeformat(-9, 0, " ns", 0);
    $display("reset test: RST_N low for 3 cycles, then the power-up wait with START high");
    #1;
    rst_n = 1'b0;
    wait_cycles(3);
    rst_n = 1'b1;

    $display("first frame: 16 cells at trim 8, which gives the column's gain");
    settings(BACK_TO_BACK, 8, 0, 4, 8);
    write_rows(16'hffff);
    wait_results(1);

    write_rows(pattern(4));
    settings(BACK_TO_BACK, 8, 5, 4, 4);
    wait_results(20);

    $display("frames with gaps in START, trim 0, 8 and 15");
    settings(GAPS, -1, 6, 4, 4);
    wait_results(30);

    $display("idle with writes");
    settings(STOPPED, 8, 4, 4, 4);
    wait_cycles(150);
    check(busy === 1'b0, "BUSY falls in idle after START falls");

    $display("all cells active at trim 0, 8 and 15");
    settings(STOPPED, 8, 0, 4, 8);
    write_rows(16'hffff);
    start_mode = BACK_TO_BACK;
    foreach (trim_ends[index]) begin
      trim_mode = trim_ends[index];
      wait_results(2);
    end

    $display("no weight, then no activation");
    settings(BACK_TO_BACK, 8, 0, 4, 8);
    write_rows(16'h0000);
    wait_results(3);
    write_rows(16'hffff);
    act_density = 0;
    wait_results(2);

    $display("writes in settle and integrate wait for cycle 32, writes at the end of a frame reach the next");
    settings(BACK_TO_BACK, 8, 0, 4, 8);
    repeat (8) begin
      wait_frame_cycle(3 + below(12));
      row = below(16);
      write_row(row, !settled_weight(row));
      wait_frame_cycle(INTEGRATE_FIRST + below(15));
      row = below(16);
      write_row(row, !settled_weight(row));
      wait_frame_cycle(RESULT_CYCLE - 2 + below(3));
      if (below(2) == 0) start_mode = STOPPED;
      row = below(16);
      write_row(row, !settled_weight(row));
      wait_cycles(below(10));
      start_mode = BACK_TO_BACK;
    end
    wait_results(2);

    $display("reset in integrate with the writes of settle pending");
    settings(BACK_TO_BACK, -1, 0, 4, 6);
    wait_frame_cycle(6);
    write_rows(~settled_weights());
    reset_and_wait(pattern(5));
    settings(BACK_TO_BACK, -1, 6, 5, 5);
    wait_results(10);

    $display("reset in count");
    wait_frame_cycle(COUNT_FIRST + 8 + below(80));
    reset_and_wait(pattern(3));
    wait_results(10);

    $display("reset in the power-up wait");
    settings(GAPS, 8, 6, 4, 4);
    reset_and_wait(pattern(4));
    wait_cycles(20);
    reset_and_wait(pattern(4));
    wait_results(10);

    $display("random frames, START modes, trim codes and densities");
    repeat (10) begin
      settings(below(2) == 0 ? BACK_TO_BACK : GAPS, below(3) == 0 ? -2 : -1, 3 + below(8), below(9), 2 + below(7));
      wait_results(8);
    end

    $display("idle to the end");
    settings(STOPPED, 8, 0, 4, 4);
    wait_cycles(140);
    summary();
  end

  // totals and coverage
  task automatic summary();
    $display("writes by phase: power-up wait %0d, settle %0d, integrate %0d, count %0d, idle %0d", writes_in[WAIT],
             writes_in[SETTLE], writes_in[INTEGRATE], writes_in[COUNTING], writes_in[IDLE]);
    $display("frames: %0d back to back, %0d after a gap, %0d at trim 0, %0d at 8, %0d at 15, %0d stopped by a reset",
             back_to_back_frames, gap_frames, frames_at_trim[0], frames_at_trim[8], frames_at_trim[15], frame_resets);
    $display("frames reading a write deferred from settle or integrate: %0d", deferred_reads);
    for (int phase = WAIT; phase <= IDLE; phase++)
      check(writes_in[phase] >= 10, $sformatf("only %0d writes in the %s phase", writes_in[phase], phase_name(phase)));
    check(back_to_back_frames >= 20 && gap_frames >= 20,
          $sformatf("%0d frames back to back and %0d after a gap", back_to_back_frames, gap_frames));
    foreach (trim_ends[index])
      check(frames_at_trim[trim_ends[index]] >= 5 && full_frames_at_trim[trim_ends[index]] >= 1,
            $sformatf("trim %0d: %0d frames, %0d of them with 16 cells", trim_ends[index],
                      frames_at_trim[trim_ends[index]], full_frames_at_trim[trim_ends[index]]));
    check(frames_with_mac[0] >= 1 && frames_with_mac[16] >= 3, "frames of MAC 0 and 16 were checked");
    check(deferred_reads >= 4,
          $sformatf("only %0d frames read a write deferred from settle or integrate", deferred_reads));
    check(frame_resets >= 2, $sformatf("only %0d resets in a frame", frame_resets));
    $display("frames = %0d", frames_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
