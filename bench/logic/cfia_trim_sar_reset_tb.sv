// Reset test of the offset search: no output may stay x or z once rst_n has been low
`timescale 1ns / 1ps

module cfia_trim_sar_reset_tb;

  localparam int ROUNDS = 8;
  localparam int RESET_CLOCKS = 4;
  localparam int CHECKED_CLOCKS = 100;
  localparam int OUTPUT_BITS = 13;

  logic       clk;
  logic       rst_n;
  logic       pd_request;
  logic       ready;
  logic       comp;
  logic [8:0] code;
  logic       cal;
  logic       strobe;
  logic       pd;
  logic       done;

  cfia_trim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .pd_request(pd_request),
      .ready(ready),
      .comp(comp),
      .code(code),
      .cal(cal),
      .strobe(strobe),
      .pd(pd),
      .done(done)
  );

  // clock starts only after rst_n has gone low
  initial begin
    #3000;
    clk = 1'b0;
    forever #500 clk = ~clk;
  end

  logic [31:0] seed = 32'h1f83_d9ab;

  function automatic logic next_bit();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed[16];
  endfunction

  // unknown_after_reset sums the x or z output bits over every falling clock edge from the first reset on
  int   unknown = 0;
  int   released_samples = 0;
  bit   checking = 1'b0;
  logic [OUTPUT_BITS-1:0] outputs;

  assign outputs = {code, cal, strobe, pd, done};

  always @(negedge clk) begin
    if (checking) begin
      for (int index = 0; index < OUTPUT_BITS; index++)
        if ($isunknown(outputs[index])) unknown++;
      if (rst_n === 1'b1) released_samples++;
    end
  end

  initial begin
    int missing;

    // power-up with every input unknown
    #2000;
    rst_n = 1'b0;
    checking = 1'b1;

    for (int round = 0; round < ROUNDS; round++) begin
      // reset from wherever the last round left the search, inputs x or random
      if (round > 0) begin
        #(137 + 61 * round);
        rst_n = 1'b0;
      end
      repeat (RESET_CLOCKS) begin
        @(negedge clk);
        #100;
        if (round % 2 == 0) begin
          pd_request = 1'bx;
          ready = 1'bx;
          comp = 1'bx;
        end else begin
          pd_request = next_bit();
          ready = next_bit();
          comp = next_bit();
        end
      end

      // known inputs from release on, ready held high in even rounds so the search runs
      @(negedge clk);
      #100;
      pd_request = next_bit();
      ready = round % 2 == 0 ? 1'b1 : next_bit();
      comp = next_bit();
      rst_n = 1'b1;
      repeat (CHECKED_CLOCKS) begin
        @(negedge clk);
        #100;
        pd_request = next_bit();
        if (round % 2 == 1) ready = next_bit();
        comp = next_bit();
      end
    end

    // a sample that was never taken counts as every bit unknown
    missing = ROUNDS * CHECKED_CLOCKS - released_samples;
    if (missing > 0) unknown += missing * OUTPUT_BITS;

    $display("released clocks checked: %0d", released_samples);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
