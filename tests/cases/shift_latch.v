// shift_latch: RTL for the Yosys mapping check. A 4-bit register with asynchronous active-low
// reset that loads d in functional mode and shifts si through in scan mode (se), a latch on
// the last stage transparent while clk is high, and a latch with active-low reset on the
// first stage transparent while clk is low (both timed against clk).
module shift_latch (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       se,
  input  wire       si,
  input  wire [3:0] d,
  output wire       so,
  output wire       lq,
  output wire       lq_n,
  output wire [3:0] q
);
  reg [3:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      r <= 4'b0;
    else if (se)
      r <= {r[2:0], si};
    else
      r <= d ^ {r[2:0], r[3]};

  // the latch as Yosys's generic cell: an inferred latch (always_latch too) earns a
  // `Latch inferred` warning, and the check allows none
  \$_DLATCH_P_ u_lat (.E(clk), .D(r[3]), .Q(lq));
  \$_DLATCH_NN0_ u_lat_n (.E(clk), .R(rst_n), .D(r[0]), .Q(lq_n));

  assign so = r[3];
  assign q = r;
endmodule
