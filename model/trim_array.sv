// Both trim arrays, node A with T units and node B with 63 - T, as the offset step of each bit of T.
// Bits 0 to 4 share the measured step from word 0 to word 31 in binary proportion, and bit 5 carries
// the measured step from word 0 to word 32, so the carry from 31 to 32 is the transistors' own.
// The half bit on node A, on once calibration is done, adds half of bit 0's step.
module trim_array (
    input  logic [5:0] trim,
    input  logic       half,
    output real        shift
);
  import model_parameters::*;

  real step [0:5];

  initial
    for (int b = 0; b < 6; b++) step[b] = parameter_value($sformatf("trim_step_%0d", b));

  always @* begin
    shift = 0.0;
    for (int b = 0; b < 6; b++) if (trim[b]) shift += step[b];
    if (half) shift += step[0] / 2.0;
  end

endmodule
