/* small.v -- aliases, a constant, escaped names, bus bits, an open output */
module small(clk, rst_n, d, q, spare);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output spare;
  wire spare;
  wire _000_;
  wire [1:0] \stage.q ;
  wire \stage.clk ;
  (* keep *)
  nand2 _001_ (
    .A(d[1]),
    .B(\stage.q [0]),
    .Y(_000_)
  );
  flop \stage.bit0  (
    .CLK(\stage.clk ),
    .D(_000_),
    .Q(\stage.q [0]),
    .RESET_B(rst_n)
  );
  flop first (.CLK(clk), .D(1'b1), .Q(), .RESET_B(rst_n));
  inv _002_ (.A(d[0]), .Y(\stage.q [1]));
  assign \stage.clk  = clk;
  assign q = { \stage.q [1], \stage.q [0] };
  assign spare = 1'h0;
endmodule
