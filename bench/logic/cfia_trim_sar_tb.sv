// Self-checking testbench of the offset search around a behavioural amplifier and comparator
`timescale 1ns / 1ps

module cfia_trim_sar_tb;

  // contract of the search, in clocks
  localparam int READY_CLOCKS = 16;
  localparam int SYNC_CLOCKS = 2;
  localparam int CAL_CLOCKS = 8;
  localparam int SETTLE_CLOCKS = 3;
  localparam int BITS = 9;
  localparam int MIDDLE = 256;
  localparam int CAL_TO_STROBE = CAL_CLOCKS + SETTLE_CLOCKS;
  localparam int BIT_CLOCKS = SETTLE_CLOCKS + 1;
  localparam int CAL_TO_DONE = CAL_TO_STROBE + (BITS - 1) * BIT_CLOCKS + 1;

  // amplifier and comparator model
  localparam real GAIN = 16.0;
  localparam real STEP_UV = 140.0;
  localparam real COMPARATOR_OFFSET_UV = 1000.0;
  localparam real COMPARATOR_NOISE_UV = 300.0;
  // The step is near the 136 to 142 uV that the trim bench read over the corners in the whole run of
  // 08ceae0. Noise stays well under a step at the comparator (2.24 mV there), so a code more than one
  // step off is the logic's fault, not the model's.
  localparam real BRIDGE_UV = 20000.0;
  localparam int BIAS_START_NS = 3000;
  localparam int COMPARATOR_DELAY_NS = 100;

  localparam int DRAWS = 400;
  localparam real DRAW_SPAN_UV = 38000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd_request = 1'b0;
  logic       ready = 1'b0;
  logic       comp = 1'b0;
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

  always #500 clk = ~clk;

  int failures = 0;
  int messages = 0;
  int searches = 0;
  int worst_error = 0;
  bit trace = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (messages < 40) $display("FAIL at %0d ns: %s", $time, what);
    messages++;
  endtask

  // xorshift streams, one for each drawn quantity
  logic [31:0] offset_seed = 32'h2545_f491;
  logic [31:0] comparator_seed = 32'h9e37_79b9;
  logic [31:0] noise_seed = 32'h6a09_e667;
  logic [31:0] bridge_seed = 32'hbb67_ae85;
  logic [31:0] idle_seed = 32'h3c6e_f372;

  task automatic draw_uniform(inout logic [31:0] seed, output real value);
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    value = real'(seed) / 4294967296.0;
  endtask

  // sum of twelve uniforms, unit sigma
  task automatic draw_normal(inout logic [31:0] seed, output real value);
    real uniform;
    value = -6.0;
    repeat (12) begin
      draw_uniform(seed, uniform);
      value += uniform;
    end
  endtask

  // amplifier offsets of the present search, input-referred
  real offset_uv = 0.0;
  real comparator_uv = 0.0;
  real bridge_uv = 0.0;

  // ready model: bias up BIAS_START_NS after supply and pd allow it, down at once
  logic supply_ok = 1'b0;
  int powered_ns = 0;

  initial begin
    #50;
    forever begin
      if (supply_ok && pd === 1'b0) powered_ns += 100;
      else powered_ns = 0;
      ready = powered_ns >= BIAS_START_NS;
      #100;
    end
  end

  // An idle comparator output wanders, so a search that samples it outside its strobe goes wrong.
  real idle_draw;

  initial begin
    #30;
    forever begin
      #700;
      if (!ready) begin
        draw_uniform(idle_seed, idle_draw);
        comp = idle_draw > 0.5;
      end
    end
  end

  // comparator with a reference search beside it
  int  trial = 0;
  int  reference = MIDDLE;
  int  trial_misses = 0;
  real decision_uv;
  real noise;
  logic decision;

  always @(posedge cal) begin
    trial = 0;
    reference = MIDDLE;
    trial_misses = 0;
  end

  always @(posedge strobe) begin
    if (trial < BITS && code !== reference[8:0]) trial_misses++;
    draw_normal(noise_seed, noise);
    if (ready) begin
      decision_uv = GAIN * ((cal ? 0.0 : bridge_uv) + offset_uv + (real'(code) - MIDDLE) * STEP_UV)
          + comparator_uv + noise * COMPARATOR_NOISE_UV;
      decision = decision_uv > 0.0;
    end else begin
      decision = noise > 0.0;
    end
    if (trial < BITS) begin
      if (decision) reference[BITS-1-trial] = 1'b0;
      if (trial < BITS - 1) reference[BITS-2-trial] = 1'b1;
    end
    trial++;
    #(COMPARATOR_DELAY_NS) comp = decision;
  end

  // clock edge samples
  int   cycle = 0;
  int   start_cycle = 0;
  logic armed_before = 1'b0;
  logic request_at_edge = 1'b0;
  logic done_at_edge = 1'b0;

  always @(posedge clk) begin
    cycle++;
    if (rst_n && ready && !armed_before) start_cycle = cycle;
    armed_before = rst_n && ready;
    request_at_edge = pd_request;
    done_at_edge = done;
  end

  // protocol monitor, mid-cycle
  int       cal_rise_cycle = -1;
  int       cal_rises = 0;
  int       done_cycle = -1;
  int       strobes = 0;
  int       strobe_cycle[0:15];
  int       stable_clocks = 0;
  logic [8:0] held_code;
  logic [8:0] last_code = 9'd256;
  logic     last_cal = 1'b0;
  logic     last_strobe = 1'b0;
  logic     last_done = 1'b0;

  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      if (code !== 9'd256 || cal !== 1'b0 || strobe !== 1'b0 || pd !== 1'b0 || done !== 1'b0)
        fail("outputs not at their reset values during reset");
      cal_rise_cycle = -1;
      done_cycle = -1;
      strobes = 0;
      last_done = 1'b0;
    end else begin
      if (code === last_code && cal === last_cal) stable_clocks++;
      else stable_clocks = 0;

      if (cal && !last_cal) begin
        cal_rise_cycle = cycle;
        cal_rises++;
        strobes = 0;
        done_cycle = -1;
      end

      if (strobe && !last_strobe) begin
        if (strobes < 16) strobe_cycle[strobes] = cycle;
        strobes++;
        if (stable_clocks < SETTLE_CLOCKS) fail("strobe before the code and cal settled");
      end
      if (strobe && !cal) fail("strobe with cal low");

      if (done && !last_done) begin
        done_cycle = cycle;
        held_code = code;
      end
      if (!done && last_done) fail("done cleared without reset");
      if (done && last_done) begin
        if (code !== held_code) fail("code changed after done");
        if (cal || strobe) fail("search ran again after done");
      end

      if (!done_at_edge && pd !== 1'b0) fail("pd high before done");
      if (done_at_edge && pd !== request_at_edge) fail("pd not following pd_request after done");

      last_done = done;
    end

    last_code = code;
    last_cal = cal;
    last_strobe = strobe;
  end

  // edge trace for comparing RTL revisions
  initial trace = $test$plusargs("trace");

  always @(code or cal or strobe or pd or done)
    if (trace) $display("%0d ns: code %0d cal %b strobe %b pd %b done %b", $time, code, cal, strobe, pd, done);

  // drive points sit 100 ns after a falling clock edge, away from both clock edges and the ready model
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
    #100;
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
  endtask

  task automatic wait_done(input string name, output bit finished);
    int waited;
    waited = 0;
    while (done !== 1'b1 && waited < 2000) begin
      clocks(1);
      waited++;
    end
    finished = done === 1'b1;
    if (!finished) fail({name, ": search did not end"});
  endtask

  task automatic wait_strobes(input int count, input string name, output bit reached);
    int waited;
    waited = 0;
    while (strobes < count && waited < 2000) begin
      clocks(1);
      waited++;
    end
    reached = strobes >= count;
    if (!reached) fail({name, ": strobes missing"});
  endtask

  // The search nulls the comparator's offset along with the amplifier's, so the ideal code includes it.
  function automatic real ideal_code();
    return MIDDLE - (offset_uv + comparator_uv / GAIN) / STEP_UV;
  endfunction

  task automatic check_search(input string name);
    real ideal;
    int  nearest;
    int  error;

    searches++;
    ideal = ideal_code();
    nearest = ideal < 0.0 ? 0 : ideal > 511.0 ? 511 : $rtoi(ideal + 0.5);
    error = int'(code) - nearest;
    if (error < 0) error = -error;
    if (error > worst_error) worst_error = error;

    if (error > 1)
      fail($sformatf("%s: code %0d for offset %0.1f uV, ideal %0d", name, code, offset_uv, nearest));
    if ((ideal < -2.0 && code !== 9'd0) || (ideal > 513.0 && code !== 9'd511))
      fail($sformatf("%s: code %0d not clamped for offset %0.1f uV", name, code, offset_uv));
    if (trial_misses != 0 || code !== reference[8:0])
      fail($sformatf("%s: trial codes left the successive approximation", name));

    if (cal_rise_cycle != start_cycle + SYNC_CLOCKS + READY_CLOCKS - 1)
      fail($sformatf("%s: cal rose %0d clocks after ready", name, cal_rise_cycle - start_cycle));
    if (strobes != BITS) fail($sformatf("%s: %0d strobes", name, strobes));
    for (int index = 0; index < BITS && index < strobes; index++)
      if (strobe_cycle[index] != cal_rise_cycle + CAL_TO_STROBE + index * BIT_CLOCKS)
        fail($sformatf("%s: strobe %0d at clock %0d after cal", name, index, strobe_cycle[index] - cal_rise_cycle));
    if (done_cycle != cal_rise_cycle + CAL_TO_DONE)
      fail($sformatf("%s: done %0d clocks after cal", name, done_cycle - cal_rise_cycle));
    if (cal !== 1'b0) fail({name, ": cal still high at done"});
  endtask

  task automatic draw_offsets();
    real value;
    draw_uniform(offset_seed, value);
    offset_uv = (2.0 * value - 1.0) * DRAW_SPAN_UV;
    draw_normal(comparator_seed, value);
    comparator_uv = value * COMPARATOR_OFFSET_UV;
    draw_uniform(bridge_seed, value);
    bridge_uv = (2.0 * value - 1.0) * BRIDGE_UV;
  endtask

  task automatic search(input string name);
    bit finished;
    reset_pulse();
    wait_done(name, finished);
    if (finished) check_search(name);
  endtask

  // pd_request pulses, high and low for burst_us each, from the drive points
  int burst_us = 0;

  initial begin
    #100;
    forever begin
      if (burst_us > 0) begin
        pd_request = 1'b1;
        #(burst_us * 1000);
        pd_request = 1'b0;
        #(burst_us * 1000);
      end else begin
        #1000;
      end
    end
  end

  // power-down bursts after done
  task automatic hold_bursts(input string name);
    logic [8:0] found;
    found = code;
    burst_us = 20;
    clocks(200);
    burst_us = 30;
    clocks(240);
    burst_us = 0;
    clocks(100);
    if (code !== found || done !== 1'b1) fail({name, ": code not held through power-down"});
    if (pd !== 1'b0) fail({name, ": pd high with no request"});
  endtask

  task automatic fixed_search(input real offset);
    draw_offsets();
    offset_uv = offset;
    search($sformatf("offset %0.1f uV", offset));
  endtask

  // ready lost after some strobes, or in the cal phase for none
  task automatic ready_drop(input int after);
    string name;
    bit    reached;
    bit    finished;

    name = $sformatf("ready drop after %0d strobes", after);
    draw_offsets();
    reset_pulse();
    if (after == 0) begin
      wait (cal === 1'b1);
      clocks(4);
    end else begin
      wait_strobes(after, name, reached);
    end
    supply_ok = 1'b0;
    clocks(SYNC_CLOCKS + 2);
    if (code !== 9'd256 || cal !== 1'b0 || strobe !== 1'b0 || done !== 1'b0)
      fail({name, ": search not restarted from the middle"});
    clocks(5);
    supply_ok = 1'b1;
    wait_done(name, finished);
    if (finished) check_search(name);
  endtask

  // bursts during the first search, then held through them
  task automatic burst_search(input int length);
    string name;
    bit    finished;

    name = $sformatf("bursts of %0d us", length);
    draw_offsets();
    burst_us = length;
    reset_pulse();
    wait_done(name, finished);
    if (finished) check_search(name);
    clocks(150);
    burst_us = 0;
    clocks(100);
    hold_bursts(name);
  endtask

  task automatic finish_bench();
    $display("searches checked: %0d, largest code error: %0d", searches, worst_error);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #100_000_000;
    fail("bench timed out");
    finish_bench();
  end

  initial begin
    bit finished;

    // supply late: the search waits for ready
    draw_offsets();
    clocks(5);
    rst_n = 1'b1;
    clocks(200);
    if (cal_rises != 0 || strobes != 0 || done !== 1'b0 || code !== 9'd256)
      fail("search started without ready");

    // a ready glitch shorter than the wait restarts it
    supply_ok = 1'b1;
    clocks(12);
    supply_ok = 1'b0;
    clocks(2);
    supply_ok = 1'b1;
    wait_done("first search", finished);
    if (finished) check_search("first search");
    hold_bursts("first search");

    // offsets across the range and beyond it
    for (int index = 0; index < DRAWS; index++) begin
      draw_offsets();
      search($sformatf("draw %0d", index));
    end

    // range ends and middle
    fixed_search(35840.0);
    fixed_search(-35700.0);
    fixed_search(50000.0);
    fixed_search(-50000.0);
    fixed_search(0.0);
    fixed_search(70.0);

    ready_drop(0);
    ready_drop(1);
    ready_drop(5);
    ready_drop(8);

    burst_search(20);
    burst_search(30);

    // only rst_n clears the code
    burst_us = 20;
    clocks(80);
    rst_n = 1'b0;
    clocks(1);
    if (code !== 9'd256 || done !== 1'b0 || pd !== 1'b0) fail("reset did not clear the code");
    burst_us = 0;
    rst_n = 1'b1;

    finish_bench();
  end

endmodule
