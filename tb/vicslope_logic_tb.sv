// Self-checking testbench of the control logic around the real-number model.
`timescale 1ns/1ps

module vicslope_logic_tb;

  localparam int TRACK_CLOCKS = 32;
  localparam int HOLD_CLOCKS = 3;
  localparam int WINDOW = 1280;
  localparam int LATENCY = 3;
  localparam int LAST_COUNT = WINDOW + LATENCY - 1;
  localparam int OVERFLOW_CODE = 2047;
  localparam int TIMEOUT_CLOCKS = 2000;
  localparam int WATCHDOG_CLOCKS = 200000;
  localparam int RANDOM_CONVERSIONS = 16;
  localparam int REPORTED_FAILURES = 40;
  localparam int TABLE_POINTS = 64;
  localparam int DELAY_TABLE = 0;  // then shape and held of 1v0, shape and held of 0v5

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        range = 1'b0;
  real         vin = 0.2;
  logic        comp;
  logic        smp;
  logic        sel;
  logic        ramp_rst;
  logic        c2_on;
  logic [10:0] code;
  logic        done;
  logic        ovf;
  wire  [16:0] outputs = {smp, sel, ramp_rst, c2_on, code, done, ovf};

  int failures = 0;
  int conversions = 0;  // done pulses checked against the reference
  int requested = 0;  // conversions the stimulus waited for
  int seed = 4211;
  string conversion_name;

  vicslope_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .range(range),
      .comp(comp),
      .smp(smp),
      .sel(sel),
      .ramp_rst(ramp_rst),
      .c2_on(c2_on),
      .code(code),
      .done(done),
      .ovf(ovf)
  );

  vicslope_model analog (
      .vin(vin),
      .clk(clk),
      .smp(smp),
      .sel(sel),
      .ramp_rst(ramp_rst),
      .c2_on(c2_on),
      .comp(comp)
  );

  always #5 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      if (failures <= REPORTED_FAILURES) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // MODEL PARAMETERS
  // The reference reads the same file and plusargs as the model, so both use the same numbers.
  real period_ns;
  real comparator_v;
  real ktc_v[0:1];
  real ramp_noise_v[0:1];  // largest of the range's table
  real offset_v;
  real slope[0:1];  // V/ns
  real start_level[0:1];  // V
  real table_x[0:5*TABLE_POINTS-1];
  real table_y[0:5*TABLE_POINTS-1];
  int  table_size[0:4];
  bit  exact = 1'b0;  // noise off, so every code must match
  bit  listing = 1'b0;

  function automatic int shape_table(input int range_index);
    return 1 + 2 * range_index;
  endfunction

  function automatic int held_table(input int range_index);
    return 2 + 2 * range_index;
  endfunction

  task automatic add_point(input int index, input real x, input real y, input string line);
    int base = index * TABLE_POINTS;
    if (table_size[index] == TABLE_POINTS) $fatal(1, "too many points: %s", line);
    if (table_size[index] > 0 && x <= table_x[base+table_size[index]-1])
      $fatal(1, "points out of order: %s", line);
    table_x[base+table_size[index]] = x;
    table_y[base+table_size[index]] = y;
    table_size[index]++;
  endtask

  task automatic read_parameters(input string path);
    int file;
    int status;
    int range_index = -1;
    string line;
    string key;
    string word;
    string extra;
    real first;
    real second;

    for (int index = 0; index < 5; index++) table_size[index] = 0;
    period_ns = -1.0;
    comparator_v = -1.0;
    ktc_v = '{-1.0, -1.0};
    ramp_noise_v = '{0.0, 0.0};
    offset_v = 1.0e9;
    slope = '{-1.0, -1.0};
    start_level = '{-1.0, -1.0};

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    while ($fgets(line, file) > 0) begin
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          if (position > 0) line = line.substr(0, position - 1);
          else line = "";
          break;
        end
      if ($sscanf(line, "%s", key) < 1) continue;

      if (key == "range") begin
        status = $sscanf(line, "%s %s %s", key, word, extra);
        if (status == 2 && word == "1v0") range_index = 0;
        else if (status == 2 && word == "0v5") range_index = 1;
        else $fatal(1, "bad range line: %s", line);
        continue;
      end

      if (key == "delay" || key == "shape" || key == "held" || key == "ramp_noise") begin
        if ($sscanf(line, "%s %f %f %s", key, first, second, extra) != 3)
          $fatal(1, "bad table line: %s", line);
        if (key == "delay") add_point(DELAY_TABLE, first, second, line);
        else if (range_index < 0) $fatal(1, "table outside a range: %s", line);
        else if (key == "ramp_noise") begin
          if (second * 1.0e-6 > ramp_noise_v[range_index]) ramp_noise_v[range_index] = second * 1.0e-6;
        end
        else if (key == "shape") add_point(shape_table(range_index), first, second, line);
        else add_point(held_table(range_index), first, second, line);
        continue;
      end

      if ($sscanf(line, "%s %f %s", key, first, extra) != 2) $fatal(1, "bad line: %s", line);
      if (key == "period_ns") period_ns = first;
      else if (key == "comparator_uv") comparator_v = first * 1.0e-6;
      else if (key == "offset_mv") offset_v = first * 1.0e-3;
      else if (range_index < 0) $fatal(1, "range key outside a range: %s", line);
      else if (key == "slope_mv_per_ns") slope[range_index] = first * 1.0e-3;
      else if (key == "start_v") start_level[range_index] = first;
      else if (key == "ktc_uv") ktc_v[range_index] = first * 1.0e-6;
      else $fatal(1, "unknown key: %s", line);
    end
    $fclose(file);

    if (period_ns <= 0.0 || comparator_v < 0.0 || offset_v > 1.0e8 || table_size[DELAY_TABLE] < 2)
      $fatal(1, "%s lacks a scalar or the delay table", path);
    for (int index = 0; index < 2; index++)
      if (slope[index] <= 0.0 || start_level[index] < 0.0 || ktc_v[index] < 0.0 ||
          table_size[shape_table(index)] < 2 || table_size[held_table(index)] < 2)
        $fatal(1, "%s lacks a key of range %0d", path, index);
  endtask

  task automatic read_settings();
    string path;
    real offset_mv;
    int noise;
    real noise_v;
    real worst_v = 0.0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=PATH");
    read_parameters(path);
    if ($value$plusargs("offset_mv=%f", offset_mv)) offset_v = offset_mv * 1.0e-3;
    exact = $value$plusargs("noise=%d", noise) && noise == 0;
    listing = $test$plusargs("list");

    // Largest noise of each range, at the top of its ramp noise table
    for (int index = 0; index < 2; index++) begin
      noise_v = $sqrt(comparator_v * comparator_v + ktc_v[index] * ktc_v[index] +
                      ramp_noise_v[index] * ramp_noise_v[index]);
      if (!exact && 5.0 * noise_v > slope[index] * period_ns)
        $fatal(1, "noise of %.1f uV is too large for a bound of one count", noise_v * 1.0e6);
      if (noise_v > worst_v) worst_v = noise_v;
    end
    if (exact) $display("parameters %s, offset %.3f mV, noise off", path, offset_v * 1.0e3);
    else $display("parameters %s, offset %.3f mV, noise up to %.1f uV", path, offset_v * 1.0e3, worst_v * 1.0e6);
  endtask

  // REFERENCE
  function automatic real lookup(input int index, input real x);
    int base = index * TABLE_POINTS;
    int last = base + table_size[index] - 1;
    if (x <= table_x[base]) return table_y[base];
    if (x >= table_x[last]) return table_y[last];
    for (int point = base + 1; point <= last; point++)
      if (x <= table_x[point])
        return table_y[point-1] + (table_y[point] - table_y[point-1]) *
            (x - table_x[point-1]) / (table_x[point] - table_x[point-1]);
    return table_y[last];
  endfunction

  // Preamp zero crossing in ns after release, from the level at the hold
  function automatic real zero_crossing(input real level, input int range_index);
    real held = level + lookup(held_table(range_index), level);
    real crossing = (held - start_level[range_index]) / slope[range_index] +
        lookup(shape_table(range_index), held);
    return crossing + lookup(DELAY_TABLE, held);
  endfunction

  // The decision of edge m after release leaves the synchroniser two clocks later, when the
  // count is m + LATENCY - 1.
  function automatic int reference_code(input real level, input int range_index);
    real zero = zero_crossing(level, range_index);
    for (int m = 1; m <= WINDOW; m++)
      if (slope[range_index] * (m * period_ns - zero) + offset_v > 0.0) return m + LATENCY - 1;
    return OVERFLOW_CODE;
  endfunction

  // Input level whose decision falls half a clock before edge m, found by bisection
  function automatic real level_for_edge(input int m, input int range_index);
    real low = 0.0;
    real high = 2.0;
    real target = (m - 0.5) * period_ns + offset_v / slope[range_index];
    for (int step = 0; step < 60; step++) begin
      real middle = 0.5 * (low + high);
      if (zero_crossing(middle, range_index) < target) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Codes may differ by one count with noise on, so OVERFLOW_CODE stands for the count after the
  // window. Two counts would take a noise sample beyond one clock of ramp, which read_settings
  // keeps above five sigma.
  function automatic bit code_matches(input int got, input int want);
    int got_count = (got == OVERFLOW_CODE) ? LAST_COUNT + 1 : got;
    int want_count = (want == OVERFLOW_CODE) ? LAST_COUNT + 1 : want;
    if (exact) return got == want;
    return got_count >= want_count - 1 && got_count <= want_count + 1;
  endfunction

  // SEQUENCE MONITOR
  typedef enum {
    WAITING,
    TRACKING,
    HOLDING,
    RAMPING,
    LOST
  } phase_t;

  phase_t      phase = WAITING;
  int          edge_index = 0;
  int          track_edge;
  int          hold_edge;
  int          release_edge;
  bit          range_registered;
  bit          smp_seen = 1'b0;
  real         held_level;
  string       held_name;
  logic [10:0] code_held = '0;
  logic        ovf_held = 1'b0;

  task automatic begin_tracking(input bit range_at_edge);
    phase            = TRACKING;
    track_edge       = edge_index;
    range_registered = range_at_edge;
  endtask

  always @(posedge clk) begin
    logic start_at_edge, range_at_edge, rst_at_edge, comp_at_edge;
    logic smp_before, sel_before, ramp_rst_before, done_before;
    real  vin_at_edge;
    int   want;

    start_at_edge   = start;
    range_at_edge   = range;
    rst_at_edge     = rst_n;
    comp_at_edge    = comp;
    vin_at_edge     = vin;
    smp_before      = smp;
    sel_before      = sel;
    ramp_rst_before = ramp_rst;
    done_before     = done;
    edge_index++;

    // The model holds vin at the first edge that sees smp low.
    if (smp_seen && smp_before === 1'b0) begin
      held_level = vin_at_edge;
      held_name  = conversion_name;
    end
    smp_seen = smp_before === 1'b1;
    #1;

    if (!rst_at_edge || !rst_n) begin
      phase     = WAITING;
      code_held = '0;
      ovf_held  = 1'b0;
      check(outputs === {4'b1011, 11'd0, 2'b00}, "outputs not at their reset values");
    end else begin
      check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));

      if (phase == WAITING && start_at_edge) begin_tracking(range_at_edge);

      // conversion result
      if (done && done_before) check(1'b0, "done high for more than one clock");
      if (done && !done_before) begin
        conversions++;
        check(phase == RAMPING, {held_name, ": done outside the ramp"});
        check(smp && ramp_rst && c2_on && !sel, {held_name, ": tracking does not follow done"});
        check(ovf == (code == OVERFLOW_CODE), $sformatf("%s: ovf %b with code %0d", held_name, ovf, code));
        if (phase == RAMPING) begin
          want = reference_code(held_level, range_registered);
          if (listing)
            $display("%-34s %s %.6f V  code %4d  reference %4d", held_name, range_registered ? "0v5" : "1v0",
                     held_level, code, want);
          check(code_matches(code, want),
                $sformatf("%s: code %0d, reference %0d (input %.6f V, range %s)", held_name, code,
                          want, held_level, range_registered ? "0v5" : "1v0"));
          if (ovf)
            check(edge_index - release_edge - 1 == LAST_COUNT, {held_name, ": overflow before the window ends"});
          else
            check(code == edge_index - release_edge - 1, {held_name, ": code is not the count since release"});
        end
        code_held = code;
        ovf_held  = ovf;
        if (start_at_edge) begin_tracking(range_at_edge);
        else phase = WAITING;
      end
      if (!done) check(code === code_held && ovf === ovf_held, "result changed without done");

      // comparator state while tracking
      if (exact && phase == TRACKING && edge_index - track_edge >= 2)
        check(comp_at_edge === (offset_v > 0.0), "comparator does not follow the offset while tracking");

      // sample-and-hold opens
      if (smp_before && !smp) begin
        check(phase == TRACKING && edge_index - track_edge == TRACK_CLOCKS,
              $sformatf("smp fell %0d clocks into tracking", edge_index - track_edge));
        phase     = HOLDING;
        hold_edge = edge_index;
      end
      if (!smp_before && smp) check(done, "smp rose without done");

      // preamp input select
      if (!sel_before && sel)
        check(phase == HOLDING && edge_index - hold_edge == 1, "sel rose at the wrong clock");
      if (sel_before && !sel) check(done, "sel fell without done");

      // ramp release
      if (ramp_rst_before && !ramp_rst) begin
        check(phase == HOLDING && edge_index - hold_edge == HOLD_CLOCKS, "ramp released at the wrong clock");
        phase        = RAMPING;
        release_edge = edge_index;
      end
      if (!ramp_rst_before && ramp_rst) check(done, "ramp reset without done");

      // levels
      if (smp) check(ramp_rst && c2_on && !sel, "ramp, C2 or sel released while tracking");
      else check(c2_on == range_registered, "c2_on does not follow the registered range");
      if (phase == RAMPING && !done) check(sel && !ramp_rst, "sel low or ramp reset while the ramp runs");
      if (!smp) check(phase == HOLDING || phase == RAMPING, "smp low outside a conversion");

      // stuck sequence
      if ((phase == TRACKING && edge_index - track_edge > TRACK_CLOCKS) ||
          (phase == HOLDING && edge_index - hold_edge > HOLD_CLOCKS) ||
          (phase == RAMPING && edge_index - release_edge > LAST_COUNT + 1)) begin
        check(1'b0, $sformatf("sequence stuck in phase %s", phase.name()));
        phase = LOST;
      end
    end
  end

  // STIMULUS
  task automatic convert(input string name, input real level);
    int waited = 0;
    conversion_name = name;
    vin = level;
    requested++;
    do begin
      @(posedge clk);
      #1;
      waited++;
    end while (!done && waited < TIMEOUT_CLOCKS);
    check(done === 1'b1, {name, ": no done"});
  endtask

  task automatic expect_idle(input int clocks);
    repeat (clocks) begin
      @(posedge clk);
      #1;
      check(smp && !sel && ramp_rst && c2_on && !done, "not idle while start is low");
    end
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    #1;
    check(outputs === {4'b1011, 11'd0, 2'b00}, "asynchronous reset did not act at once");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic finish();
    check(conversions == requested, $sformatf("%0d done pulses for %0d conversions", conversions, requested));
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    real level;
    int  range_index;

    $timeformat(-9, 1, " ns", 0);
    read_settings();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    expect_idle(20);

    // 1.0 V RANGE
    @(negedge clk);
    start = 1'b1;
    convert("1v0 bottom", 0.2);
    convert("1v0 below the range", 0.15);
    convert("1v0 quarter", 0.45);
    convert("1v0 half", 0.7);
    convert("1v0 three quarters", 0.95);
    convert("1v0 top", 1.2);
    convert("1v0 last clock of the window", level_for_edge(WINDOW, 0));
    convert("1v0 first clock past the window", level_for_edge(WINDOW + 1, 0));
    convert("1v0 above the window", 1.6);

    // RANGE RAISED DURING THE RAMP
    fork
      convert("range raised during the ramp", 0.3);
      begin
        @(negedge ramp_rst);
        repeat (20) @(negedge clk);
        range = 1'b1;
      end
    join

    // 0.5 V RANGE
    convert("0v5 bottom", 0.2);
    convert("0v5 below the range", 0.19);
    convert("0v5 quarter", 0.325);
    convert("0v5 half", 0.45);
    convert("0v5 three quarters", 0.575);
    convert("0v5 top", 0.7);
    convert("0v5 last clock of the window", level_for_edge(WINDOW, 1));
    convert("0v5 first clock past the window", level_for_edge(WINDOW + 1, 1));
    convert("0v5 above the window", 0.9);

    // RANGE LOWERED DURING TRACKING AND RAISED DURING THE HOLD
    fork
      convert("range lowered during tracking", 0.4);
      begin
        repeat (5) @(negedge clk);
        range = 1'b0;
      end
    join
    fork
      convert("range raised during the hold", 0.4);
      begin
        @(negedge smp);
        @(negedge clk);
        range = 1'b1;
      end
    join
    convert("range raised one conversion earlier", 0.4);

    // INPUT MOVED AROUND THE HOLD
    fork
      convert("input moved during tracking", 0.6);
      begin
        repeat (TRACK_CLOCKS - 4) @(negedge clk);
        vin = 0.25;
      end
    join
    fork
      convert("input moved after the hold", 0.5);
      begin
        @(posedge sel);
        repeat (2) @(negedge clk);
        vin = 0.65;
      end
    join

    // START LOW
    fork
      convert("start falls during the ramp", 0.3);
      begin
        @(negedge ramp_rst);
        repeat (10) @(negedge clk);
        start = 1'b0;
      end
    join
    expect_idle(60);
    @(negedge clk);
    range = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    convert("single start pulse", 0.8);
    expect_idle(60);
    @(negedge clk);
    start = 1'b1;
    fork
      convert("start falls during tracking", 0.35);
      begin
        repeat (8) @(negedge clk);
        start = 1'b0;
      end
    join
    expect_idle(40);

    // RESET DURING A CONVERSION
    @(negedge clk);
    start = 1'b1;
    vin = 1.1;
    @(negedge ramp_rst);
    repeat (300) @(negedge clk);
    #2.3;
    reset_pulse();
    convert("after reset during the ramp", 0.55);

    @(negedge smp);
    #3.1;
    reset_pulse();
    convert("after reset during the hold", 0.25);

    repeat (12) @(negedge clk);
    #6.7;
    reset_pulse();
    convert("after reset during tracking", 0.9);

    // RANDOM CONVERSIONS
    // The span follows the range that the monitor registered one nanosecond after the edge.
    for (int index = 0; index < RANDOM_CONVERSIONS; index++) begin
      #1 range_index = range_registered;
      level = 0.18 + ($unsigned($random(seed)) % 1000000) * (range_index ? 0.57 : 1.07) / 1.0e6;
      if (index == RANDOM_CONVERSIONS - 1) start = 1'b0;
      convert($sformatf("random %0d", index), level);
      range = $random(seed);
    end

    expect_idle(50);
    finish();
  end

  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    check(1'b0, "testbench did not finish");
    finish();
  end

endmodule
