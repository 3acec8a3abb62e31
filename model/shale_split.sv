// The converter with the controller's own RTL and a real-number model of every analog block.
module shale_split (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  real        vcm,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] code,
    output logic       done,
    output logic       cal_done
);

  logic       top_en, samp_en, comp_clk, comp, mid_s;
  logic [8:0] up, dn, mid;
  logic [5:0] trim, trim_n;
  real        plate [0:19];
  real        topp, topn, trim_shift;

  sar_ctrl controller (
      .clk, .rst_n, .comp, .code, .done, .cal_done, .top_en, .samp_en, .comp_clk,
      .up, .dn, .mid, .mid_s, .trim, .trim_n
  );

  // bottom plates, the msb segment tracking the input; up raises a p plate and lowers its n plate
  for (genvar k = 8; k >= 4; k--) begin : msb
    bit_driver driver_p (.up(up[k]), .mid(mid[k]), .dn(dn[k]), .track(samp_en), .vin(vinp), .vref, .vcm,
                         .plate(plate[8 - k]));
    bit_driver driver_n (.up(dn[k]), .mid(mid[k]), .dn(up[k]), .track(samp_en), .vin(vinn), .vref, .vcm,
                         .plate(plate[18 - k]));
  end

  bit_driver sampling_p (.up(1'b0), .mid(mid_s), .dn(1'b0), .track(samp_en), .vin(vinp), .vref, .vcm,
                         .plate(plate[5]));
  bit_driver sampling_n (.up(1'b0), .mid(mid_s), .dn(1'b0), .track(samp_en), .vin(vinn), .vref, .vcm,
                         .plate(plate[15]));

  for (genvar k = 3; k >= 0; k--) begin : lsb
    bit_driver driver_p (.up(up[k]), .mid(mid[k]), .dn(dn[k]), .track(1'b0), .vin(vcm), .vref, .vcm,
                         .plate(plate[9 - k]));
    bit_driver driver_n (.up(dn[k]), .mid(mid[k]), .dn(up[k]), .track(1'b0), .vin(vcm), .vref, .vcm,
                         .plate(plate[19 - k]));
  end

  sar_cdac array (.clk, .top_en, .plate, .vcm, .topp, .topn);

  // the comparator's inp is the n-side top node, so a 1 means the input is above the dac level
  trim_array trims (.trim, .half(cal_done), .shift(trim_shift));
  comparator decision (.clk(comp_clk), .inp(topn), .inn(topp), .trim_shift, .outp(comp));

endmodule
