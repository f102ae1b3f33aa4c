// Offset search of the CFIA readout amplifier, on the 1.2 V logic supply.
// After power-on reset it waits for the amplifier's ready flag, shorts the input with cal and finds the
// nine-bit trim code by successive approximation on the comparator's sign, then holds that code for good.
// The first search always runs to completion with the amplifier on, whatever pd_request does, and restarts
// if ready drops before it ends. After done, pd follows pd_request and only rst_n clears the code.
`timescale 1ns / 1ps

module cfia_trim_sar #(
    parameter int READY_CYCLES = 16,
    parameter int CAL_CYCLES = 8,
    parameter int SETTLE_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_request,
    input  logic       ready,
    input  logic       comp,
    output logic [8:0] code,
    output logic       cal,
    output logic       strobe,
    output logic       pd,
    output logic       done
);

  typedef enum logic [2:0] {
    WAIT_READY,
    SHORT_INPUT,
    SETTLE,
    DECIDE,
    HOLD
  } state_t;

  localparam logic [8:0] MIDDLE = 9'h100;
  localparam logic [4:0] READY_LOAD = 5'(READY_CYCLES - 1);
  localparam logic [4:0] CAL_LOAD = 5'(CAL_CYCLES - 1);
  localparam logic [4:0] SETTLE_LOAD = 5'(SETTLE_CYCLES - 1);

  state_t     state;
  logic [4:0] remaining;
  logic [3:0] bit_index;
  logic [1:0] ready_sync;
  logic       ready_seen;

  // ready comes from the analog domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready_sync <= '0;
    else ready_sync <= {ready_sync[0], ready};
  end

  assign ready_seen = ready_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT_READY;
      remaining <= READY_LOAD;
      bit_index <= 4'd8;
      code      <= MIDDLE;
      cal       <= 1'b0;
      strobe    <= 1'b0;
      pd        <= 1'b0;
      done      <= 1'b0;
    end else if (state == HOLD) begin
      pd <= pd_request;

    // ready lost before the search ended
    end else if (!ready_seen && state != WAIT_READY) begin
      state     <= WAIT_READY;
      remaining <= READY_LOAD;
      bit_index <= 4'd8;
      code      <= MIDDLE;
      cal       <= 1'b0;
      strobe    <= 1'b0;
    end else begin
      // Every timed state is loaded with its length minus one on entry and ends at zero.
      if (remaining != 0) remaining <= remaining - 1'b1;

      case (state)
        WAIT_READY: begin
          if (!ready_seen) begin
            remaining <= READY_LOAD;
          end else if (remaining == 0) begin
            remaining <= CAL_LOAD;
            cal       <= 1'b1;
            state     <= SHORT_INPUT;
          end
        end

        SHORT_INPUT: begin
          if (remaining == 0) begin
            remaining <= SETTLE_LOAD;
            state     <= SETTLE;
          end
        end

        SETTLE: begin
          if (remaining == 0) begin
            strobe <= 1'b1;
            state  <= DECIDE;
          end
        end

        // A positive output means the trial code is too high.
        DECIDE: begin
          strobe <= 1'b0;
          if (comp) code[bit_index] <= 1'b0;
          if (bit_index == 0) begin
            cal   <= 1'b0;
            done  <= 1'b1;
            state <= HOLD;
          end else begin
            code[bit_index-1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
            remaining <= SETTLE_LOAD;
            state <= SETTLE;
          end
        end

        default: state <= WAIT_READY;
      endcase
    end
  end

endmodule
