* Output register
.subckt outreg C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS

* capture clock, falling edge of CLK
xckinv clk_n CLK VDD VSS sg13g2_inv_4 $ 15 clock pins and the column wire, about 100 fF

* reset fanout
xrstbuf rst_b RST_N VDD VSS sg13g2_buf_2 $ 15 reset pins and the column wire, about 120 fF

* one flip-flop a comparator, C(k) to D(k-1)
xff0 D0 clk_n C1 rst_b VDD VSS sg13g2_dfrbpq_1
xff1 D1 clk_n C2 rst_b VDD VSS sg13g2_dfrbpq_1
xff2 D2 clk_n C3 rst_b VDD VSS sg13g2_dfrbpq_1
xff3 D3 clk_n C4 rst_b VDD VSS sg13g2_dfrbpq_1
xff4 D4 clk_n C5 rst_b VDD VSS sg13g2_dfrbpq_1
xff5 D5 clk_n C6 rst_b VDD VSS sg13g2_dfrbpq_1
xff6 D6 clk_n C7 rst_b VDD VSS sg13g2_dfrbpq_1
xff7 D7 clk_n C8 rst_b VDD VSS sg13g2_dfrbpq_1
xff8 D8 clk_n C9 rst_b VDD VSS sg13g2_dfrbpq_1
xff9 D9 clk_n C10 rst_b VDD VSS sg13g2_dfrbpq_1
xff10 D10 clk_n C11 rst_b VDD VSS sg13g2_dfrbpq_1
xff11 D11 clk_n C12 rst_b VDD VSS sg13g2_dfrbpq_1
xff12 D12 clk_n C13 rst_b VDD VSS sg13g2_dfrbpq_1
xff13 D13 clk_n C14 rst_b VDD VSS sg13g2_dfrbpq_1
xff14 D14 clk_n C15 rst_b VDD VSS sg13g2_dfrbpq_1

* column wires, 15 slices at 30 um pitch and 0.1 fF/um
cwclk clk_n VSS 45f
cwrst rst_b VSS 45f
.ends outreg
