// Controller testbench with an ideal DAC and comparator, optional planted upsets
`timescale 1ns / 1ps

module tb_sar_ctrl;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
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

  always #25 clk = ~clk;

  // settings
  string  case_file;
  real    offset = 0.0;
  real    trim_step = 1.0;
  integer cal_flip = -1;

  real    xs[$];
  integer flips[$];

  // per frame
  real    x = 0.0;
  integer flip_index = -1;
  integer decision_index = 0;
  integer coarse_count = 0;
  integer flipped = 0;
  integer natural_decision = -1;
  integer cal_comparisons = 0;
  integer errors = 0;

  function automatic integer ones(input logic [15:0] bits);
    ones = 0;
    for (int i = 0; i < 16; i++) ones += bits[i];
  endfunction

  function automatic integer plates(input logic [5:0] bits);
    plates = 0;
    for (int i = 0; i < 6; i++) if (bits[i]) plates += 1 << i;
  endfunction

  // DAC level in LSB, positive when P is above N
  function automatic real dac_level();
    dac_level = 32.0 * (ones(unit_p) - ones(unit_n)) + plates(fine_p) - plates(fine_n);
  endfunction

  // comparator: evaluates on the rising edge while en is high, holds otherwise
  always @(posedge clk) begin
    real    difference;
    logic   decision;
    logic   coarse;
    if (en) begin
      if (!cal_done) begin
        difference = offset - trim_step * ($itor(trim) - 16.0);
        decision   = difference > 0.0;
        if (cal_comparisons == cal_flip) decision = !decision;
        cal_comparisons += 1;
      end else begin
        coarse     = ones(unit_p) + ones(unit_n) == 16;
        difference = dac_level() - x + offset - trim_step * ($itor(trim) - 16.0);
        decision   = difference > 0.0;
        if (coarse) coarse_count += 1;
        if (coarse && decision_index == flip_index) begin
          natural_decision = decision;
          decision = !decision;
          flipped  = 1;
        end
        decision_index += 1;
      end
      cmp <= decision;
    end
  end

  // protocol checks
  integer cycles_since_valid = -1;
  logic [9:0] last_data = 10'd0;

  always @(negedge clk) begin
    #1;
    if (cal_done) begin
      if (en && smp) begin
        $display("ERROR en high while sampling at %0t", $time);
        errors += 1;
      end
      if (!smp && !drv_en) begin
        $display("ERROR bottom plates floating at %0t", $time);
        errors += 1;
      end
      if (data !== last_data && !valid) begin
        $display("ERROR data changed without valid at %0t", $time);
        errors += 1;
      end
      last_data = data;
      if (valid) begin
        if (cycles_since_valid != -1 && cycles_since_valid != 20) begin
          $display("ERROR frame of %0d cycles at %0t", cycles_since_valid, $time);
          errors += 1;
        end
        cycles_since_valid = 1;
      end else if (cycles_since_valid != -1) begin
        cycles_since_valid += 1;
      end
    end
  end

  always @(negedge smpt)
    if (cal_done && clk !== 1'b1) begin
      $display("ERROR smpt fell outside a rising edge at %0t", $time);
      errors += 1;
    end

  always @(negedge smp)
    if (cal_done && smpt !== 1'b0) begin
      $display("ERROR smp fell before smpt at %0t", $time);
      errors += 1;
    end

  initial begin
    integer fd, status;
    real    value;
    integer flip;

    if (!$value$plusargs("cases=%s", case_file)) case_file = "cases.txt";
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("trim_step=%f", trim_step));
    void'($value$plusargs("cal_flip=%d", cal_flip));

    fd = $fopen(case_file, "r");
    if (fd == 0) begin
      $display("ERROR cannot open %s", case_file);
      $finish;
    end
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%f %d\n", value, flip);
      if (status == 2) begin
        xs.push_back(value);
        flips.push_back(flip);
      end
    end
    $fclose(fd);

    // reset released away from a clock edge
    #112 rst_n = 1'b1;

    fork
      begin
        @(posedge cal_done);
        $display("trim %0d limit %0d comparisons %0d", trim, trim_limit, cal_comparisons);
        for (int i = 0; i < xs.size(); i++) begin
          x = xs[i];
          flip_index = flips[i];
          decision_index = 0;
          coarse_count = 0;
          flipped = 0;
          natural_decision = -1;
          @(posedge valid);
          #1;
          $display("conv %0.4f flip %0d flipped %0d natural %0d code %0d decisions %0d counted %0d coarse %0d",
                   x, flip_index, flipped, natural_decision, data, decision_index,
                   dut.decisions, coarse_count);
        end
      end
      begin
        #(1000 * 50 + (xs.size() + 2) * 20 * 50);
        $display("ERROR timeout");
        errors += 1;
      end
    join_any

    $display("done errors %0d", errors);
    $finish;
  end

endmodule
