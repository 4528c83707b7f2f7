// Reference model of the controller's trim search, conversion, offset tracking and frame schedule

module sar_reference;

  localparam int MAX_DECISIONS = 15;
  localparam int COMPARISONS = 15;

  // comparator in LSB: the decision is 1 while the DAC sits above the input
  function automatic bit decide(input real level, input real x, input real offset,
                                input real trim_step, input int trim);
    return level - x + offset - trim_step * (trim - 16) > 0.0;
  endfunction

  // last trim search
  int trim_code;
  bit trim_limit;
  int comparisons;
  int trims[COMPARISONS];
  bit votes[COMPARISONS];

  // Each trim bit is settled by three comparisons at the same code. A majority
  // of ones keeps the bit, then the next lower bit is tried.
  task automatic calibrate(input real offset, input real trim_step, input logic [14:0] upsets);
    int code;
    int ones;
    int n;

    code = 16;
    n = 0;
    for (int weight = 16; weight >= 1; weight /= 2) begin
      ones = 0;
      repeat (3) begin
        trims[n] = code;
        votes[n] = decide(0.0, 0.0, offset, trim_step, code) ^ upsets[n];
        ones += votes[n];
        n += 1;
      end
      if (ones < 2) code -= weight;
      code += weight / 2;
    end

    trim_code = code;
    trim_limit = code == 0 || code == 31;
    comparisons = n;
  endtask

  // last conversion
  int levels[MAX_DECISIONS];
  int units[MAX_DECISIONS];
  bit natural[MAX_DECISIONS];
  bit answers[MAX_DECISIONS];
  int count;
  int coarse;
  int code;

  int  level;
  int  unit_total;
  real input_level;
  real residual_offset;
  real residual_step;
  int  residual_trim;
  logic [14:0] decision_upsets;

  task automatic ask(output bit answer);
    levels[count] = level;
    units[count] = unit_total;
    natural[count] = decide(level, input_level, residual_offset, residual_step, residual_trim);
    answer = natural[count] ^ decision_upsets[count];
    answers[count] = answer;
    count += 1;
  endtask

  task automatic convert(input real x, input real offset, input real trim_step, input int trim,
                         input logic [14:0] upsets);
    bit answer;
    bit previous;
    int raw;

    input_level = x;
    residual_offset = offset;
    residual_step = trim_step;
    residual_trim = trim;
    decision_upsets = upsets;
    level = 0;
    unit_total = 16;
    count = 0;

    // unit search, both sides move
    previous = 1'b0;
    for (int step = 0; step < 8; step++) begin
      ask(answer);
      if (step == 7 || (step > 0 && answer != previous)) break;
      level += answer ? -64 : 64;
      previous = answer;
    end
    coarse = count;

    // half unit, one side
    level += answer ? -32 : 32;
    unit_total = 17;

    // binary fine search
    for (int weight = 32; weight >= 1; weight /= 2) begin
      ask(answer);
      level += answer ? -weight : weight;
    end
    ask(answer);

    raw = 512 + level - answer;
    code = raw < 0 ? 0 : raw > 1023 ? 1023 : raw;
  endtask

  // Offset tracking. The conversions use the code c, each tracked frame votes
  // at a neighbour, c+1 and c-1 in turn, and 16 equal votes in a row step c
  // towards them.
  int centre;
  int run_length;
  bit run_vote;
  bit odd_frame;
  bit stepped;

  function automatic int clip_trim(input int value);
    return value < 0 ? 0 : value > 31 ? 31 : value;
  endfunction

  task automatic begin_tracking(input int code);
    centre = code;
    run_length = 0;
    run_vote = 1'b0;
    odd_frame = 1'b0;
    stepped = 1'b0;
  endtask

  function automatic int probe();
    return clip_trim(odd_frame ? centre - 1 : centre + 1);
  endfunction

  task automatic vote(input bit answer);
    if (run_length > 0 && answer == run_vote) run_length += 1;
    else run_length = 1;
    run_vote = answer;
    stepped = run_length == 16;
    if (stepped) begin
      centre = clip_trim(centre + (answer ? 1 : -1));
      run_length = 0;
    end
    odd_frame = !odd_frame;
  endtask

  // Frame schedule, stepped at every falling edge from the end of the trim
  // search. Each mode input passes two synchroniser stages before it is read,
  // and start counts only as a rising edge at the second stage while powered
  // down. Powering down sets the second stage and the one after it, so start
  // must be seen low after that edge before a rise counts.
  typedef enum {ASLEEP, WAKING, FRAME} phase_t;

  localparam int WAKE_CLOCKS = 6;
  localparam int FRAME_CLOCKS = 20;
  localparam int SAMPLE_CLOCKS = 5;
  localparam int VOTE_CLOCKS = 2;

  phase_t   phase;
  int       clock;
  bit       tracked;
  bit       published;
  bit       slept;
  bit [1:0] track_seen;
  bit [1:0] cont_seen;
  bit [2:0] start_seen;

  task automatic clear_inputs();
    track_seen = '0;
    cont_seen = '0;
    start_seen = '0;
    slept = 1'b0;
  endtask

  task automatic take_inputs(input bit track_in, input bit cont_in, input bit start_in);
    track_seen = {track_seen[0], track_in};
    cont_seen = {cont_seen[0], cont_in};
    start_seen = {start_seen[1:0], start_in};
    if (slept) start_seen[2:1] = 2'b11;
  endtask

  task automatic enter(input phase_t next);
    slept = next == ASLEEP;
    phase = next;
    clock = 0;
    tracked = next == FRAME && track_seen[1];
  endtask

  // the edge that ends the trim search
  task automatic begin_schedule();
    published = 1'b0;
    enter(cont_seen[1] ? FRAME : ASLEEP);
  endtask

  task automatic step_schedule();
    published = 1'b0;
    slept = 1'b0;
    case (phase)
      FRAME:
        if (clock == FRAME_CLOCKS - 1) begin
          published = 1'b1;
          enter(cont_seen[1] ? FRAME : ASLEEP);
        end else clock += 1;
      ASLEEP:
        if (cont_seen[1] || (start_seen[1] && !start_seen[2])) enter(WAKING);
        else clock += 1;
      WAKING:
        if (clock == WAKE_CLOCKS - 1) enter(FRAME);
        else clock += 1;
    endcase
  endtask

  // levels expected in the present clock
  function automatic bit voting();
    return phase == FRAME && tracked && clock < VOTE_CLOCKS;
  endfunction

  function automatic bit vote_clock();
    return voting() && clock == VOTE_CLOCKS - 1;
  endfunction

  function automatic bit sampling();
    return phase == FRAME && clock < SAMPLE_CLOCKS && !voting();
  endfunction

  function automatic bit deciding(input int decisions);
    return phase == FRAME && clock >= SAMPLE_CLOCKS && clock < SAMPLE_CLOCKS + decisions;
  endfunction

  function automatic int trim_lines();
    return voting() ? probe() : centre;
  endfunction

endmodule
