// Reset test of the control logic from unknown inputs and state.
`timescale 1ns/1ps

module vicslope_reset_tb;

  localparam int UNKNOWN_CLOCKS = 4;
  localparam int RESET_CLOCKS = 3;
  localparam int TIMEOUT_CLOCKS = 2000;
  localparam int REPORTED_UNKNOWNS = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic        range = 1'bx;
  logic        comp = 1'bx;
  logic        smp;
  logic        sel;
  logic        ramp_rst;
  logic        c2_on;
  logic [10:0] code;
  logic        done;
  logic        ovf;

  int reset_unknowns = 0;
  int conversions = 0;
  bit reset_seen = 1'b0;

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

  always #5 clk = ~clk;

  // UNKNOWN OUTPUTS
  task automatic count(input bit unknown, input string name);
    if (unknown) begin
      reset_unknowns++;
      if (reset_unknowns <= REPORTED_UNKNOWNS) $display("unknown %s at %0t", name, $time);
    end
  endtask

  task automatic sample();
    if (!reset_seen) return;
    count($isunknown(smp), "smp");
    count($isunknown(sel), "sel");
    count($isunknown(ramp_rst), "ramp_rst");
    count($isunknown(c2_on), "c2_on");
    count($isunknown(code), "code");
    count($isunknown(done), "done");
    count($isunknown(ovf), "ovf");
  endtask

  always @(smp, sel, ramp_rst, c2_on, code, done, ovf) sample();
  always @(clk) #1 sample();

  // COMPARATOR
  // The latch has no defined state until the ramp first leaves reset. After that it
  // decides trip_clocks edges after release.
  int  trip_clocks;
  int  ramp_clocks = 0;
  bit  ramp_seen = 1'b0;

  always @(posedge clk) begin
    if (ramp_rst === 1'b0) ramp_seen = 1'b1;
    ramp_clocks = (ramp_rst === 1'b0) ? ramp_clocks + 1 : 0;
    if (ramp_seen) comp <= ramp_clocks >= trip_clocks;
  end

  task automatic convert(input int clocks);
    int waited = 0;
    trip_clocks = clocks;
    do begin
      @(posedge clk);
      #2;
      waited++;
    end while (done !== 1'b1 && waited < TIMEOUT_CLOCKS);
    if (done === 1'b1) conversions++;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    repeat (UNKNOWN_CLOCKS) @(posedge clk);

    // RESET FROM UNKNOWN STATE
    #2.7;
    rst_n = 1'b0;
    start = 1'b0;
    range = 1'b0;
    #1;
    reset_seen = 1'b1;
    sample();
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    // CONVERSIONS AFTER RESET
    start = 1'b1;
    convert(40);
    range = 1'b1;
    convert(7);
    convert(1400);
    start = 1'b0;
    convert(1);
    repeat (50) @(negedge clk);

    $display("conversions = %0d", conversions);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
