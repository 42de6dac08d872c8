// Back-to-back conversions of the control logic around the real-number model.
`timescale 1ns/1ps

module vicslope_model_run;

  localparam int CODES = 2048;
  localparam int TIMEOUT_CLOCKS = 2000;  // longest conversion is 32 + 3 + 1283 clocks

  logic        clk;
  logic        rst_n = 1'b1;
  logic        start = 1'b1;
  logic        range = 1'b0;
  real         vin;
  logic        comp;
  logic        smp;
  logic        sel;
  logic        ramp_rst;
  logic        c2_on;
  logic [10:0] code;
  logic        done;
  logic        ovf;

  vicslope_ctrl control (
      .clk,
      .rst_n,
      .start,
      .range,
      .comp,
      .smp,
      .sel,
      .ramp_rst,
      .c2_on,
      .code,
      .done,
      .ovf
  );

  vicslope_model model (
      .vin,
      .clk,
      .smp,
      .sel,
      .ramp_rst,
      .c2_on,
      .comp
  );

  always #5 clk = ~clk;

  // SETTINGS
  bit    sweep;
  real   vmin;
  real   vmax;
  int    count;
  string hist_path;
  int    hits[CODES];
  int    conversions;
  int    idle_clocks;  // clocks since the last done

  function automatic real sweep_level(input int index);
    return vmin + (vmax - vmin) * (real'(index) + 0.5) / real'(count);
  endfunction

  initial begin
    int range_setting;
    bit single;

    clk = 1'b0;
    vin = 0.0;
    conversions = 0;
    idle_clocks = 0;

    if (!$value$plusargs("range=%d", range_setting) || (range_setting != 0 && range_setting != 1))
      $fatal(1, "+range=0 or +range=1 is required");
    range = range_setting[0];

    single = $value$plusargs("vin=%f", vin) != 0;
    sweep  = $value$plusargs("vmin=%f", vmin) != 0;
    if (sweep) begin
      if (single) $fatal(1, "give either +vin or a sweep, not both");
      if (!$value$plusargs("vmax=%f", vmax) || !$value$plusargs("count=%d", count) ||
          !$value$plusargs("hist=%s", hist_path))
        $fatal(1, "a sweep needs +vmin, +vmax, +count and +hist");
      if (count <= 0) $fatal(1, "+count must be positive");
      vin = sweep_level(0);
    end else if (!single) begin
      $fatal(1, "give +vin=X or +vmin, +vmax, +count and +hist");
    end
    for (int index = 0; index < CODES; index++) hits[index] = 0;

    // Reset is asserted after time 0 so that its edge is seen, and released between clock edges.
    // It is timed by delays because a wait on the clock here leaves Verilator testing a negedge
    // trigger on every later clock, which slows a long histogram by a quarter.
    #1 rst_n = 1'b0;
    #27 rst_n = 1'b1;
  end

  // RESULTS
  always @(posedge clk) begin
    idle_clocks++;
    if (idle_clocks > TIMEOUT_CLOCKS) $fatal(1, "no conversion finished in %0d clocks", TIMEOUT_CLOCKS);

    if (done) begin
      idle_clocks = 0;
      if (!sweep) begin
        $display("code = %0d", code);
        $display("ovf = %0d", ovf);
        $finish;
      end

      hits[code]++;
      conversions++;
      if (conversions == count) begin
        write_histogram();
        $display("conversions = %0d", conversions);
        $finish;
      end

      // The next conversion is tracking now and holds its input 32 clocks later.
      vin = sweep_level(conversions);
    end
  end

  task automatic write_histogram();
    int file = $fopen(hist_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", hist_path);
    for (int index = 0; index < CODES; index++) begin
      if (hits[index] > 0) $fdisplay(file, "%0d %0d", index, hits[index]);
    end
    $fclose(file);
  endtask

endmodule
