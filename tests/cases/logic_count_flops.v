// Written for tests/test_logic_bench.py: count flops of a small netlist
module tick_ready(osc, pd, clk_ok);
  input osc;
  input pd;
  output clk_ok;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire [2:0] ready_count;
  sg13g2_inv_1 _10_ (
    .A(osc),
    .Y(_01_)
  );
  sg13g2_dfrbpq_1 _21_ (
    .CLK(_01_),
    .D(_04_),
    .Q(clk_ok),
    .RESET_B(pd)
  );
  sg13g2_dfrbpq_1 _22_ (
    .CLK(_01_),
    .D(_03_),
    .Q(ready_count[2]),
    .RESET_B(pd)
  );
  sg13g2_dfrbpq_1 _23_ (
    .CLK(_01_),
    .D(_02_),
    .Q(ready_count[0]),
    .RESET_B(pd)
  );
  sg13g2_dfrbpq_1 _24_ (
    .CLK(_01_),
    .D(ready_count[0]),
    .Q(ready_count[1]),
    .RESET_B(pd)
  );
endmodule
