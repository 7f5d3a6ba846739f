// A register written in only one branch of always_comb, which synthesis must refuse as a latch
module latched (
  input  logic       enable,
  input  logic [3:0] data,
  output logic [3:0] held
);

  always_comb
    if (enable) held = data;

endmodule
