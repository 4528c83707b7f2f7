// sar_ctrl for d_cosim in ngspice, unit and fine lines inverted for the plate drivers

module sar_ctrl_cosim (
  input  wire [5:0]  din,
  output wire [16:0] dout_a,
  output wire [16:0] dout_b,
  output wire [16:0] dout_c,
  output wire [16:0] dout_d
);

  wire        smp, smpt, drv_en, en, valid, cal_done, trim_limit, busy, pd;
  wire [15:0] unit_p, unit_n;
  wire [5:0]  fine_p, fine_n;
  wire [4:0]  trim;
  wire [9:0]  data;

  sar_ctrl ctrl (
    .clk(din[5]), .rst_n(din[4]), .cmp(din[3]), .track(din[2]), .cont(din[1]), .start(din[0]),
    .smp(smp), .smpt(smpt), .drv_en(drv_en), .en(en),
    .unit_p(unit_p), .unit_n(unit_n), .fine_p(fine_p), .fine_n(fine_n),
    .trim(trim), .data(data), .valid(valid), .cal_done(cal_done), .trim_limit(trim_limit),
    .busy(busy), .pd(pd)
  );

  // The vlnggen shim reads each output with a 32-bit shift, so the 68 outputs
  // go out as four vectors of equal width, which Verilator keeps in this order.
  assign {dout_a, dout_b, dout_c, dout_d} = {smp, smpt, drv_en, en, ~unit_p, ~unit_n, ~fine_p,
                                             ~fine_n, trim, data, valid, cal_done, trim_limit,
                                             busy, pd};

endmodule
