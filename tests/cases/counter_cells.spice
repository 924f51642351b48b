* written by hand for tests/test_counter_bench.py: cell headers only
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends sg13g2_dfrbpq_1
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends sg13g2_lgcp_1
