/* logic_ports.v -- the logic's ports in a flow's alphabetical header order */
module seacross_logic(clk, dec, ev_dn, ev_up, inc, rst_n, valid, code, interval);
  input clk;
  wire clk;
  output dec;
  wire dec;
  input ev_dn;
  wire ev_dn;
  input ev_up;
  wire ev_up;
  output inc;
  wire inc;
  input rst_n;
  wire rst_n;
  output valid;
  wire valid;
  output [8:0] code;
  wire [8:0] code;
  output [15:0] interval;
  wire [15:0] interval;
  flop up (.CLK(ev_up), .D(clk), .Q(inc), .RESET_B(rst_n));
  flop down (.CLK(ev_dn), .D(clk), .Q(dec), .RESET_B(rst_n));
  inv record (.A(clk), .Y(valid));
  assign code = 9'h000;
  assign interval = 16'h0000;
endmodule
