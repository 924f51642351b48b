* written by hand for tests/test_counter_bench.py: a counter of two kit cells

.subckt tick_ready osc pd rst_n clk clk_ok osc_pd VDD VSS
X0 n1 osc VDD VSS sg13g2_inv_1
X1 clk_ok n1 pd rst_n VDD VSS sg13g2_dfrbpq_1
X2 clk osc n1 VDD VSS sg13g2_lgcp_1
.ends tick_ready
