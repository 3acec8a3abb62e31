// Both top nodes of the split array. Plates are in the order 8, 7, 6, 5, 4, s, 3, 2, 1, 0, p side then n side.
// Each weight is the share of one bottom plate's step that reaches a top node, C_j / C_total with the
// bridge, the lsb-node parasitics and the coupling of the drawn array in it, as measured on the
// extracted array of the sample.
module sar_cdac (
    input  logic clk,
    input  logic top_en,
    input  real  plate [0:19],
    input  real  vcm,
    output real  topp,
    output real  topn
);
  import model_parameters::*;

  localparam real BOLTZMANN = 1.380649e-23;
  function automatic string plate_name(input int j);
    string bits [0:9] = '{"8", "7", "6", "5", "4", "s", "3", "2", "1", "0"};
    return {j < 10 ? "bp" : "bn", bits[j % 10]};
  endfunction

  real weight_p [0:19], weight_n [0:19];
  real held [0:19];
  real sampled_p, sampled_n;
  real droop_difference [0:3], droop_loss [0:3];
  real kt_c_p, kt_c_n;
  // top-node difference against its linear value, from the gain measured at several top-node biases
  localparam int GAIN_POINTS = 7;
  real gain_difference [0:GAIN_POINTS-1], linear_difference [0:GAIN_POINTS-1];
  real ratio [0:GAIN_POINTS-1];
  real center, difference;
  int  stream;
  bit  quiet;
  real lost;

  initial begin
    for (int j = 0; j < 20; j++) begin
      weight_p[j] = parameter_value({"weight_topp_", plate_name(j)});
      weight_n[j] = parameter_value({"weight_topn_", plate_name(j)});
    end
    // kT/C of the sampling network, per top node
    kt_c_p = $sqrt(BOLTZMANN * parameter_value("temperature_k") / parameter_value("capacitance_topp"));
    kt_c_n = $sqrt(BOLTZMANN * parameter_value("temperature_k") / parameter_value("capacitance_topn"));
    for (int k = 0; k < 4; k++) begin
      droop_difference[k] = parameter_value($sformatf("droop_difference_%0d", k));
      droop_loss[k] = parameter_value($sformatf("droop_loss_%0d", k));
    end
    stream = seed(1);
    quiet = !noisy();

    // The incremental gain of topn - topp at difference D is ratio(D) times that at zero, so the linear
    // sum X of the plate steps reaches D where X = integral from 0 to D of dD' / ratio(D'). Without the
    // parameters the ratio is 1 and the array linear.
    for (int k = 0; k < GAIN_POINTS; k++) begin
      gain_difference[k] = parameter_or($sformatf("gain_difference_%0d", k), (k - GAIN_POINTS / 2) * 0.3);
      ratio[k] = parameter_or($sformatf("gain_ratio_%0d", k), 1.0);
    end
    linear_difference[GAIN_POINTS / 2] = 0.0;
    for (int k = GAIN_POINTS / 2 + 1; k < GAIN_POINTS; k++)
      linear_difference[k] = linear_difference[k - 1] + (gain_difference[k] - gain_difference[k - 1]) *
          (1.0 / ratio[k] + 1.0 / ratio[k - 1]) / 2.0;
    for (int k = GAIN_POINTS / 2 - 1; k >= 0; k--)
      linear_difference[k] = linear_difference[k + 1] - (gain_difference[k + 1] - gain_difference[k]) *
          (1.0 / ratio[k] + 1.0 / ratio[k + 1]) / 2.0;
  end

  // the difference that a linear sum x reaches, interpolated in the table and extended by the end slopes
  function automatic real bent(input real x);
    int k;

    k = 0;
    while (k < GAIN_POINTS - 2 && x > linear_difference[k + 1]) k++;
    return gain_difference[k] + (x - linear_difference[k]) * (gain_difference[k + 1] - gain_difference[k]) /
        (linear_difference[k + 1] - linear_difference[k]);
  endfunction

  // sampling instant: the top switches open and the charge on each top node is frozen
  always @(negedge top_en) begin
    for (int j = 0; j < 20; j++) held[j] = plate[j];
    sampled_p = vcm + (quiet ? 0.0 : kt_c_p * gaussian($random(stream), $random(stream)));
    sampled_n = vcm + (quiet ? 0.0 : kt_c_n * gaussian($random(stream), $random(stream)));
  end

  // Loss of the top-node difference in one clock cycle, interpolated between the measured differences
  // (largest first) and zero, and in proportion beyond the largest.
  function automatic real droop(input real difference);
    real size, loss;

    size = difference < 0.0 ? -difference : difference;
    loss = droop_loss[0] * size / droop_difference[0];
    for (int k = 0; k < 4; k++)
      if (size <= droop_difference[k])
        loss = k == 3 ? droop_loss[3] * size / droop_difference[3] :
            droop_loss[k + 1] + (droop_loss[k] - droop_loss[k + 1]) * (size - droop_difference[k + 1]) /
            (droop_difference[k] - droop_difference[k + 1]);
    return difference < 0.0 ? -loss : loss;
  endfunction

  // the floating top nodes droop towards each other by the loss of each cycle, before the plates move
  always @(posedge clk)
    if (!top_en) begin
      lost = droop(topn - topp);
      sampled_n -= lost / 2;
      sampled_p += lost / 2;
    end

  // V_top = V_sampled + sum_j w_j (V_plate_j - V_plate_j at the sampling instant)
  always @* begin
    if (top_en) begin
      topp = vcm;
      topn = vcm;
    end else begin
      topp = sampled_p;
      topn = sampled_n;
      for (int j = 0; j < 20; j++) begin
        topp += weight_p[j] * (plate[j] - held[j]);
        topn += weight_n[j] * (plate[j] - held[j]);
      end
      center = (topp + topn) / 2.0;
      difference = bent(topn - topp);
      topp = center - difference / 2.0;
      topn = center + difference / 2.0;
    end
  end

endmodule
