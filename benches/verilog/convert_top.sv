// Converter bench top

`timescale 1ps/1ps

module convert_top (
    input  logic [31:0]   din,
    output logic [211:192] dout6,
    output logic [191:160] dout5,
    output logic [159:128] dout4,
    output logic [127:96] dout3,
    output logic [95:64]  dout2,
    output logic [63:32]  dout1,
    output logic [31:0]   dout0
);

    logic        clk;
    logic        rst_n;
    logic [14:0] d;
    logic [15:1] c;
    logic [89:0] trim;
    logic [89:0] trim_n;
    logic [15:1] sel;
    logic [15:1] vs_en;
    logic        cal;
    logic        done;
    logic        done_seen = 1'b0;
    int          cycle = 0;

    // Icarus d_cosim carries at most 32 bits a port, so dout leaves in seven
    // ports. Their nodes, most significant first, are those of one 212-bit vector.
    assign {dout6, dout5, dout4, dout3, dout2, dout1, dout0} = {done, cal, sel, vs_en, trim_n, trim};

    assign clk = din[0];
    assign d   = din[16:2];
    assign c   = din[31:17];

    // The order of events at time 0 is not defined, so the first reset edge
    // could be missed. A reset pulse at time 0 gives known outputs from the start.
    logic power_on = 1'b1;
    initial #0 power_on = 1'b0;
    assign rst_n = din[1] | power_on;

    cal_ctrl ctrl (
        .clk   (clk),
        .rst_n (rst_n),
        .c     (c),
        .trim  (trim),
        .trim_n(trim_n),
        .sel   (sel),
        .vs_en (vs_en),
        .cal   (cal),
        .done  (done)
    );

    // Count edges and log converter words after done
    always @(posedge clk) begin
        cycle++;
        if (cycle % 25 == 0)
            $display("progress cycle=%0d", cycle);
        if (done_seen)
            $display("word cycle=%0d d=%b", cycle, d);
    end

    always @(posedge done) begin
        done_seen = 1'b1;
        $display("done cycle=%0d", cycle);
    end

endmodule
