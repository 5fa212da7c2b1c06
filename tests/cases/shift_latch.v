// shift_latch: RTL for the Yosys mapping check. A 4-bit register with asynchronous active-low
// reset that loads d in functional mode and shifts si through in scan mode (se), and a
// latch on the last stage, transparent while clk is high (so it is timed against clk).
module shift_latch (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       se,
  input  wire       si,
  input  wire [3:0] d,
  output wire       so,
  output wire       lq,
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

  assign so = r[3];
  assign q = r;
endmodule
