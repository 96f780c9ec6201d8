// column_model

`timescale 1ns / 1ps

// GAIN_ERROR is relative, on the column mirror's ratio. OFFSET is in volts, added to the comparator's
// threshold above VREF, the level that INT was reset to, so a positive OFFSET lowers every count.
// UNIT_SCALE scales this column's unit current (cells, pedestal and reference alike), which cancels in
// the count except through the window.
module column_model #(
    parameter real GAIN_ERROR = 0.0,
    parameter real OFFSET = 0.0,
    parameter real UNIT_SCALE = 1.0
) (
    input  real         vdda,
    input  real         iref,
    input  logic        clk,
    input  logic [15:0] rwl_en,
    input  logic [15:0] wwl,
    input  logic        wbl,
    input  logic        wblb,
    input  logic        chg,
    input  logic        dis,
    input  logic        rst_int,
    input  logic [3:0]  trim_q,
    input  logic        cmp_hold,
    output logic        cmp
);

  localparam int unsigned ROWS = 16;
  localparam int unsigned CODES = 16;
  localparam int unsigned LEVELS = 5;
  localparam int unsigned FRAMES = 5;
  localparam real CAPACITANCE = 8.0e-12;
  localparam real PERIOD = 100.0e-9;
  localparam real STEP = 5.0e-9;

  // Defaults are copied from the column_params.txt that the sweep bench's block runs write at
  // tt_27C_1v20 (its mirror and comparator decks, on the extracted mirror_core). Currents are in units
  // of IREF, ratios are at INT = VR + 0.2 V.
  real vr_fraction = 0.319995;
  real vrst_offset = -0.000489582;
  real comparator_offset = 0.000308215;
  real pedestal_units = 0.993005;
  real reference_units = 3.96672;
  real nmos_ratio = 0.967064;
  real cell_units [0:ROWS] = '{0.00260587, 0.995286, 1.98772, 2.97987, 3.97164, 4.96285, 5.95331, 6.94275, 7.93088,
      8.91739, 9.90196, 10.8843, 11.864, 12.8409, 13.8146, 14.7847, 15.7507};
  real column_ratio [0:CODES-1] = '{0.919937, 0.929887, 0.939859, 0.949808, 0.9598, 0.969748, 0.979718, 0.989664,
      0.999654, 1.0096, 1.01957, 1.02951, 1.0395, 1.04944, 1.05941, 1.06935};
  real column_level [0:ROWS] = '{1.00943, 1.00876, 1.00823, 1.00763, 1.00701, 1.00639, 1.00579, 1.0052, 1.00462,
      1.00404, 1.00347, 1.0029, 1.00232, 1.00175, 1.00117, 1.00059, 1.0};
  real window_v [0:LEVELS-1] = '{0.0, 0.1, 0.2, 0.3, 0.45};
  real column_window_full [0:LEVELS-1] = '{1.00497, 1.0027, 1.0, 0.996667, 0.989398};
  real column_window_zero [0:LEVELS-1] = '{1.00321, 1.00177, 1.0, 0.997713, 0.99184};
  real nmos_window [0:LEVELS-1] = '{0.972763, 0.987262, 1.0, 1.01133, 1.02605};

  // Charge beyond the static tables in a frame, in unit-cycles at 0, 4, 8, 12 and 16 cells: the column's
  // while the rows settle in cycles 16 to 31, and the NMOS mirror's after cycle 32.
  real column_extra [0:FRAMES-1] = '{-0.182935, -0.818429, -1.52267, -2.25808, -2.96254};
  real nmos_extra [0:FRAMES-1] = '{0.0143541, 0.671658, 0.807887, 0.664199, 0.681592};

  // parameter file layout, one flat index a name
  localparam int CELL_FIRST = 6;
  localparam int RATIO_FIRST = CELL_FIRST + ROWS + 1;
  localparam int LEVEL_FIRST = RATIO_FIRST + CODES;
  localparam int WINDOW_FIRST = LEVEL_FIRST + ROWS + 1;
  localparam int FULL_FIRST = WINDOW_FIRST + LEVELS;
  localparam int ZERO_FIRST = FULL_FIRST + LEVELS;
  localparam int NMOS_FIRST = ZERO_FIRST + LEVELS;
  localparam int COLUMN_EXTRA_FIRST = NMOS_FIRST + LEVELS;
  localparam int NMOS_EXTRA_FIRST = COLUMN_EXTRA_FIRST + FRAMES;
  localparam int TOTAL = NMOS_EXTRA_FIRST + FRAMES;

  function automatic string name_of(input int index);
    case (index)
      0: return "vr_fraction";
      1: return "vrst_offset_v";
      2: return "comparator_offset_v";
      3: return "pedestal_units";
      4: return "reference_units";
      5: return "nmos_ratio";
    endcase
    if (index < RATIO_FIRST) return $sformatf("cell_units_%0d", index - CELL_FIRST);
    if (index < LEVEL_FIRST) return $sformatf("column_ratio_code_%0d", index - RATIO_FIRST);
    if (index < WINDOW_FIRST) return $sformatf("column_level_%0d", index - LEVEL_FIRST);
    if (index < FULL_FIRST) return $sformatf("window_v_%0d", index - WINDOW_FIRST);
    if (index < ZERO_FIRST) return $sformatf("column_window_16_%0d", index - FULL_FIRST);
    if (index < NMOS_FIRST) return $sformatf("column_window_0_%0d", index - ZERO_FIRST);
    if (index < COLUMN_EXTRA_FIRST) return $sformatf("nmos_window_%0d", index - NMOS_FIRST);
    if (index < NMOS_EXTRA_FIRST) return $sformatf("column_extra_%0d", 4 * (index - COLUMN_EXTRA_FIRST));
    return $sformatf("nmos_extra_%0d", 4 * (index - NMOS_EXTRA_FIRST));
  endfunction

  task automatic store(input int index, input real value);
    case (index)
      0: vr_fraction = value;
      1: vrst_offset = value;
      2: comparator_offset = value;
      3: pedestal_units = value;
      4: reference_units = value;
      5: nmos_ratio = value;
      default:
        if (index < RATIO_FIRST) cell_units[index - CELL_FIRST] = value;
        else if (index < LEVEL_FIRST) column_ratio[index - RATIO_FIRST] = value;
        else if (index < WINDOW_FIRST) column_level[index - LEVEL_FIRST] = value;
        else if (index < FULL_FIRST) window_v[index - WINDOW_FIRST] = value;
        else if (index < ZERO_FIRST) column_window_full[index - FULL_FIRST] = value;
        else if (index < NMOS_FIRST) column_window_zero[index - ZERO_FIRST] = value;
        else if (index < COLUMN_EXTRA_FIRST) nmos_window[index - NMOS_FIRST] = value;
        else if (index < NMOS_EXTRA_FIRST) column_extra[index - COLUMN_EXTRA_FIRST] = value;
        else nmos_extra[index - NMOS_EXTRA_FIRST] = value;
    endcase
  endtask

  // read the corner's parameters
  initial begin
    string path, line, name, rest;
    int file, fields, index, line_number;
    real value;
    bit seen [0:TOTAL-1];

    if ($value$plusargs("column_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "column_model: cannot open the parameter file %s", path);
      foreach (seen[i]) seen[i] = 0;
      line_number = 0;
      while ($fgets(line, file) > 0) begin
        line_number++;
        name = "";
        fields = $sscanf(line, "%s %f %s", name, value, rest);
        if (fields <= 0 && name == "") continue;
        if (fields != 2 || value != value)
          $fatal(1, "column_model: %s line %0d is not a name and a number: %s", path, line_number, line);
        index = -1;
        for (int i = 0; i < TOTAL; i++) if (name_of(i) == name) index = i;
        if (index < 0) $fatal(1, "column_model: %s line %0d names no parameter of the model: %s", path, line_number, name);
        if (seen[index]) $fatal(1, "column_model: %s gives %s twice", path, name);
        seen[index] = 1;
        store(index, value);
      end
      $fclose(file);
      for (int i = 0; i < TOTAL; i++)
        if (!seen[i]) $fatal(1, "column_model: %s lacks %s", path, name_of(i));
    end
    check_parameters();
  end

  task automatic check_parameters();
    for (int k = 1; k < LEVELS; k++)
      if (window_v[k] <= window_v[k - 1])
        $fatal(1, "column_model: the window levels do not rise at window_v_%0d", k);
    for (int n = 1; n <= ROWS; n++)
      if (cell_units[n] <= cell_units[n - 1])
        $fatal(1, "column_model: the bitline current does not rise at cell_units_%0d", n);
    if (vr_fraction <= 0.0 || vr_fraction >= 1.0)
      $fatal(1, "column_model: vr_fraction %g is outside 0 to 1", vr_fraction);
    if (pedestal_units <= 0.0 || reference_units <= 0.0 || nmos_ratio <= 0.0)
      $fatal(1, "column_model: the pedestal, reference and NMOS ratio must be positive");
    for (int code = 0; code < CODES; code++)
      if (column_ratio[code] <= 0.0) $fatal(1, "column_model: column_ratio_code_%0d is not positive", code);
  endtask

  // weight latches
  logic [15:0] weight;

  always_latch
    for (int row = 0; row < ROWS; row++)
      if (wwl[row]) weight[row] = (wbl === 1'b1 && wblb === 1'b0) ? 1'b1 : (wbl === 1'b0 && wblb === 1'b1) ? 1'b0 : 1'bx;

  // a curve over the window, linear between levels and beyond the ends
  localparam int FULL = 0;
  localparam int ZERO = 1;
  localparam int NMOS = 2;

  function automatic real curve_point(input int curve, input int k);
    case (curve)
      FULL: return column_window_full[k];
      ZERO: return column_window_zero[k];
      default: return nmos_window[k];
    endcase
  endfunction

  function automatic real over_window(input int curve, input real level);
    int k;
    k = 1;
    while (k < LEVELS - 1 && level > window_v[k]) k++;
    return curve_point(curve, k - 1) + (curve_point(curve, k) - curve_point(curve, k - 1))
        * (level - window_v[k - 1]) / (window_v[k] - window_v[k - 1]);
  endfunction

  function automatic real unit_current();
    return iref * UNIT_SCALE;
  endfunction

  function automatic real vr();
    return vr_fraction * vdda;
  endfunction

  // VREF, sampled from VRST with INT at every reset
  function automatic real vref();
    return vr() + vrst_offset;
  endfunction

  // column mirror output, with the output conductance taken between the 0-cell and 16-cell curves
  // in proportion to the bitline current
  function automatic real column_current(input int cells, input logic [3:0] code, input real v_int);
    real bitline, share, window;
    bitline = cell_units[cells] + pedestal_units;
    share = (cell_units[cells] - cell_units[0]) / (cell_units[ROWS] - cell_units[0]);
    window = over_window(ZERO, v_int - vr()) * (1.0 - share)
        + over_window(FULL, v_int - vr()) * share;
    return (1.0 + GAIN_ERROR) * column_ratio[code] * column_level[cells] * window * bitline * unit_current();
  endfunction

  // NMOS mirror output, four units through the reference mirror
  function automatic real nmos_current(input real v_int);
    return nmos_ratio * over_window(NMOS, v_int - vr()) * reference_units * unit_current();
  endfunction

  // extra charge of a frame at its cell count, linear between the frames run
  function automatic real over_cells(input bit discharge, input int cells);
    int k;
    real low, high;
    k = cells / 4 < FRAMES - 1 ? cells / 4 : FRAMES - 2;
    low = discharge ? nmos_extra[k] : column_extra[k];
    high = discharge ? nmos_extra[k + 1] : column_extra[k + 1];
    return low + (high - low) * (cells - 4 * k) / 4.0;
  endfunction

  // integrator state
  real v_int;
  realtime last_time;
  logic charging, discharging, resetting, unknown;
  int cells, frame_cells;
  logic [3:0] code;

  initial begin
    v_int = 0.0;
    last_time = 0;
    charging = 0;
    discharging = 0;
    resetting = 0;
    unknown = 0;
    cells = 0;
    frame_cells = 0;
    code = 4'd8;
    cmp = 1'b0;
  end

  // advance INT to now with the phase held since the last change
  task automatic advance();
    real span, step, slope_now, slope_mid;
    int steps;
    span = ($realtime - last_time) * 1.0e-9;
    last_time = $realtime;
    if (resetting) begin
      v_int = vref();
      return;
    end
    if (span <= 0.0 || !(charging || discharging)) return;
    steps = $rtoi(span / STEP) + 1;
    step = span / steps;
    repeat (steps) begin
      slope_now = ((charging ? column_current(cells, code, v_int) : 0.0)
          - (discharging ? nmos_current(v_int) : 0.0)) / CAPACITANCE;
      slope_mid = ((charging ? column_current(cells, code, v_int + 0.5 * step * slope_now) : 0.0)
          - (discharging ? nmos_current(v_int + 0.5 * step * slope_now) : 0.0)) / CAPACITANCE;
      v_int += step * slope_mid;
    end
  endtask

  // take the new phase after finishing the old one
  always @(chg, dis, rst_int, rwl_en, weight, trim_q, vdda, iref) begin
    logic [15:0] active;
    advance();

    // add the frame's extra charge at the end of integration and at the start of the count
    if (charging && chg !== 1'b1) begin
      frame_cells = cells;
      v_int += (1.0 + GAIN_ERROR) * column_ratio[code] / column_ratio[8] * over_cells(0, cells)
          * unit_current() * PERIOD / CAPACITANCE;
    end
    if (!discharging && dis === 1'b1)
      v_int -= over_cells(1, frame_cells) * unit_current() * PERIOD / CAPACITANCE;
    charging = chg === 1'b1;
    discharging = dis === 1'b1;
    resetting = rst_int === 1'b1;
    active = rwl_en & weight;
    cells = $countones(active);
    code = $isunknown(trim_q) ? 4'd8 : trim_q;

    // An unknown weight, phase or code makes INT unknown until the next reset.
    if (resetting)
      unknown = 0;
    else if ($isunknown(chg) || $isunknown(dis) || (charging && ($isunknown(active) || $isunknown(trim_q))))
      unknown = 1;
    if (resetting) advance();
  end

  // comparator, deciding on the falling clock edge
  always @(negedge clk)
    if (cmp_hold === 1'b0) begin
      advance();
      cmp <= unknown ? 1'bx : (v_int - vref() > comparator_offset + OFFSET);
    end else if (cmp_hold !== 1'b1) begin
      cmp <= 1'bx;
    end

endmodule
