// one bottom plate: the three-level driver, or its sample switch while the driver is off
module bit_driver (
    input  logic up,
    input  logic mid,
    input  logic dn,
    input  logic track,
    input  real  vin,
    input  real  vref,
    input  real  vcm,
    output real  plate
);

  always @* begin
    if (up) plate = vref;
    else if (dn) plate = 0.0;
    else if (mid) plate = vcm;
    else if (track) plate = vin;
  end

endmodule
