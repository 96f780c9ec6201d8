// column-tally logic bench

`timescale 1ns / 1ps

module tb_column_tally;

  localparam real PERIOD = 100.0;
  localparam int POWER_UP_CYCLES = 80;
  localparam int INTEGRATE_FIRST = 16;
  localparam int COUNT_FIRST = 32;
  localparam int RESULT_CYCLE = 127;
  localparam int CYCLE_LIMIT = 80000;
  localparam int SHOWN_FAILURES = 20;
  localparam int FRAME_LIMIT = 1000;

  // Take the last cycle from which a full 16-row burst is in place for the next frame from the
  // datasheet's contract, never from the RTL's queue.
  localparam int LAST_BURST_START = 95;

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

  // what a frame after a burst must convert
  localparam int NO_BURST = 0;
  localparam int IN_PLACE = 1;
  localparam int OLD_OR_NEW = 2;
  localparam int AFTER_NEXT = 3;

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

  // reference sequencer
  bit running_ref = 1'b0;
  int cycle_ref = 0;
  int power_up_ref = POWER_UP_CYCLES;
  bit valid_ref = 1'b0;
  bit busy_ref = 1'b1;
  int frame_number = 0;

  // The write port's reference takes only what the datasheet promises. It counts the writes that may
  // still be queued, one off every two cycles with the wordlines off and none merged, so the count is
  // never below the queue's. Until the count runs empty, a row written since it was last empty may
  // hold any value written to it or the value it held before.
  int queued_bound = 0;
  bit applied_last = 1'b0;
  logic [15:0] may_zero = '0;
  logic [15:0] may_one = '0;
  logic [15:0] never_written = '1;
  logic [15:0] written = '0;
  logic [15:0] written_zero = '0;
  logic [15:0] written_one = '0;
  logic [15:0] last_data = '0;
  logic [15:0] deferred_changes = '0;

  // what the frame in progress reads
  logic [15:0] frame_act = '0;
  logic [15:0] frame_weights = '0;
  logic [3:0] frame_trim = 4'd8;
  int frame_low = 0;
  int frame_high = 0;
  bit frame_known = 1'b1;

  // what the frames after each burst must convert
  int burst_kind[FRAME_LIMIT];
  int burst_start[FRAME_LIMIT];
  logic [15:0] burst_old[FRAME_LIMIT];
  logic [15:0] burst_new[FRAME_LIMIT];
  int burst_frames[4];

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
    foreach (burst_kind[i]) burst_kind[i] = NO_BURST;
    foreach (burst_frames[i]) burst_frames[i] = 0;
    foreach (writes_in[i]) writes_in[i] = 0;
    foreach (frames_at_trim[i]) frames_at_trim[i] = 0;
    foreach (full_frames_at_trim[i]) full_frames_at_trim[i] = 0;
    foreach (frames_with_mac[i]) frames_with_mac[i] = 0;
  end

  always @(posedge clk or negedge rst_n) begin
    bit run_next, wordlines_next;
    int cycle_next, phase;
    logic [15:0] can_zero, can_one, certain;

    if (!rst_n) begin
      if (running_ref) frame_resets++;
      running_ref = 1'b0;
      cycle_ref = 0;
      power_up_ref = POWER_UP_CYCLES;
      valid_ref = 1'b0;
      busy_ref = 1'b1;

      // drop the queue: a queued write may have landed or may be lost
      may_zero |= written_zero;
      may_one |= written_one;
      written = '0;
      written_zero = '0;
      written_one = '0;
      queued_bound = 0;
      applied_last = 1'b0;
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

      // apply one write into a cycle with the wordlines off, at most every other cycle
      applied_last = queued_bound > 0 && !applied_last && !wordlines_next;
      if (applied_last) queued_bound--;

      // settle every row once the bound is empty
      if (queued_bound == 0) begin
        may_zero = (may_zero & ~written) | (~last_data & written);
        may_one = (may_one & ~written) | (last_data & written);
        never_written &= ~written;
        written = '0;
        written_zero = '0;
        written_one = '0;
      end

      // the frame's activations, trim and possible weights, all fixed at cycle 0
      if (run_next && cycle_next == 0) begin
        if (running_ref) back_to_back_frames++;
        else gap_frames++;
        frame_number++;
        can_zero = may_zero | written_zero;
        can_one = may_one | written_one;
        certain = ~never_written & (can_zero ^ can_one);
        for (int row = 0; row < 16; row++) frame_weights[row] = certain[row] ? can_one[row] : 1'bx;
        frame_act = act;
        frame_trim = trim;
        frame_known = !unknown(act) && (act & never_written) == '0 && !unknown(16'(trim));
        frame_low = ones(act & certain & can_one);
        frame_high = ones(act & can_one);
        if ((deferred_changes & act & certain) != '0) deferred_reads++;
        deferred_changes = '0;
      end

      // queue the write that this edge takes
      if (wen) begin
        if ((phase == SETTLE || phase == INTEGRATE) && wdata !== last_data[waddr]) deferred_changes[waddr] = 1'b1;
        written[waddr] = 1'b1;
        if (wdata) written_one[waddr] = 1'b1;
        else written_zero[waddr] = 1'b1;
        last_data[waddr] = wdata;
        queued_bound++;
        writes_in[phase]++;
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
    string macs;
    if (!calibrated) begin
      column_gain = count / 64.0;
      calibrated = 1'b1;
      $display("column gain from the first frame: %0d counts at 16 cells, gain %.4f", count, column_gain);
      check(frame_low == 16 && frame_high == 16 && frame_trim == 8 && column_gain > 0.9 && column_gain < 1.1,
            $sformatf("the first frame reads MAC %0d to %0d at trim %0d and gives a gain of %.4f", frame_low,
                      frame_high, frame_trim, column_gain));
    end
    ratio = (0.92 + 0.01 * frame_trim) * column_gain;
    decoded = $rtoi(count / (4.0 * ratio) + 0.5);
    frames_checked++;
    frames_at_trim[frame_trim]++;
    if (frame_low == frame_high) frames_with_mac[frame_low]++;
    if (frame_act == 16'hffff && frame_low == 16) full_frames_at_trim[frame_trim]++;
    macs = $sformatf("%0d", frame_low);
    if (frame_high != frame_low) macs = $sformatf("%0d to %0d", frame_low, frame_high);
    $display("frame %0d: trim %0d, ACT %h, weights %h, MAC %s, COUNT %0d, decoded %0d, OVF %b", frames_checked,
             frame_trim, frame_act, frame_weights, macs, count, decoded, ovf);
    check(frame_known, $sformatf("frame %0d reads a weight that was never written (weights %b, ACT %h)",
                                 frames_checked, frame_weights, frame_act));
    check(decoded >= frame_low && decoded <= frame_high,
          $sformatf("frame %0d: COUNT %0d decodes to MAC %0d at trim %0d, the weights give %0d to %0d", frames_checked,
                    count, decoded, frame_trim, frame_low, frame_high));
    check(ovf === 1'b0, $sformatf("frame %0d: OVF with a MAC of %0d to %0d", frames_checked, frame_low, frame_high));
    if (frame_number < FRAME_LIMIT && burst_kind[frame_number] != NO_BURST) check_burst(decoded);
  endtask

  // Check a frame after a burst against the burst's own pattern: exact when the burst is in place, and
  // otherwise within the MACs that a mix of old and new rows allows.
  task automatic check_burst(input int decoded);
    int kind, low, high;
    logic [15:0] old_weights, new_weights;
    string which;
    kind = burst_kind[frame_number];
    old_weights = burst_old[frame_number];
    new_weights = burst_new[frame_number];
    if (kind == OLD_OR_NEW) begin
      low = ones(frame_act & old_weights & new_weights);
      high = ones(frame_act & (old_weights | new_weights));
    end else begin
      low = ones(frame_act & new_weights);
      high = low;
    end
    burst_frames[kind]++;
    case (kind)
      IN_PLACE: which = "the next frame, in place";
      OLD_OR_NEW: which = "the next frame, old or new rows";
      default: which = "the frame after next, in place";
    endcase
    $display("burst from cycle %0d, %s: MAC %0d to %0d, decoded %0d", burst_start[frame_number], which, low, high,
             decoded);
    check(decoded >= low && decoded <= high,
          $sformatf("frame %0d after a burst from cycle %0d (%h to %h): COUNT %0d decodes to MAC %0d, not %0d to %0d",
                    frames_checked, burst_start[frame_number], old_weights, new_weights, count, decoded, low, high));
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

  // record what the frames after a burst must convert
  task automatic expect_burst(input int frame, input int kind, input int start_cycle, input logic [15:0] old_weights,
                              input logic [15:0] new_weights);
    if (frame >= FRAME_LIMIT) begin
      check(1'b0, $sformatf("frame %0d lies beyond the bench's limit of %0d frames", frame, FRAME_LIMIT));
      return;
    end
    burst_kind[frame] = kind;
    burst_start[frame] = start_cycle;
    burst_old[frame] = old_weights;
    burst_new[frame] = new_weights;
  endtask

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
    int row, burst_frame;
    logic [15:0] old_weights, new_weights;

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

    $display("16-row bursts from every cycle of a frame, START held high");
    settings(BACK_TO_BACK, 8, 0, 4, 8);
    write_rows(pattern(4));
    wait_results(2);
    old_weights = last_data;
    for (int start_cycle = 0; start_cycle < 128; start_cycle++) begin
      new_weights = pattern(4);
      new_weights[15] = !old_weights[15];
      wait_frame_cycle(start_cycle);
      burst_frame = frame_number;
      if (start_cycle <= LAST_BURST_START) begin
        expect_burst(burst_frame + 1, IN_PLACE, start_cycle, old_weights, new_weights);
      end else begin
        expect_burst(burst_frame + 1, OLD_OR_NEW, start_cycle, old_weights, new_weights);
        expect_burst(burst_frame + 2, AFTER_NEXT, start_cycle, old_weights, new_weights);
      end
      write_rows(new_weights);
      if (start_cycle > LAST_BURST_START)
        while (frame_number < burst_frame + 2) @(negedge clk);
      old_weights = new_weights;
    end
    wait_results(2);

    $display("writes in settle and integrate wait for cycle 32, writes at the end of a frame may miss the next");
    settings(BACK_TO_BACK, 8, 0, 4, 8);
    repeat (8) begin
      wait_frame_cycle(3 + below(12));
      row = below(16);
      write_row(row, !last_data[row]);
      wait_frame_cycle(INTEGRATE_FIRST + below(15));
      row = below(16);
      write_row(row, !last_data[row]);
      wait_frame_cycle(RESULT_CYCLE - 2 + below(3));
      if (below(2) == 0) start_mode = STOPPED;
      row = below(16);
      write_row(row, !last_data[row]);
      wait_cycles(below(10));
      start_mode = BACK_TO_BACK;
    end
    wait_results(2);

    $display("reset in integrate with the writes of settle pending");
    settings(BACK_TO_BACK, -1, 0, 4, 6);
    wait_frame_cycle(6);
    write_rows(~last_data);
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
    $display("frames after a burst: %0d in place, %0d with old or new rows, %0d after next", burst_frames[IN_PLACE],
             burst_frames[OLD_OR_NEW], burst_frames[AFTER_NEXT]);
    check(burst_frames[IN_PLACE] == LAST_BURST_START + 1 && burst_frames[OLD_OR_NEW] == 127 - LAST_BURST_START &&
          burst_frames[AFTER_NEXT] == 127 - LAST_BURST_START,
          $sformatf("only %0d, %0d and %0d frames after a burst were checked", burst_frames[IN_PLACE],
                    burst_frames[OLD_OR_NEW], burst_frames[AFTER_NEXT]));
    $display("frames = %0d", frames_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
