// Controller against the reference model, with an ideal DAC and comparator
`timescale 1ns / 1ps

module tb_logic;

  localparam real PERIOD = 50.0;
  localparam logic [15:0] START_PATTERN = 16'h00ff;

  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        cmp = 1'b0;
  logic        track = 1'b0;
  logic        cont = 1'b1;
  logic        start = 1'b0;
  logic        smp, smpt, drv_en, en, valid, cal_done, trim_limit, busy, pd;
  logic [15:0] unit_p, unit_n;
  logic [5:0]  fine_p, fine_n;
  logic [4:0]  trim;
  logic [9:0]  data;

  sar_ctrl dut (.*);

  sar_reference model ();

  always #(PERIOD / 2) clk = ~clk;

  // tallies
  int    checks = 0;
  int    failures = 0;
  int    conversions = 0;
  int    calibrations = 0;
  string case_name = "start";
  int    case_checks;
  int    case_failures;
  int    case_conversions;
  int    case_calibrations;

  function automatic void check(input bit pass, input string what);
    checks += 1;
    if (!pass) begin
      failures += 1;
      $display("FAIL %s: %s (%0.1f ns)", case_name, what, $realtime);
    end
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = checks;
    case_failures = failures;
    case_conversions = conversions;
    case_calibrations = calibrations;
  endtask

  task automatic end_case();
    $display("case %s: %0d calibrations, %0d conversions, %0d checks, %0d failures", case_name,
             calibrations - case_calibrations, conversions - case_conversions,
             checks - case_checks, failures - case_failures);
  endtask

  // DAC as seen from the plate lines
  function automatic int ones(input logic [15:0] bits);
    ones = 0;
    for (int i = 0; i < 16; i++) ones += bits[i];
  endfunction

  function automatic int dac_level();
    return 32 * (ones(unit_p) - ones(unit_n)) + int'(fine_p) - int'(fine_n);
  endfunction

  // $isunknown of a concatenation reads wrong inside a larger expression in Icarus
  function automatic bit known(input logic [63:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  function automatic bit thermometer(input logic [15:0] bits);
    logic [16:0] next;
    next = {1'b0, bits} + 17'd1;
    return known(bits) && (next[15:0] & bits) == 16'd0;
  endfunction

  function automatic int ideal_code(input real x);
    int raw;
    raw = int'($floor(x)) + 512;
    return raw < 0 ? 0 : raw > 1023 ? 1023 : raw;
  endfunction

  // stimulus of the run and of the frame in progress
  real         offset = 0.0;
  real         trim_step = 1.0;
  logic [14:0] trim_upsets = '0;
  real         x = 0.0;
  logic [14:0] upsets = '0;
  bit          pending = 1'b0;
  bit          active = 1'b0;
  bit          ready = 1'b0;
  bit          scheduling = 1'b0;
  int          comparison_index;
  int          decision_index;
  int          coarse_seen;
  real         frame_start;

  // planted votes, taken before the comparator's own answer
  bit planted[$];
  int votes_taken = 0;

  // comparator, deciding on the rising edge while en is high
  always @(posedge clk)
    if (rst_n === 1'b1 && en === 1'b1) begin
      if (cal_done !== 1'b1) answer_trim();
      else if (scheduling && model.vote_clock()) answer_vote();
      else answer_conversion();
    end

  task automatic answer_trim();
    int n;
    bit answer;

    n = comparison_index;
    answer = model.decide(0.0, 0.0, offset, trim_step, trim);
    if (n < model.COMPARISONS) begin
      check(trim === 5'(model.trims[n]),
            $sformatf("comparison %0d at trim %0d, model %0d", n, trim, model.trims[n]));
      check(smpt === 1'b1 && smp === 1'b0,
            $sformatf("comparison %0d with smpt %b smp %b", n, smpt, smp));
      answer ^= trim_upsets[n];
    end else begin
      check(1'b0, $sformatf("comparison %0d beyond the model's %0d", n, model.comparisons));
    end
    comparison_index += 1;
    cmp <= answer;
  endtask

  task automatic answer_conversion();
    int n;
    int level;
    int units;
    bit answer;

    n = decision_index;
    level = dac_level();
    units = ones(unit_p) + ones(unit_n);
    if (units == 16) coarse_seen += 1;
    answer = model.decide(level, x, offset, trim_step, trim);
    if (!active) begin
      check(1'b0, $sformatf("decision at level %0d outside a conversion", level));
    end else if (n < model.count) begin
      check(known({unit_p, unit_n, fine_p, fine_n}) && level == model.levels[n],
            $sformatf("x %0.2f decision %0d at level %0d, model %0d", x, n, level, model.levels[n]));
      check(units == model.units[n] && thermometer(unit_p) && thermometer(unit_n),
            $sformatf("x %0.2f decision %0d with units %h %h, model total %0d", x, n, unit_p,
                      unit_n, model.units[n]));
      check(trim === 5'(model.centre), $sformatf("decision %0d at trim %0d, c %0d", n, trim,
                                                 model.centre));
      answer ^= upsets[n];
    end else begin
      check(1'b0, $sformatf("x %0.2f decision %0d beyond the model's %0d", x, n, model.count));
    end
    decision_index += 1;
    cmp <= answer;
  endtask

  // The vote is taken at the probe code with both top plates at vcm and the
  // DAC at its start pattern, as a comparison of the trim search.
  task automatic answer_vote();
    bit answer;

    check(trim === 5'(model.probe()) && smpt === 1'b1 && smp === 1'b0 && drv_en === 1'b1,
          $sformatf("vote at trim %0d with smpt %b smp %b drv_en %b, probe %0d", trim, smpt, smp,
                    drv_en, model.probe()));
    check(unit_p === START_PATTERN && unit_n === START_PATTERN && fine_p === 6'h3f &&
          fine_n === 6'h3f,
          $sformatf("vote with units %h %h fine %h %h", unit_p, unit_n, fine_p, fine_n));
    if (planted.size() > 0) answer = planted.pop_front();
    else answer = model.decide(0.0, 0.0, offset, trim_step, trim);
    model.vote(answer);
    votes_taken += 1;
    cmp <= answer;
  endtask

  // frame schedule against the model, from the cal_done edge
  logic [9:0] held_data;

  always @(negedge rst_n) scheduling = 1'b0;

  always @(negedge clk) begin
    #2;
    if (rst_n !== 1'b1) begin
      scheduling = 1'b0;
      model.clear_inputs();
    end else begin
      if (!scheduling && cal_done === 1'b1) begin
        scheduling = 1'b1;
        model.begin_tracking(model.trim_code);
        model.begin_schedule();
        held_data = data;
      end else if (scheduling) begin
        model.step_schedule();
      end
      if (scheduling) begin
        if (model.published) active = 1'b0;
        if (pending && model.phase == model.FRAME && model.clock == model.SAMPLE_CLOCKS) begin
          // the trim code of the decisions is known once the vote is in
          model.convert(x, offset, trim_step, model.centre, upsets);
          pending = 1'b0;
          active = 1'b1;
        end
        check_schedule();
      end
      model.take_inputs(track, cont, start);
    end
  end

  task automatic check_schedule();
    bit sampling;
    bit deciding;
    bit holding;
    bit asleep;

    sampling = model.sampling();
    deciding = active && model.deciding(model.count);
    holding = model.phase != model.FRAME || model.clock < model.SAMPLE_CLOCKS;
    asleep = model.phase == model.ASLEEP;
    check(smp === sampling && smpt === holding && drv_en === !sampling &&
          en === (model.vote_clock() || deciding) && valid === model.published &&
          busy === !asleep && pd === asleep,
          $sformatf("%s clock %0d with smp %b smpt %b drv_en %b en %b valid %b busy %b pd %b",
                    model.phase.name(), model.clock, smp, smpt, drv_en, en, valid, busy, pd));
    check(trim === 5'(model.trim_lines()) &&
          trim_limit === (model.centre == 0 || model.centre == 31),
          $sformatf("%s clock %0d with trim %0d limit %b, model %0d, c %0d", model.phase.name(),
                    model.clock, trim, trim_limit, model.trim_lines(), model.centre));
    if (holding)
      check(unit_p === START_PATTERN && unit_n === START_PATTERN && fine_p === 6'h3f &&
            fine_n === 6'h3f,
            $sformatf("%s clock %0d with units %h %h fine %h %h", model.phase.name(), model.clock,
                      unit_p, unit_n, fine_p, fine_n));
    if (!model.published)
      check(data === held_data, $sformatf("data %0d changed to %0d without valid", held_data, data));
    held_data = data;
  endtask

  // the top plates open on the rising edge before the bottom plates
  always @(posedge clk) begin
    #2;
    if (scheduling && rst_n === 1'b1 && model.phase == model.FRAME &&
        (model.clock == 3 || model.clock == 4))
      check(smpt === (model.clock == 3) && smp === 1'b1,
            $sformatf("rising edge in frame clock %0d with smpt %b smp %b", model.clock, smpt, smp));
  end

  // Reset is asserted and released between clock edges, at phases that differ
  // from run to run. The trim search is then checked against the model.
  task automatic restart(input real run_offset, input real run_step, input logic [14:0] run_upsets,
                         input int expected_trim);
    int edges;
    int first_comparison;

    pending = 1'b0;
    active = 1'b0;
    ready = 1'b0;
    planted.delete();
    #(7 + 11 * (calibrations % 4));
    rst_n = 1'b0;
    offset = run_offset;
    trim_step = run_step;
    trim_upsets = run_upsets;
    comparison_index = 0;
    model.calibrate(run_offset, run_step, run_upsets);
    repeat (3) @(negedge clk);
    #(12 + 9 * (calibrations % 3));
    rst_n = 1'b1;
    calibrations += 1;

    edges = 0;
    first_comparison = -1;
    while (cal_done !== 1'b1 && edges < 40) begin
      @(negedge clk);
      #1;
      edges += 1;
      if (en === 1'b1 && first_comparison < 0) first_comparison = edges;
    end
    frame_start = $realtime;

    // the schedule takes the cal_done edge a little later
    #2;

    check(first_comparison == 10,
          $sformatf("en rose %0d falling edges after release, expected 10", first_comparison));
    check(cal_done === 1'b1 && edges == 25,
          $sformatf("cal_done %b after %0d falling edges, expected 25", cal_done, edges));
    check(comparison_index == model.comparisons,
          $sformatf("%0d comparisons, model %0d", comparison_index, model.comparisons));
    check(trim === 5'(model.trim_lines()) && model.centre == model.trim_code,
          $sformatf("offset %0.2f step %0.2f upsets %b: trim %0d, model %0d", run_offset, run_step,
                    run_upsets, trim, model.trim_code));
    check(trim_limit === model.trim_limit,
          $sformatf("trim_limit %b at trim %0d, model %b", trim_limit, trim, model.trim_limit));
    if (expected_trim >= 0) begin
      check(model.centre == expected_trim,
            $sformatf("offset %0.2f: trim %0d, expected %0d", run_offset, trim, expected_trim));
      check(trim_limit === (expected_trim == 0 || expected_trim == 31),
            $sformatf("trim_limit %b at expected trim %0d", trim_limit, expected_trim));
    end

    ready = cal_done === 1'b1;
  endtask

  // One conversion, set up at the start of its frame and checked at its
  // valid. A negative tolerance compares with the model alone.
  task automatic convert(input real value, input logic [14:0] frame_upsets, input int tolerance);
    if (!ready) begin
      check(1'b0, $sformatf("conversion of %0.2f not run, the controller is not converting", value));
      return;
    end

    set_up(value, frame_upsets);
    await_valid(25);
    check(valid === 1'b1 && $realtime - frame_start == 20 * PERIOD,
          $sformatf("x %0.2f: valid %b after %0.1f ns, expected %0.1f", value, valid,
                    $realtime - frame_start, 20 * PERIOD));
    check_code(value, frame_upsets, tolerance);
  endtask

  // The decisions are checked against the model, which takes the conversion
  // at the first decision of the next frame.
  task automatic set_up(input real value, input logic [14:0] frame_upsets);
    x = value;
    upsets = frame_upsets;
    decision_index = 0;
    coarse_seen = 0;
    pending = 1'b1;
  endtask

  task automatic await_valid(input int limit);
    int cycles;

    cycles = 0;
    do begin
      @(negedge clk);
      #1;
      cycles += 1;
    end while (valid !== 1'b1 && cycles < limit);
    conversions += 1;
  endtask

  task automatic check_code(input real value, input logic [14:0] frame_upsets, input int tolerance);
    check(valid === 1'b1 && !pending,
          $sformatf("x %0.2f: valid %b, conversion still waiting for its frame %b", value, valid,
                    pending));
    check(data === 10'(model.code), $sformatf("x %0.2f upsets %b: code %0d, model %0d", value,
                                                frame_upsets, data, model.code));
    check(decision_index == model.count && decision_index <= 15,
          $sformatf("x %0.2f: %0d decisions, model %0d", value, decision_index, model.count));
    check(coarse_seen == model.coarse && coarse_seen <= 8,
          $sformatf("x %0.2f: %0d coarse decisions, model %0d", value, coarse_seen, model.coarse));
    if (tolerance >= 0)
      check(known(data) && data >= ideal_code(value) - tolerance &&
            data <= ideal_code(value) + tolerance,
            $sformatf("x %0.2f: code %0d, ideal %0d", value, data, ideal_code(value)));

    frame_start = $realtime;
    if (valid !== 1'b1) ready = 1'b0;
  endtask

  // cases

  task automatic full_scale_sweep();
    bit [1023:0] produced;
    int          most_coarse;
    int          fewest;

    begin_case("full-scale sweep");
    produced = '0;
    most_coarse = 0;
    fewest = 99;
    restart(0.01, 1.0, '0, 16);
    for (int k = -520; k < 520; k++) begin
      convert(k + 0.5, '0, 0);
      if (known(data)) produced[data] = 1'b1;
      if (coarse_seen > most_coarse) most_coarse = coarse_seen;
      if (decision_index < fewest) fewest = decision_index;
    end
    check(&produced, $sformatf("%0d codes never produced", 1024 - $countones(produced)));
    check(most_coarse == 8 && fewest == 9,
          $sformatf("coarse decisions up to %0d, fewest decisions %0d", most_coarse, fewest));
    end_case();
  endtask

  // Decision 0 sits at mid-scale and has one threshold, the others one on each side.
  task automatic coarse_upsets();
    real deltas[6] = '{-3.3, -1.7, -0.4, 0.3, 1.6, 3.4};
    real threshold;
    bit [1:0] directions;

    begin_case("coarse upsets");
    restart(0.01, 1.0, '0, 16);
    for (int step = 0; step < 8; step++)
      for (int sign = 1; sign >= -1; sign -= 2) begin
        if (step == 0 && sign < 0) continue;
        threshold = sign * 64.0 * step;
        directions = '0;
        foreach (deltas[i]) begin
          convert(threshold + deltas[i], 15'(1) << step, 1);
          check(model.coarse > step, $sformatf("x %0.2f: decision %0d is not a coarse decision",
                                               threshold + deltas[i], step));
          directions[model.natural[step]] = 1'b1;
        end
        check(directions == 2'b11,
              $sformatf("decision %0d at threshold %0.0f upset one way only", step, threshold));
      end
    end_case();
  endtask

  task automatic trim_range();
    begin_case("offsets over the trim range");
    for (int k = -16; k < 16; k++) begin
      restart(k + 0.3, 1.0, '0, k + 16);
      convert(-200.5, '0, 1);
      convert(150.5, '0, 1);
    end
    end_case();
  endtask

  // A single upset vote is outvoted wherever it falls. Random upsets may hit
  // two votes of one bit, and then the model follows the same votes.
  task automatic noisy_votes();
    int          seed;
    real         run_offset;
    real         run_step;
    logic [14:0] run_upsets;
    real         value;

    begin_case("noisy votes");
    for (int n = 0; n < 15; n++) begin
      restart(5.3, 1.0, 15'(1) << n, 21);
      convert(77.5, '0, 1);
    end

    seed = 40961;
    for (int run = 0; run < 24; run++) begin
      run_offset = $dist_uniform(seed, -1400, 1400) / 100.0;
      run_step = $dist_uniform(seed, 80, 125) / 100.0;
      for (int n = 0; n < 15; n++) run_upsets[n] = $dist_uniform(seed, 0, 3) == 0;
      restart(run_offset, run_step, run_upsets, -1);
      // Icarus 13 crashes on a $dist_uniform call in the argument list
      value = $dist_uniform(seed, -50000, 50000) / 100.0;
      convert(value, '0, -1);
    end
    end_case();
  endtask

  task automatic trim_limits();
    begin_case("trim limits");
    restart(20.0, 1.0, '0, 31);
    convert(0.5, '0, -1);
    convert(-300.5, '0, -1);
    restart(-20.0, 1.0, '0, 0);
    convert(0.5, '0, -1);
    convert(300.5, '0, -1);
    end_case();
  endtask

  // Offset tracking. The probes sit one trim step either side of c, so an
  // offset 0.3 LSB from c votes 0 at c+1 and 1 at c-1 and leaves c alone.
  task automatic tracking_steady();
    int  seed;
    real value;

    begin_case("tracking, steady offset");
    seed = 7213;
    track = 1'b1;
    restart(0.3, 1.0, '0, 16);
    for (int i = 0; i < 80; i++) begin
      value = $dist_uniform(seed, -51000, 51000) / 100.0 + 0.5;
      convert(value, '0, 1);
    end
    check(model.centre == 16 && votes_taken > 0, $sformatf("c %0d after a steady offset", model.centre));
    restart(-7.7, 1.0, '0, 8);
    for (int i = 0; i < 40; i++) begin
      value = $dist_uniform(seed, -51000, 51000) / 100.0 + 0.5;
      convert(value, '0, 1);
    end
    check(model.centre == 8, $sformatf("c %0d after a steady offset, trimmed at 8", model.centre));
    track = 1'b0;
    end_case();
  endtask

  // An offset step moves every vote one way until c has followed it.
  task automatic tracking_one_sided();
    int first_step;
    int frames;

    begin_case("tracking, one-sided votes");
    track = 1'b1;
    restart(0.3, 1.0, '0, 16);
    offset = 4.3;
    first_step = -1;
    for (frames = 0; frames < 100; frames++) begin
      convert(33.5 - frames, '0, -1);
      if (first_step < 0 && model.centre != 16) first_step = frames;
    end
    check(model.centre == 20 && first_step == 15,
          $sformatf("offset 4.3: c %0d, first step after %0d votes", model.centre, first_step + 1));

    // From above, c stops at the first code whose probes disagree.
    offset = -3.7;
    for (frames = 0; frames < 160; frames++) convert(-250.5 + 3 * frames, '0, -1);
    check(model.centre == 13, $sformatf("offset -3.7: c %0d, expected 13", model.centre));

    // to both ends of the trim range, where the probe is clipped
    offset = 40.0;
    for (frames = 0; frames < 330; frames++) convert(100.5, '0, -1);
    check(model.centre == 31 && trim_limit === 1'b1,
          $sformatf("offset 40: c %0d, trim_limit %b", model.centre, trim_limit));
    offset = -40.0;
    for (frames = 0; frames < 520; frames++) convert(-100.5, '0, -1);
    check(model.centre == 0 && trim_limit === 1'b1,
          $sformatf("offset -40: c %0d, trim_limit %b", model.centre, trim_limit));
    offset = 0.3;
    for (frames = 0; frames < 270; frames++) convert(0.5, '0, -1);
    check(model.centre == 16 && trim_limit === 1'b0,
          $sformatf("offset 0.3: c %0d, trim_limit %b", model.centre, trim_limit));
    track = 1'b0;
    end_case();
  endtask

  // votes taken from a list instead of the comparator
  task automatic plant(input int count, input bit value);
    repeat (count) planted.push_back(value);
  endtask

  // a negative expected code leaves c to the model alone
  task automatic run_planted(input int expected, input string what);
    while (planted.size() > 0 && ready) convert(-0.5, '0, -1);
    if (expected >= 0)
      check(model.centre == expected, $sformatf("%s: c %0d, expected %0d", what, model.centre,
                                                expected));
  endtask

  task automatic tracking_planted();
    int seed;

    begin_case("tracking, planted votes");
    seed = 5501;
    track = 1'b1;
    restart(0.3, 1.0, '0, 16);

    // runs of 15 never step, and the last vote starts a run of ones
    plant(15, 1'b1);
    plant(1, 1'b0);
    plant(14, 1'b0);
    plant(1, 1'b1);
    run_planted(16, "runs of 15");
    plant(15, 1'b1);
    run_planted(17, "a run of 16 ones");
    plant(17, 1'b0);
    run_planted(16, "17 zeros");
    plant(15, 1'b0);
    run_planted(15, "15 more zeros");
    plant(31, 1'b1);
    run_planted(16, "31 ones");
    plant(1, 1'b1);
    run_planted(17, "one more");

    // alternating, as at a steady offset
    for (int i = 0; i < 60; i++) plant(1, i % 2);
    run_planted(17, "alternating votes");

    // noisy around zero, and one-sided with some noise
    for (int i = 0; i < 400; i++) planted.push_back($dist_uniform(seed, 0, 1));
    run_planted(-1, "noisy votes");
    for (int i = 0; i < 300; i++) planted.push_back($dist_uniform(seed, 0, 99) < 95);
    run_planted(-1, "votes mostly 1");
    for (int i = 0; i < 300; i++) planted.push_back($dist_uniform(seed, 0, 99) < 5);
    run_planted(-1, "votes mostly 0");
    track = 1'b0;
    end_case();
  endtask

  // Track changes at random clocks and phases, also near the frame start, and
  // counts from the next frame on.
  bit toggle_track = 1'b0;
  int toggle_seed = 9029;

  always @(negedge clk)
    if (toggle_track && $dist_uniform(toggle_seed, 0, 24) == 0) begin
      #($dist_uniform(toggle_seed, 4, 46));
      track = !track;
    end

  task automatic tracking_toggled();
    begin_case("tracking switched on and off");
    restart(2.3, 1.0, '0, 18);
    offset = 3.3;
    toggle_track = 1'b1;
    for (int i = 0; i < 300; i++) convert(-480.5 + 3.2 * i, '0, -1);
    toggle_track = 1'b0;
    #(PERIOD) track = 1'b0;
    convert(0.5, '0, -1);
    convert(0.5, '0, -1);
    check(model.centre == 19, $sformatf("offset 3.3: c %0d, expected 19", model.centre));
    end_case();
  endtask

  // The mode inputs change during the trim search, which ignores them.
  task automatic search_ignores_modes();
    int seed;

    begin_case("mode inputs during the trim search");
    seed = 3301;
    for (int run = 0; run < 8; run++) begin
      fork
        restart(-2.7 + run, 1.0, '0, 13 + run);
        begin
          @(posedge rst_n);
          repeat (18) begin
            @(negedge clk);
            #($dist_uniform(seed, 4, 46));
            case ($dist_uniform(seed, 0, 2))
              0: track = !track;
              1: cont = !cont;
              default: start = !start;
            endcase
          end
          track = run % 2;
          cont = 1'b1;
          start = 1'b0;
        end
      join
      convert(-40.5, '0, 1);
      convert(40.5, '0, 1);
    end
    track = 1'b0;
    end_case();
  endtask

  // One request. Start rises `phase` ns after a falling edge and falls after
  // `hold` clocks. With `again` above zero it rises once more, that many clocks
  // after the first edge, while busy, and must be ignored.
  task automatic request(input real value, input logic [14:0] frame_upsets, input int tolerance,
                         input real phase, input int hold, input int again);
    real rise;
    real first_edge;

    set_up(value, frame_upsets);
    @(negedge clk);
    first_edge = $realtime + PERIOD;
    #(phase);
    check(pd === 1'b1 && busy === 1'b0 && valid === 1'b0,
          $sformatf("request of %0.2f with pd %b busy %b valid %b", value, pd, busy, valid));
    start = 1'b1;
    rise = $realtime;
    fork
      begin
        #(hold * PERIOD) start = 1'b0;
        if (again > 0) begin
          #((again - hold) * PERIOD) start = 1'b1;
          #(2 * PERIOD) start = 1'b0;
        end
      end
    join_none

    // three edges through the synchroniser, six to wake, one frame
    await_valid(40);
    check(valid === 1'b1 && $realtime - 1.0 - first_edge == 28 * PERIOD &&
          $realtime - rise <= 2000.0,
          $sformatf("x %0.2f: valid %b %0.1f ns after start, %0.1f ns after its first edge",
                    value, valid, $realtime - rise, $realtime - 1.0 - first_edge));
    check_code(value, frame_upsets, tolerance);
  endtask

  // powered down, no valid and no wake
  task automatic idle(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      #1;
      check(pd === 1'b1 && busy === 1'b0 && valid === 1'b0 && en === 1'b0,
            $sformatf("idle with pd %b busy %b valid %b en %b", pd, busy, valid, en));
    end
  endtask

  task automatic requests();
    int  seed;
    real value;
    int  gap;
    int  again[7] = '{4, 9, 20, 25, 26, 27, 28};

    begin_case("conversion on request");
    seed = 6151;
    cont = 1'b0;
    restart(0.3, 1.0, '0, 16);
    idle(10);

    // phases across the clock, gaps from none upwards
    for (int i = 0; i < 24; i++) begin
      value = $dist_uniform(seed, -51000, 51000) / 100.0 + 0.5;
      request(value, '0, 1, 3.0 + 2.0 * i, 1 + i % 3, 0);
      gap = i % 4 == 0 ? 0 : $dist_uniform(seed, 1, 30);
      idle(gap);
    end

    // A second start while busy, in the wake wait, the frame and its last
    // clocks, the last two still high as busy falls.
    foreach (again[i]) begin
      request(-300.5 + 40 * i, '0, 1, 17.0, 1, again[i]);
      idle(40);
    end

    // start held high through the request and falling while powered down
    request(123.5, '0, 1, 31.0, 45, 0);
    idle(40);

    // upsets in a request frame, and the trim code kept through power-down
    request(64.2, 15'(1) << 1, 1, 12.0, 1, 0);
    idle(100);
    request(-64.2, 15'(1) << 1, 1, 40.0, 1, 0);
    check(model.centre == 16 && trim === 5'd16, $sformatf("trim %0d after power-down", trim));
    cont = 1'b1;
    end_case();
  endtask

  task automatic requests_tracked();
    int  seed;
    real value;
    int  gap;

    begin_case("conversion on request with tracking");
    seed = 1187;
    cont = 1'b0;
    track = 1'b1;
    restart(0.3, 1.0, '0, 16);
    offset = 3.3;
    for (int i = 0; i < 60; i++) begin
      value = $dist_uniform(seed, -50000, 50000) / 100.0;
      request(value, '0, -1, 5.0 + i % 40, 1, 0);
      gap = $dist_uniform(seed, 0, 12);
      idle(gap);
    end
    check(model.centre == 19, $sformatf("offset 3.3 with requests: c %0d, expected 19", model.centre));
    plant(16, 1'b0);
    for (int i = 0; i < 16; i++) request(0.5, '0, -1, 21.0, 1, 0);
    check(model.centre == 18, $sformatf("16 planted zeros: c %0d, expected 18", model.centre));
    track = 1'b0;
    cont = 1'b1;
    end_case();
  endtask

  // Cont rising while powered down starts continuous frames after the wake
  // wait, and cont falling lets the running frame finish.
  task automatic cont_switched();
    begin_case("continuous frames switched by cont");
    cont = 1'b0;
    restart(0.3, 1.0, '0, 16);
    for (int run = 0; run < 6; run++) begin
      track = run % 3 == 2;
      idle(3 + run);
      set_up(-200.5 + 70 * run, '0);
      #(5.0 + 7 * run) cont = 1'b1;
      await_valid(40);
      check_code(-200.5 + 70 * run, '0, 1);
      for (int i = 0; i < 4; i++) convert(-100.5 + 50 * i, '0, 1);
      set_up(300.5 - 11 * run, '0);
      #(3.0 + 9 * run) cont = 1'b0;
      await_valid(25);
      check_code(300.5 - 11 * run, '0, 1);
      // a request right after cont fell
      request(-5.5 * run, '0, 1, 20.0, 1, 0);
    end

    // cont rising during a request keeps the frames running
    request(10.5, '0, 1, 20.0, 1, 0);
    set_up(20.5, '0);
    @(negedge clk);
    #10 start = 1'b1;
    repeat (12) @(negedge clk);
    #10 cont = 1'b1;
    start = 1'b0;
    await_valid(40);
    check_code(20.5, '0, 1);
    convert(30.5, '0, 1);
    set_up(40.5, '0);
    #10 cont = 1'b0;
    await_valid(25);
    check_code(40.5, '0, 1);
    idle(20);
    track = 1'b0;
    cont = 1'b1;
    end_case();
  endtask

  // One slow full-scale sine period over the conversions, dumped from the
  // first frame after calibration to the valid of the last conversion.
  task automatic power_workload(input string vcd_file, input int count);
    real start;

    begin_case("power workload");
    $dumpfile(vcd_file);
    restart(0.01, 1.0, '0, 16);
    start = $realtime;
    $dumpvars(0, tb_logic.dut);
    for (int i = 0; i < count; i++)
      convert(508.0 * $sin(2.0 * 3.14159265358979 * (i + 0.5) / count) + 0.37, '0, 1);
    $dumpflush;
    $display("vcd window %0.3f ns to %0.3f ns, %0d conversions", start, $realtime, count);
    end_case();
  endtask

  // Powered down with the clock running, cont low and no start.
  task automatic idle_workload(input string vcd_file, input int clocks);
    real start;

    begin_case("idle workload");
    $dumpfile(vcd_file);
    cont = 1'b0;
    restart(0.01, 1.0, '0, 16);
    idle(4);
    start = $realtime;
    $dumpvars(0, tb_logic.dut);
    idle(clocks);
    $dumpflush;
    $display("vcd window %0.3f ns to %0.3f ns, %0d conversions", start, $realtime, 0);
    end_case();
  endtask

  initial begin
    string workload;
    string vcd_file;

    if (!$value$plusargs("workload=%s", workload)) workload = "regression";
    if (workload == "power") begin
      if (!$value$plusargs("vcd=%s", vcd_file)) begin
        $display("FAIL power workload without +vcd=PATH");
        $finish;
      end
      power_workload(vcd_file, 200);
    end else if (workload == "idle") begin
      if (!$value$plusargs("vcd=%s", vcd_file)) begin
        $display("FAIL idle workload without +vcd=PATH");
        $finish;
      end
      idle_workload(vcd_file, 400);
    end else begin
      full_scale_sweep();
      coarse_upsets();
      trim_range();
      noisy_votes();
      trim_limits();
      tracking_steady();
      tracking_one_sided();
      tracking_planted();
      tracking_toggled();
      search_ignores_modes();
      requests();
      requests_tracked();
      cont_switched();
    end

    $display("summary conversions %0d calibrations %0d checks %0d failures %0d", conversions,
             calibrations, checks, failures);
    $finish;
  end

endmodule
