// Residue to dtc code through the learned delay grid, in four stages on the falling edge
// of div, so the code of an edge comes out four div cycles after its residue goes in.
// We scale the residue to a delay phi = r / W in units of the reference period, find the
// grid segment j with GRID(j) <= phi < GRID(j+1), form the code position
// x = 32 j + (phi - GRID(j)) S(j), and add the dither number to x before it is cut to
// 8 bits. The code is then k or k + 1, and k + 1 with a probability equal to the fraction
// of x. Without dither x is rounded. A phi at or beyond GRID(8) gives code 255 and clip.
//
// With borrow_en, an edge borrows one oscillator period at random when phi + 1 / W still
// lies below GRID(8) and the modulus can give it (spare: N_INT + c, with c the carry of
// the period that ends at this edge, is 17 or more, or the edge before borrowed too). Its
// delay is then phi + 1 / W and the accumulator counts one period fewer before it, so the
// edge's time is unchanged while its code lies a whole period further up the grid. In
// training this puts the upper segments, which the residue alone never reaches at a slow
// dtc, under lms. At a word whose residue rarely wraps it gives lms's gain the jumps that it
// learns from. The decision is taken in stage 2 and travels with the code.
//
// Formats (unsigned):
//   residue  UQ0.32 oscillator periods, of which the top 20 bits are scaled
//   inv_w    1/W in units of 2^-27, so W = 16 is 2^23
//   phi      units of 2^-24 reference periods (0.6 fs at 100 MHz), below 2^20
//   grid     units of 2^-24 reference periods, 22 bits, GRID(0) normally 0
//   slope    S(j) = floor(2^35 / (GRID(j+1) - GRID(j))), 21 bits, so that
//            (phi - GRID(j)) S(j) / 2^18 is the position in the segment in 2^-12 codes
//   position x in UQ8.12 codes
//   dither   12 bits, uniform over one code
module dtcmap (
  input  logic             div,
  input  logic             rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic [31:0]      residue,
  input  logic [23:0]      inv_w,
  input  logic [8:0][21:0] grid,
  input  logic             dither_en,
  input  logic [11:0]      dither,
  input  logic             borrow_en,
  input  logic             coin,
  input  logic             spare,
  output logic [7:0]       code,
  output logic             clip,
  output logic             borrow,
  output logic             borrow_next,
  output logic [19:0]      position,
  output logic             ready
);

  logic [7:0][20:0] slope;

  slope_table slopes (
    .ref_clk (ref_clk),
    .rst_n   (ref_rst_n),
    .grid    (grid),
    .slope   (slope),
    .ready   (ready)
  );

  // Stage 1: delay
  logic [43:0] scaled;
  logic [21:0] phi;

  assign scaled = residue[31:12] * inv_w;

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) phi <= '0;
    else phi <= {1'b0, scaled[43:23]};

  // Stage 2: the borrow, then the segment search, every difference at once
  logic [21:0]      phi_borrowed, phi_used;
  logic             borrow_2, borrow_3, borrow_here;
  logic [8:0][22:0] difference;
  logic [8:0]       below;
  logic [2:0]       found;
  logic [22:0]      chosen;
  logic [2:0]       segment;
  logic             beyond_2;
  logic [21:0]      distance;
  logic [20:0]      slope_2;

  // 1 / W in units of 2^-24 reference periods is inv_w / 8; phi is below 2^21, and so is 1 / W
  assign phi_borrowed = phi + 22'(inv_w[23:3]);
  assign borrow_here = borrow_en && coin && (spare || borrow_2) && phi_borrowed < grid[8];
  assign phi_used = borrow_here ? phi_borrowed : phi;

  for (genvar j = 0; j <= 8; j++) begin : compare
    assign difference[j] = {1'b0, phi_used} - {1'b0, grid[j]};
    assign below[j] = difference[j][22];
  end

  always_comb begin
    found = '0;
    for (int j = 1; j <= 7; j++)
      if (!below[j]) found = 3'(j);
  end

  assign chosen = difference[found];

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      segment <= '0;
      beyond_2 <= 1'b0;
      distance <= '0;
      slope_2 <= '0;
      borrow_2 <= 1'b0;
    end else begin
      borrow_2 <= borrow_here;
      segment <= found;
      beyond_2 <= !below[8];
      distance <= chosen[22] ? '0 : chosen[21:0];
      slope_2 <= slope[found];
    end

  // Stage 3: position within the segment
  logic [42:0] product;
  logic [16:0] fraction;
  logic        beyond_3;

  assign product = distance * slope_2;

  // Holds x below the next segment while a slope is stale after a grid change
  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      position <= '0;
      beyond_3 <= 1'b0;
      borrow_3 <= 1'b0;
    end else begin
      position <= {segment, |product[42:35] ? 17'h1ffff : product[34:18]};
      beyond_3 <= beyond_2;
      borrow_3 <= borrow_2;
    end

  assign borrow_next = borrow_3;

  // Stage 4: dither before truncation
  logic [20:0] dithered;

  assign dithered = {1'b0, position} + (dither_en ? {9'd0, dither} : 21'd2048);

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      clip <= 1'b0;
      borrow <= 1'b0;
    end else begin
      code <= beyond_3 || dithered[20] ? 8'd255 : dithered[19:12];
      clip <= beyond_3;
      borrow <= borrow_3;
    end

endmodule
