// Conversion sequencer and counter of the single-slope converter.
`timescale 1ns/1ps

module vicslope_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range,
    input  logic        comp,
    output logic        smp,
    output logic        sel,
    output logic        ramp_rst,
    output logic        c2_on,
    output logic [10:0] code,
    output logic        done,
    output logic        ovf
);

  localparam logic [10:0] TRACK_CLOCKS = 11'd32;
  localparam logic [10:0] HOLD_CLOCKS = 11'd3;
  localparam logic [10:0] WINDOW = 11'd1280;

  // The latch decision of the m-th edge after ramp release clears the synchroniser and is
  // taken on edge m + 3 with count = m + 2, so the code is the count during the crossing plus three.
  localparam logic [10:0] LATENCY = 11'd3;
  localparam logic [10:0] LAST_COUNT = WINDOW + LATENCY - 11'd1;
  localparam logic [10:0] OVERFLOW_CODE = 11'd2047;

  typedef enum logic [1:0] {
    IDLE,
    TRACK,
    HOLD,
    RAMP
  } state_t;

  state_t      state;
  logic [10:0] count;
  logic        range_q;
  logic        comp_meta;
  logic        comp_sync;
  logic        decided;

  // COMPARATOR SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
    end else begin
      comp_meta <= comp;
      comp_sync <= comp_meta;
    end
  end

  // Until count reaches LATENCY the synchroniser still holds evaluations from before the
  // ramp left its reset level, and an early-tripping comparator shows ones there.
  assign decided = comp_sync && (count >= LATENCY);

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      range_q  <= 1'b0;
      smp      <= 1'b1;
      sel      <= 1'b0;
      ramp_rst <= 1'b1;
      c2_on    <= 1'b1;
      code     <= '0;
      done     <= 1'b0;
      ovf      <= 1'b0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state   <= TRACK;
            count   <= '0;
            range_q <= range;
          end
        end

        TRACK: begin
          if (count == TRACK_CLOCKS - 11'd1) begin
            state <= HOLD;
            count <= '0;
            smp   <= 1'b0;
            c2_on <= range_q;
          end else begin
            count <= count + 11'd1;
          end
        end

        // One clock after the hold the preamp's ramp input leaves the input and is parked at
        // ground until release, when the sample-and-hold joins it to the ramp.
        HOLD: begin
          sel <= 1'b1;
          if (count == HOLD_CLOCKS - 11'd1) begin
            state    <= RAMP;
            count    <= '0;
            ramp_rst <= 1'b0;
          end else begin
            count <= count + 11'd1;
          end
        end

        RAMP: begin
          if (decided || count == LAST_COUNT) begin
            code     <= decided ? count : OVERFLOW_CODE;
            ovf      <= !decided;
            done     <= 1'b1;
            smp      <= 1'b1;
            sel      <= 1'b0;
            ramp_rst <= 1'b1;
            c2_on    <= 1'b1;
            count    <= '0;
            if (start) begin
              state   <= TRACK;
              range_q <= range;
            end else begin
              state <= IDLE;
            end
          end else begin
            count <= count + 11'd1;
          end
        end
      endcase
    end
  end

endmodule
