// Unknown-output check of the d_cosim tops

`timescale 1ps/1ps

module tb_tops;

    localparam int CYCLES = 500;

    // d_cosim starts every input at 0
    logic         clk = 1'b0;
    logic         strobe;
    logic         rst_n = 1'b0;
    logic [14:0]  d = '0;
    logic [15:1]  c = '0;
    logic [211:0] convert_out;
    logic [228:0] calibrate_out;
    int           seed = 3;
    int           unknown_samples = 0;

    convert_top convert (
        .din   ({c, d, rst_n, clk}),
        .dout6 (convert_out[211:192]),
        .dout5 (convert_out[191:160]),
        .dout4 (convert_out[159:128]),
        .dout3 (convert_out[127:96]),
        .dout2 (convert_out[95:64]),
        .dout1 (convert_out[63:32]),
        .dout0 (convert_out[31:0])
    );

    calibrate_top calibrate (
        .din   ({c, d, rst_n, clk}),
        .strobe (strobe),
        .dout7 (calibrate_out[228:224]),
        .dout6 (calibrate_out[223:192]),
        .dout5 (calibrate_out[191:160]),
        .dout4 (calibrate_out[159:128]),
        .dout3 (calibrate_out[127:96]),
        .dout2 (calibrate_out[95:64]),
        .dout1 (calibrate_out[63:32]),
        .dout0 (calibrate_out[31:0])
    );

    // Strobe 1.2 ns after each rising clock edge
    assign #1200 strobe = clk;

    // Clock rises at n * 4 ns, reset released 1 ns after the edge at 384 ns
    initial begin
        #4000;
        forever begin
            clk = 1'b1;
            #2000 clk = 1'b0;
            #2000;
        end
    end

    initial #385000 rst_n = 1'b1;

    // Random decisions, latched after the rising edge and registered at the falling one
    always @(posedge clk)
        c <= #500 $random(seed);

    always @(negedge clk)
        d <= $random(seed);

    // Sample the outputs 1 ps after start and after every clock edge
    task automatic sample();
        if (^{convert_out, calibrate_out} === 1'bx)
            unknown_samples++;
    endtask

    initial #1 sample();

    always @(clk)
        #1 sample();

    initial begin
        #(CYCLES * 4000 + 3000);
        $display("unknown output samples %0d in %0d cycles", unknown_samples, CYCLES);
        $finish;
    end

endmodule
