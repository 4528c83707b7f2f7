// SAR controller for the 10-bit converter. After every reset release it trims
// the comparator offset with both top plates held at vcm, then runs 20-cycle
// conversion frames: sampling, a unit search that stops early once two
// neighbouring decisions disagree, a half-unit move and seven binary fine
// decisions. The fine range overlaps the coarse step by half a unit on each
// side, so one wrong coarse decision near a unit boundary is corrected. With
// track high each frame opens with a vote on a neighbour of the trim code,
// which moves the code after 16 equal votes, and with cont low the converter
// powers down after every frame until start asks for the next one. Apart from
// the start and cont synchronisers, every register that reaches the netlist
// sits behind a clock gate that opens only when its group can change, and all
// of those gates sit behind one more that shuts while powered down.

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic        track,
  input  logic        cont,
  input  logic        start,
  output logic        smp,
  output logic        smpt,
  output logic        drv_en,
  output logic        en,
  output logic [15:0] unit_p,
  output logic [15:0] unit_n,
  output logic [5:0]  fine_p,
  output logic [5:0]  fine_n,
  output logic [4:0]  trim,
  output logic [9:0]  data,
  output logic        valid,
  output logic        cal_done,
  output logic        trim_limit,
  output logic        busy,
  output logic        pd
);

  localparam logic [1:0]  FIRST_BEAT    = 2'b00;
  localparam logic [1:0]  VOTE_BEAT     = 2'b01;
  localparam logic [1:0]  WAKE_BEAT     = 2'b11;
  localparam logic [1:0]  LAST_BEAT     = 2'b10;
  localparam logic [2:0]  WAKE_QUARTER  = 3'd6;
  localparam logic [15:0] START_PATTERN = 16'h00ff;

  // Every gate takes the inverted clock, so a gated clock rises at a falling
  // edge of clk and falls at the next rising one. All gates are open during
  // reset, because Verilator applies an asynchronous reset that is low from
  // time zero only at a clock edge.
  logic clk_n;
  logic run_clk;
  logic quarter_clk, flag_clk, up_clk, down_clk, plus_clk, minus_clk, code_clk;
  logic trim_clk;
  logic run_enable;
  logic quarter_enable, flag_enable, up_enable, down_enable, plus_enable;
  logic minus_enable, code_enable, trim_enable;

  assign clk_n = ~clk;

  clock_gate run_gate     (.clock(clk_n),   .enable(run_enable),     .gated(run_clk));
  clock_gate quarter_gate (.clock(run_clk), .enable(quarter_enable), .gated(quarter_clk));
  clock_gate flag_gate    (.clock(run_clk), .enable(flag_enable),    .gated(flag_clk));
  clock_gate up_gate      (.clock(run_clk), .enable(up_enable),      .gated(up_clk));
  clock_gate down_gate    (.clock(run_clk), .enable(down_enable),    .gated(down_clk));
  clock_gate plus_gate    (.clock(run_clk), .enable(plus_enable),    .gated(plus_clk));
  clock_gate minus_gate   (.clock(run_clk), .enable(minus_enable),   .gated(minus_clk));
  clock_gate code_gate    (.clock(run_clk), .enable(code_enable),    .gated(code_clk));
  clock_gate trim_gate    (.clock(run_clk), .enable(trim_enable),    .gated(trim_clk));

  // reset release synchroniser, clocked with the trim registers
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge trim_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Mode input synchronisers. Start and cont are taken on every falling edge,
  // because the converter wakes on them and a gate enable taken from an
  // asynchronous input could glitch. Track is read only at frame starts, six
  // clocks or more after a wake. A start edge counts only while powered down,
  // and at power-down the later start stages are set, so that a start that
  // rose while busy is not taken afterwards.
  logic [1:0] track_sync;
  logic [1:0] cont_sync;
  logic [2:0] start_sync;
  logic       track_level;
  logic       cont_level;
  logic       start_edge;
  logic       power_down;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      cont_sync  <= 2'b00;
      start_sync <= 3'b000;
    end else begin
      cont_sync  <= {cont_sync[0], cont};
      start_sync <= power_down ? {2'b11, start} : {start_sync[1:0], start};
    end

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) track_sync <= 2'b00;
    else          track_sync <= {track_sync[0], track};

  assign track_level = track_sync[1];
  assign cont_level  = cont_sync[1];
  assign start_edge  = start_sync[1] && !start_sync[2];

  // frame state
  logic [1:0] beat;
  logic [2:0] quarter;
  logic       coarse;
  logic       last_decision;
  logic [3:0] decisions;

  // calibration state
  logic [4:0] trim_bit;
  logic [1:0] trial;
  logic [1:0] votes;

  // tracking state, c being the trim code of the conversions
  logic [4:0] trim_code;
  logic       odd_frame;
  logic [3:0] run_length;
  logic       run_vote;
  logic       vote_frame;

  // top switch opens half a cycle before the bottom plates
  logic smpt_frame;
  logic smpt_hold;

  assign smpt = smpt_frame & smpt_hold;

  // cycle in the frame, four beats a quarter, the beat a Johnson count
  logic last_cycle;
  logic before_sample_end;
  logic last_sample;
  logic last_settle;
  logic first_vote;
  logic last_vote;
  logic last_wake;

  assign last_cycle        = quarter == 3'd4 && beat == LAST_BEAT;
  assign before_sample_end = quarter == 3'd0 && beat == LAST_BEAT;
  assign last_sample       = quarter == 3'd1 && beat == FIRST_BEAT;
  assign last_settle       = quarter == 3'd1 && beat == LAST_BEAT;
  assign first_vote        = quarter == 3'd0 && beat == FIRST_BEAT;
  assign last_vote         = quarter == 3'd0 && beat == VOTE_BEAT;
  assign last_wake         = quarter == 3'd7 && beat == LAST_BEAT;

  // phases
  logic cal_end;
  logic frame_end;
  logic sample_end;
  logic coarse_search;
  logic fine_search;
  logic last_fine;
  logic wake;
  logic wake_end;
  logic frame_start;
  logic probe_start;
  logic vote_start;
  logic vote_end;
  logic deciding;

  assign cal_end       = !cal_done && en && trial == 2'd2 && trim_bit[0];
  assign frame_end     = cal_done && last_cycle;
  assign sample_end    = cal_done && last_sample;
  assign wake          = cal_done && pd && (start_edge || cont_level);
  assign wake_end      = cal_done && last_wake;
  assign power_down    = (cal_end || frame_end) && !cont_level;
  assign frame_start   = ((cal_end || frame_end) && cont_level) || wake_end;
  assign probe_start   = frame_start && track_level;
  assign vote_start    = cal_done && vote_frame && first_vote;
  assign vote_end      = cal_done && vote_frame && last_vote;
  assign deciding      = cal_done && en && !vote_end;
  assign coarse_search = deciding && coarse;
  assign fine_search   = deciding && !coarse;

  // Every unit step before the stop goes the same way as the first, so the
  // raised P lines tell how far the search went and in which direction.
  logic coarse_moved;
  logic coarse_down;
  logic coarse_limit;
  logic coarse_stop;

  assign coarse_moved = !(unit_p[7] && !unit_p[8]);
  assign coarse_down  = !unit_p[7];
  assign coarse_limit = !unit_p[1] || unit_p[14];
  assign coarse_stop  = (coarse_moved && cmp != coarse_down) || coarse_limit;

  // A search upwards only moves unit_p[15:8] and unit_n[7:0], one downwards
  // only the other halves. The first decision picks the way, and from then on
  // unit_p[8] shows it, also after the half-unit move.
  logic search_up;

  assign search_up = unit_p[8] || (!coarse_moved && !cmp);

  // fine plates are decided from the top, the step in LSB is the highest open one
  logic [5:0] fine_open;
  logic [5:0] fine_step;

  assign fine_open = fine_p & fine_n;
  assign fine_step = fine_open & ~(fine_open >> 1);
  assign last_fine = fine_search && fine_step == 6'd0;

  // At the end of a frame one unit line more is up than at the start and every
  // fine plate is down on exactly one side, so the code follows from the P lines,
  // the P plates and the last decision alone. The P lines are a thermometer
  // code, so their count is the place of the top raised line.
  logic               final_decision;
  logic [14:0]        unit_top;
  logic [3:0]         units_up;
  logic signed [11:0] code_raw;
  logic [9:0]         code;

  assign unit_top = unit_p[15:1] & ~{1'b0, unit_p[15:2]};

  always_comb begin
    units_up = 4'd0;
    for (int i = 0; i < 15; i++)
      if (unit_top[i]) units_up = units_up | 4'(i + 1);
  end

  assign final_decision = last_fine ? cmp : last_decision;
  assign code_raw = $signed({2'd0, units_up, 6'd0}) + $signed({5'd0, fine_p, !final_decision})
                  - 12'sd32;

  assign code = code_raw < 12'sd0    ? 10'd0 :
                code_raw > 12'sd1023 ? 10'd1023 : code_raw[9:0];

  // majority of three, the third vote being the present decision
  logic       keep_bit;
  logic [4:0] trim_next;

  always_comb begin
    keep_bit  = (votes + {1'b0, cmp}) >= 2'd2;
    trim_next = (keep_bit ? trim : trim & ~trim_bit) | (trim_bit >> 1);
  end

  // neighbours of a trim code, clipped to the trim range
  function automatic logic [4:0] neighbour(input logic [4:0] centre, input logic up);
    if (up) neighbour = centre == 5'd31 ? centre : centre + 5'd1;
    else    neighbour = centre == 5'd0 ? centre : centre - 5'd1;
  endfunction

  // the trim code after a vote that completes a run of 16
  logic [4:0] stepped_code;

  assign stepped_code = neighbour(trim_code, cmp);

  // gate enables, the run gate also open for the clock that clears valid
  assign run_enable     = !reset_n || !pd || wake || valid;
  assign quarter_enable = !reset_n || cal_end || wake || (beat == LAST_BEAT && !pd);
  assign flag_enable    = !reset_n || !cal_done || frame_end || valid || sample_end ||
                          (coarse_search && coarse_stop) || last_fine ||
                          (cal_done && before_sample_end) || wake || wake_end ||
                          vote_start || vote_end;
  assign up_enable      = !reset_n || (frame_end && unit_p[8]) || (coarse_search && search_up);
  assign down_enable    = !reset_n || (frame_end && !unit_p[8]) || (coarse_search && !search_up);
  assign plus_enable    = !reset_n || frame_end || (fine_search && cmp);
  assign minus_enable   = !reset_n || frame_end || (fine_search && !cmp);
  assign code_enable    = !reset_n || frame_end;
  assign trim_enable    = !reset_n || (!cal_done && en) || probe_start || vote_end;

  // Cycle count, restarted when the calibration ends. Powered down, the count
  // rests in quarter 6, which no frame uses. A wake restarts the beat at its
  // third step, so quarters 6 and 7 count the six clocks of the wake wait and
  // the count then wraps into the first quarter of a frame.
  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n)     beat <= FIRST_BEAT;
    else if (cal_end) beat <= FIRST_BEAT;
    else if (wake)    beat <= WAKE_BEAT;
    else              beat <= {beat[0], !beat[1]};

  always_ff @(posedge quarter_clk or negedge reset_n)
    if (!reset_n)                   quarter <= 3'd0;
    else if (wake || power_down)    quarter <= WAKE_QUARTER;
    else if (cal_end || last_cycle) quarter <= 3'd0;
    else if (beat == LAST_BEAT)     quarter <= quarter + 3'd1;

  // decision count, read by the testbench
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)        decisions <= 4'd0;
    else if (sample_end) decisions <= 4'd0;
    else if (deciding)   decisions <= decisions + 4'd1;

  // The top switch hold moves on the rising edge of clk, the falling edge of
  // the flag clock. That edge comes in the cycles after an open flag gate, so
  // the gate also opens one cycle ahead of sample_end.
  always_ff @(negedge flag_clk or negedge reset_n)
    if (!reset_n) smpt_hold <= 1'b1;
    else          smpt_hold <= !sample_end;

  // Frame flags. A tracked frame keeps the bottom plates driven and the
  // sampling switches off through its two vote clocks.
  always_ff @(posedge flag_clk or negedge reset_n) begin
    if (!reset_n) begin
      coarse     <= 1'b0;
      smp        <= 1'b0;
      smpt_frame <= 1'b1;
      drv_en     <= 1'b1;
      en         <= 1'b0;
      valid      <= 1'b0;
      vote_frame <= 1'b0;
      busy       <= 1'b0;
      pd         <= 1'b0;
    end else if (!cal_done) begin
      busy <= 1'b1;

      // settling wait, then the trim search
      if (!en) begin
        if (last_settle) en <= 1'b1;
      end else if (cal_end) begin
        en         <= 1'b0;
        smp        <= cont_level && !track_level;
        drv_en     <= !cont_level || track_level;
        vote_frame <= cont_level && track_level;
        busy       <= cont_level;
        pd         <= !cont_level;
      end

    end else begin
      valid <= 1'b0;

      if (frame_end || wake_end) begin
        // publish, then start a frame or power down
        valid      <= frame_end;
        en         <= 1'b0;
        coarse     <= 1'b0;
        smpt_frame <= 1'b1;
        smp        <= frame_start && !track_level;
        drv_en     <= !frame_start || track_level;
        vote_frame <= frame_start && track_level;
        busy       <= frame_start;
        pd         <= !frame_start;
      end else if (wake) begin
        busy <= 1'b1;
        pd   <= 1'b0;
      end else if (vote_start) begin
        en <= 1'b1;
      end else if (vote_end) begin
        // vote taken, three tracking clocks
        en     <= 1'b0;
        smp    <= 1'b1;
        drv_en <= 1'b0;
      end else if (last_sample) begin
        smp        <= 1'b0;
        smpt_frame <= 1'b0;
        drv_en     <= 1'b1;
        en         <= 1'b1;
        coarse     <= 1'b1;
      end else if (coarse_search) begin
        if (coarse_stop) coarse <= 1'b0;
      end else if (last_fine) begin
        en <= 1'b0;
      end

    end
  end

  // Offset trim, three comparisons a trim bit, then tracking. The lines carry
  // the probe code from the start of a tracked frame to its vote and c
  // otherwise. The run of equal votes clears when it reaches 16, also when c
  // sits at a limit and cannot step.
  always_ff @(posedge trim_clk or negedge reset_n) begin
    if (!reset_n) begin
      trim_bit   <= 5'b10000;
      trial      <= 2'd0;
      votes      <= 2'd0;
      trim       <= 5'b10000;
      cal_done   <= 1'b0;
      trim_limit <= 1'b0;
      trim_code  <= 5'b10000;
      odd_frame  <= 1'b0;
      run_length <= 4'd0;
      run_vote   <= 1'b0;
    end else if (!cal_done && en) begin
      if (trial != 2'd2) begin
        trial <= trial + 2'd1;
        votes <= votes + {1'b0, cmp};
      end else begin
        trial    <= 2'd0;
        votes    <= 2'd0;
        trim     <= trim_next;
        trim_bit <= trim_bit >> 1;
        if (trim_bit[0]) begin
          cal_done   <= 1'b1;
          trim_limit <= trim_next == 5'd0 || trim_next == 5'd31;
          trim_code  <= trim_next;
          if (probe_start) trim <= neighbour(trim_next, !odd_frame);
        end
      end
    end else if (vote_end) begin
      odd_frame <= !odd_frame;
      trim      <= trim_code;
      if (run_length == 4'd0 || cmp != run_vote) begin
        run_length <= 4'd1;
        run_vote   <= cmp;
      end else if (run_length != 4'd15) begin
        run_length <= run_length + 4'd1;
      end else begin
        run_length <= 4'd0;
        trim_code  <= stepped_code;
        trim       <= stepped_code;
        trim_limit <= stepped_code == 5'd0 || stepped_code == 5'd31;
      end
    end else if (probe_start) begin
      trim <= neighbour(trim_code, !odd_frame);
    end
  end

  // coarse unit search
  logic [15:0] unit_p_raised, unit_p_dropped, unit_p_next;
  logic [15:0] unit_n_raised, unit_n_dropped, unit_n_next;

  assign unit_p_raised  = {unit_p[14:0], 1'b1};
  assign unit_p_dropped = {1'b0, unit_p[15:1]};
  assign unit_n_raised  = {unit_n[14:0], 1'b1};
  assign unit_n_dropped = {1'b0, unit_n[15:1]};

  always_comb begin
    unit_p_next = unit_p;
    unit_n_next = unit_n;
    if (frame_end) begin
      unit_p_next = START_PATTERN;
      unit_n_next = START_PATTERN;
    end else if (coarse_search) begin
      if (!coarse_stop) begin
        unit_p_next = cmp ? unit_p_dropped : unit_p_raised;
        unit_n_next = cmp ? unit_n_raised : unit_n_dropped;
      end else if (cmp) begin
        // half-unit move on one side only
        unit_n_next = unit_n_raised;
      end else begin
        unit_p_next = unit_p_raised;
      end
    end
  end

  // halves of the lines, one clock for each way of the search
  logic [7:0] unit_p_upper, unit_p_lower;
  logic [7:0] unit_n_upper, unit_n_lower;

  assign unit_p = {unit_p_upper, unit_p_lower};
  assign unit_n = {unit_n_upper, unit_n_lower};

  always_ff @(posedge up_clk or negedge reset_n)
    if (!reset_n) begin
      unit_p_upper <= START_PATTERN[15:8];
      unit_n_lower <= START_PATTERN[7:0];
    end else begin
      unit_p_upper <= unit_p_next[15:8];
      unit_n_lower <= unit_n_next[7:0];
    end

  always_ff @(posedge down_clk or negedge reset_n)
    if (!reset_n) begin
      unit_p_lower <= START_PATTERN[7:0];
      unit_n_upper <= START_PATTERN[15:8];
    end else begin
      unit_p_lower <= unit_p_next[7:0];
      unit_n_upper <= unit_n_next[15:8];
    end

  // Fine search, one plate a decision, then the last decision. That one is
  // cleared at the end of every frame and set only when it is a 1.
  always_ff @(posedge plus_clk or negedge reset_n) begin
    if (!reset_n) begin
      fine_p        <= 6'b111111;
      last_decision <= 1'b0;
    end else if (frame_end) begin
      fine_p        <= 6'b111111;
      last_decision <= 1'b0;
    end else if (last_fine) begin
      last_decision <= cmp;
    end else if (fine_search && cmp) begin
      fine_p <= fine_p & ~fine_step;
    end
  end

  always_ff @(posedge minus_clk or negedge reset_n)
    if (!reset_n)                 fine_n <= 6'b111111;
    else if (frame_end)           fine_n <= 6'b111111;
    else if (fine_search && !cmp) fine_n <= fine_n & ~fine_step;

  // conversion result
  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n)       data <= 10'd0;
    else if (frame_end) data <= code;

endmodule

// Latch-based clock gate, the kit's cell in synthesis and an equal latch and AND
// in simulation. The enable is taken while the clock is low.

module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS

  sg13g2_lgcp_1 gate_cell (.CLK(clock), .GATE(enable), .GCLK(gated));

`else

  logic enable_held;

  always_latch
    if (!clock) enable_held = enable;

  assign gated = clock & enable_held;

`endif

endmodule
