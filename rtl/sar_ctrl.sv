// SAR controller for the 10-bit converter. After every reset release it trims
// the comparator offset with both top plates held at vcm, then runs 20-cycle
// conversion frames: sampling, a unit search that stops early once two
// neighbouring decisions disagree, a half-unit move and seven binary fine
// decisions. The fine range overlaps the coarse step by half a unit on each
// side, so one wrong coarse decision near a unit boundary is corrected.

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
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
  output logic        trim_limit
);

  localparam logic [4:0]  LAST_CYCLE     = 5'd19;
  localparam logic [4:0]  LAST_SAMPLE    = 5'd4;
  localparam logic [4:0]  LAST_SETTLE    = 5'd7;
  localparam logic [2:0]  LAST_COARSE    = 3'd7;
  localparam logic [15:0] START_PATTERN  = 16'h00ff;

  // reset release synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // frame state
  logic [4:0]         cycle;
  logic               coarse;
  logic [2:0]         coarse_step;
  logic               last_decision;
  logic [5:0]         fine_step;
  logic signed [10:0] level;
  logic [9:0]         result;
  logic [3:0]         decisions;

  // calibration state
  logic [4:0] trim_bit;
  logic [1:0] trial;
  logic [1:0] votes;

  // top switch opens half a cycle before the bottom plates
  logic smpt_frame;
  logic smpt_hold;

  assign smpt = smpt_frame & smpt_hold;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) smpt_hold <= 1'b1;
    else          smpt_hold <= !(cal_done && cycle == LAST_SAMPLE);

  // code of the last fine decision
  logic signed [11:0] code_raw;
  logic [9:0]         code;

  assign code_raw = 12'sd512 + $signed({level[10], level}) - $signed({11'd0, cmp});

  assign code = code_raw < 12'sd0    ? 10'd0 :
                code_raw > 12'sd1023 ? 10'd1023 : code_raw[9:0];

  // majority of three, the third vote being the present decision
  logic       keep_bit;
  logic [4:0] trim_next;

  always_comb begin
    keep_bit  = (votes + {1'b0, cmp}) >= 2'd2;
    trim_next = (keep_bit ? trim : trim & ~trim_bit) | (trim_bit >> 1);
  end

  logic coarse_stop;

  assign coarse_stop = (coarse_step != 3'd0 && cmp != last_decision) ||
                       coarse_step == LAST_COARSE;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle         <= 5'd0;
      coarse        <= 1'b0;
      coarse_step   <= 3'd0;
      last_decision <= 1'b0;
      fine_step     <= 6'd0;
      level         <= 11'sd0;
      result        <= 10'd0;
      decisions     <= 4'd0;
      trim_bit      <= 5'b10000;
      trial         <= 2'd0;
      votes         <= 2'd0;
      smp           <= 1'b0;
      smpt_frame    <= 1'b1;
      drv_en        <= 1'b1;
      en            <= 1'b0;
      unit_p        <= START_PATTERN;
      unit_n        <= START_PATTERN;
      fine_p        <= 6'b111111;
      fine_n        <= 6'b111111;
      trim          <= 5'b10000;
      data          <= 10'd0;
      valid         <= 1'b0;
      cal_done      <= 1'b0;
      trim_limit    <= 1'b0;
    end else if (!cal_done) begin

      // settling wait, then three comparisons a trim bit
      if (!en) begin
        cycle <= cycle + 5'd1;
        if (cycle == LAST_SETTLE) en <= 1'b1;
      end else if (trial != 2'd2) begin
        trial <= trial + 2'd1;
        votes <= votes + {1'b0, cmp};
      end else begin
        trial    <= 2'd0;
        votes    <= 2'd0;
        trim     <= trim_next;
        trim_bit <= trim_bit >> 1;
        if (trim_bit[0]) begin
          en         <= 1'b0;
          cal_done   <= 1'b1;
          trim_limit <= trim_next == 5'd0 || trim_next == 5'd31;
          cycle      <= 5'd0;
          smp        <= 1'b1;
          drv_en     <= 1'b0;
        end
      end

    end else begin
      cycle <= (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;
      valid <= 1'b0;
      if (en) decisions <= decisions + 4'd1;

      if (cycle == LAST_CYCLE) begin
        // publish and start sampling
        data       <= (en && fine_step == 6'd0) ? code : result;
        valid      <= 1'b1;
        en         <= 1'b0;
        coarse     <= 1'b0;
        smp        <= 1'b1;
        smpt_frame <= 1'b1;
        drv_en     <= 1'b0;
        unit_p     <= START_PATTERN;
        unit_n     <= START_PATTERN;
        fine_p     <= 6'b111111;
        fine_n     <= 6'b111111;
      end else if (cycle == LAST_SAMPLE) begin
        smp           <= 1'b0;
        smpt_frame    <= 1'b0;
        drv_en        <= 1'b1;
        en            <= 1'b1;
        coarse        <= 1'b1;
        coarse_step   <= 3'd0;
        last_decision <= 1'b0;
        level         <= 11'sd0;
        decisions     <= 4'd0;
      end else if (en && coarse) begin

        // coarse unit search
        last_decision <= cmp;
        if (!coarse_stop) begin
          coarse_step <= coarse_step + 3'd1;
          if (cmp) begin
            unit_p <= {1'b0, unit_p[15:1]};
            unit_n <= {unit_n[14:0], 1'b1};
            level  <= level - 11'sd64;
          end else begin
            unit_p <= {unit_p[14:0], 1'b1};
            unit_n <= {1'b0, unit_n[15:1]};
            level  <= level + 11'sd64;
          end
        end else begin
          // half-unit move on one side only
          coarse    <= 1'b0;
          fine_step <= 6'b100000;
          if (cmp) begin
            unit_n <= {unit_n[14:0], 1'b1};
            level  <= level - 11'sd32;
          end else begin
            unit_p <= {unit_p[14:0], 1'b1};
            level  <= level + 11'sd32;
          end
        end

      end else if (en) begin

        // fine search, the step in LSB equals the one-hot plate select
        if (fine_step != 6'd0) begin
          fine_step <= fine_step >> 1;
          if (cmp) begin
            fine_p <= fine_p & ~fine_step;
            level  <= level - $signed({5'd0, fine_step});
          end else begin
            fine_n <= fine_n & ~fine_step;
            level  <= level + $signed({5'd0, fine_step});
          end
        end else begin
          result <= code;
          en     <= 1'b0;
        end

      end
    end
  end

endmodule
