// Decides on the rise of its clock and holds the decision, as its output latch does, until the next.
// decision = (V_inp - V_inn - V_offset(T) + v_noise > 0), with the offset measured at trim word 0 on
// transistors and v_noise the input-referred noise per decision, an estimate from .noise.
module comparator (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    input  real  trim_shift,
    output logic outp
);
  import model_parameters::*;

  real offset, noise;
  bit  quiet;
  int  stream;

  initial begin
    offset = parameter_value("offset_t0");
    noise = parameter_value("comparator_noise");
    quiet = !noisy();
    stream = seed(2);
    outp = 1'b0;
  end

  always @(posedge clk)
    outp <= inp - inn - (offset + trim_shift) + (quiet ? 0.0 : noise * gaussian($random(stream), $random(stream))) > 0.0;

endmodule
