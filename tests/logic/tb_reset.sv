// Controller outputs across asynchronous resets, from an unknown power-up state
`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 50.0;

  // Every register is x until the first reset, and the comparator output
  // stays x until the comparator first decides.
  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        cmp;
  logic        track = 1'b0;
  logic        cont = 1'b1;
  logic        start = 1'b0;
  logic        smp, smpt, drv_en, en, valid, cal_done, trim_limit, busy, pd;
  logic [15:0] unit_p, unit_n;
  logic [5:0]  fine_p, fine_n;
  logic [4:0]  trim;
  logic [9:0]  data;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ideal comparator, offset 3.3 LSB, one LSB a trim step
  real x = 0.0;

  function automatic int ones(input logic [15:0] bits);
    ones = 0;
    for (int i = 0; i < 16; i++) ones += bits[i] === 1'b1;
  endfunction

  always @(posedge clk)
    if (en === 1'b1) begin
      if (cal_done === 1'b1)
        cmp <= 32 * (ones(unit_p) - ones(unit_n)) + int'(fine_p) - int'(fine_n) - x + 3.3 -
               (int'(trim) - 16) > 0.0;
      else
        cmp <= 3.3 - (int'(trim) - 16) > 0.0;
    end

  // tallies
  int observations = 0;
  int observed_bits = 0;
  int unknown_bits = 0;
  int value_failures = 0;
  int missed_points = 0;
  int resets = 0;

  // One output: count its unknown bits, and compare it with its reset value
  // while reset holds.
  task automatic inspect(input string point, input string name, input logic [15:0] value,
                         input int width, input logic [15:0] reset_value, input bit in_reset);
    int unknown;
    logic [15:0] mask;

    mask = 16'((17'd1 << width) - 17'd1);
    unknown = 0;
    for (int i = 0; i < width; i++) unknown += value[i] !== 1'b0 && value[i] !== 1'b1;
    observed_bits += width;
    unknown_bits += unknown;
    if (unknown > 0)
      $display("UNKNOWN %s: %s has %0d unknown bits (%b) at %0.1f ns", point, name, unknown,
               value & mask, $realtime);
    else if (in_reset && (value & mask) !== (reset_value & mask)) begin
      value_failures += 1;
      $display("FAIL %s: %s is %0h, reset value %0h at %0.1f ns", point, name, value & mask,
               reset_value & mask, $realtime);
    end
  endtask

  task automatic observe(input string point, input bit in_reset);
    observations += 1;
    inspect(point, "smp", smp, 1, 0, in_reset);
    inspect(point, "smpt", smpt, 1, 1, in_reset);
    inspect(point, "drv_en", drv_en, 1, 1, in_reset);
    inspect(point, "en", en, 1, 0, in_reset);
    inspect(point, "unit_p", unit_p, 16, 16'h00ff, in_reset);
    inspect(point, "unit_n", unit_n, 16, 16'h00ff, in_reset);
    inspect(point, "fine_p", fine_p, 6, 6'h3f, in_reset);
    inspect(point, "fine_n", fine_n, 6, 6'h3f, in_reset);
    inspect(point, "trim", trim, 5, 16, in_reset);
    inspect(point, "data", data, 10, 0, in_reset);
    inspect(point, "valid", valid, 1, 0, in_reset);
    inspect(point, "cal_done", cal_done, 1, 0, in_reset);
    inspect(point, "trim_limit", trim_limit, 1, 0, in_reset);
    inspect(point, "busy", busy, 1, 0, in_reset);
    inspect(point, "pd", pd, 1, 0, in_reset);
  endtask

  // Waits on falling edges, as every output changes there, and returns just
  // after the edge on which the condition first holds.
  typedef enum {EN_HIGH, CAL_DONE_HIGH, VALID_HIGH, BUSY_HIGH} condition_t;

  task automatic await(input string point, input condition_t condition, input int limit);
    int edges;
    bit holds;

    edges = 0;
    holds = 1'b0;
    while (!holds && edges < limit) begin
      @(negedge clk);
      #1;
      edges += 1;
      case (condition)
        EN_HIGH:       holds = en === 1'b1;
        CAL_DONE_HIGH: holds = cal_done === 1'b1;
        VALID_HIGH:    holds = valid === 1'b1;
        BUSY_HIGH:     holds = busy === 1'b1;
      endcase
    end
    if (!holds) begin
      missed_points += 1;
      $display("FAIL %s: %s not reached within %0d cycles", point, condition.name(), limit);
    end
  endtask

  // The point is confirmed from the outputs just before reset is asserted.
  task automatic confirm(input string point, input bit reached);
    if (!reached) begin
      missed_points += 1;
      $display("FAIL %s: not at the planned point (smp %b en %b valid %b cal_done %b, units %0d)",
               point, smp, en, valid, cal_done, ones(unit_p) + ones(unit_n));
    end
  endtask

  // Reset is asserted now and released between clock edges, release_delay
  // after the last of hold_edges falling edges or, with none, after the
  // assertion. The outputs are then watched through the synchroniser.
  task automatic reset_here(input string point, input int hold_edges, input real release_delay);
    rst_n = 1'b0;
    resets += 1;
    $display("reset %0d at %0.1f ns: %s", resets, $realtime, point);
    #1 observe({point, ", reset asserted"}, 1'b1);
    repeat (hold_edges) @(negedge clk);
    #(release_delay - (hold_edges == 0 ? 2.0 : 1.0));
    observe({point, ", reset held"}, 1'b1);
    #1 rst_n = 1'b1;
    @(negedge clk);
    #1 observe({point, ", first edge after release"}, 1'b1);
    repeat (3) @(negedge clk);
    #1 observe({point, ", three cycles after release"}, 1'b0);
  endtask

  function automatic int unknown_outputs();
    logic [67:0] outputs;
    outputs = {smp, smpt, drv_en, en, unit_p, unit_n, fine_p, fine_n, trim, data, valid, cal_done,
               trim_limit, busy, pd};
    unknown_outputs = 0;
    for (int i = 0; i < 68; i++) unknown_outputs += outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
  endfunction

  // a start pulse of two clocks, away from the falling edges
  task automatic pulse_start();
    @(negedge clk);
    #13 start = 1'b1;
    repeat (2) @(negedge clk);
    #13 start = 1'b0;
  endtask

  // Continuous frames, with or without tracking. The first run starts from
  // power-up, the later ones from a reset in the last frame of the run before.
  task automatic continuous_points(input string mode, input bit first);
    if (first) begin
      // power-up, clock running and reset not yet asserted
      #130;
      $display("before the first reset %0d of 68 output bits are unknown", unknown_outputs());
      reset_here({mode, "power-up"}, 3, 12.0);
    end else begin
      reset_here({mode, "mode change"}, 2, 17.0);
    end

    // calibration: settling wait, a pulse with no falling edge in it
    repeat (2) @(negedge clk);
    #13;
    confirm({mode, "settling wait"}, en === 1'b0 && cal_done === 1'b0);
    observe({mode, "settling wait, running"}, 1'b0);
    reset_here({mode, "settling wait"}, 0, 20.0);

    // calibration: mid trim search, with the clock high
    await({mode, "trim search"}, EN_HIGH, 20);
    repeat (7) @(posedge clk);
    #10;
    confirm({mode, "trim search"}, en === 1'b1 && cal_done === 1'b0);
    observe({mode, "trim search, running"}, 1'b0);
    reset_here({mode, "trim search"}, 2, 31.0);

    // calibration: last vote taken, before the edge that would count it
    await({mode, "last vote"}, EN_HIGH, 20);
    repeat (15) @(posedge clk);
    #7;
    confirm({mode, "last vote"}, en === 1'b1 && cal_done === 1'b0);
    observe({mode, "last vote, running"}, 1'b0);
    reset_here({mode, "last vote"}, 4, 9.0);

    // conversion: sampling
    x = 210.5;
    await({mode, "sampling"}, CAL_DONE_HIGH, 40);
    repeat (2) @(negedge clk);
    #30;
    confirm({mode, "sampling"}, smp === 1'b1 && en === 1'b0 && cal_done === 1'b1);
    observe({mode, "sampling, running"}, 1'b0);
    reset_here({mode, "sampling"}, 2, 22.0);

    // conversion: coarse search, an input that keeps it going for eight decisions
    x = 470.5;
    await({mode, "coarse search"}, CAL_DONE_HIGH, 40);
    await({mode, "coarse search"}, VALID_HIGH, 25);
    repeat (8) @(negedge clk);
    #17;
    confirm({mode, "coarse search"}, en === 1'b1 && ones(unit_p) + ones(unit_n) == 16);
    observe({mode, "coarse search, running"}, 1'b0);
    reset_here({mode, "coarse search"}, 3, 40.0);

    // conversion: fine search
    x = -100.3;
    await({mode, "fine search"}, CAL_DONE_HIGH, 40);
    await({mode, "fine search"}, VALID_HIGH, 25);
    repeat (11) @(negedge clk);
    #37;
    confirm({mode, "fine search"}, en === 1'b1 && ones(unit_p) + ones(unit_n) == 17);
    observe({mode, "fine search, running"}, 1'b0);
    reset_here({mode, "fine search"}, 2, 6.0);

    // conversion: the cycle in which valid is high
    x = 33.5;
    await({mode, "valid cycle"}, CAL_DONE_HIGH, 40);
    await({mode, "valid cycle"}, VALID_HIGH, 25);
    #20;
    confirm({mode, "valid cycle"}, valid === 1'b1);
    observe({mode, "valid cycle, running"}, 1'b0);
    reset_here({mode, "valid cycle"}, 2, 15.0);

    // recovery to a full conversion
    await({mode, "recovery"}, CAL_DONE_HIGH, 40);
    await({mode, "recovery"}, VALID_HIGH, 25);
    observe({mode, "recovery, first valid"}, 1'b0);
  endtask

  // Conversion on request, with or without tracking: powered down, in the
  // wake wait, at the start of the request frame, in its decisions and in the
  // clock in which it powers down again.
  task automatic request_points(input string mode);
    reset_here({mode, "mode change"}, 3, 33.0);

    await({mode, "powered down"}, CAL_DONE_HIGH, 40);
    repeat (5) @(negedge clk);
    #21;
    confirm({mode, "powered down"}, pd === 1'b1 && busy === 1'b0 && en === 1'b0);
    observe({mode, "powered down, running"}, 1'b0);
    reset_here({mode, "powered down"}, 2, 26.0);

    await({mode, "wake wait"}, CAL_DONE_HIGH, 40);
    pulse_start();
    await({mode, "wake wait"}, BUSY_HIGH, 10);
    repeat (3) @(negedge clk);
    #9;
    confirm({mode, "wake wait"}, busy === 1'b1 && pd === 1'b0 && en === 1'b0 && smp === 1'b0);
    observe({mode, "wake wait, running"}, 1'b0);
    reset_here({mode, "wake wait"}, 0, 35.0);

    await({mode, "frame start"}, CAL_DONE_HIGH, 40);
    pulse_start();
    await({mode, "frame start"}, BUSY_HIGH, 10);
    repeat (7) @(negedge clk);
    #30;
    confirm({mode, "frame start"}, busy === 1'b1 && (track ? en === 1'b1 : smp === 1'b1));
    observe({mode, "frame start, running"}, 1'b0);
    reset_here({mode, "frame start"}, 1, 4.0);

    x = -300.7;
    await({mode, "request decisions"}, CAL_DONE_HIGH, 40);
    pulse_start();
    await({mode, "request decisions"}, BUSY_HIGH, 10);
    repeat (16) @(negedge clk);
    #28;
    confirm({mode, "request decisions"}, en === 1'b1 && smpt === 1'b0);
    observe({mode, "request decisions, running"}, 1'b0);
    reset_here({mode, "request decisions"}, 2, 11.0);

    await({mode, "power-down"}, CAL_DONE_HIGH, 40);
    pulse_start();
    await({mode, "power-down"}, VALID_HIGH, 40);
    #14;
    confirm({mode, "power-down"}, valid === 1'b1 && pd === 1'b1 && busy === 1'b0);
    observe({mode, "power-down, running"}, 1'b0);
    reset_here({mode, "power-down"}, 3, 8.0);

    // recovery to a full request
    await({mode, "recovery"}, CAL_DONE_HIGH, 40);
    pulse_start();
    await({mode, "recovery"}, VALID_HIGH, 40);
    observe({mode, "recovery, first valid"}, 1'b0);
  endtask

  initial begin
    continuous_points("continuous: ", 1'b1);
    track = 1'b1;
    continuous_points("tracking: ", 1'b0);
    track = 1'b0;
    cont = 1'b0;
    request_points("request: ");
    track = 1'b1;
    request_points("request with tracking: ");

    $display("summary resets %0d observations %0d bits %0d unknown_bits %0d value_failures %0d missed_points %0d",
             resets, observations, observed_bits, unknown_bits, value_failures, missed_points);
    $finish;
  end

endmodule
