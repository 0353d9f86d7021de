// Conversion against calibration bench top

`timescale 1ps/1ps

module conv_cal_top (
    input  logic [16:0]  din,
    output logic [62:32] dout1,
    output logic [31:0]  dout0
);

    localparam int START = 8;
    localparam int WINDOW = 3840;
    localparam int STEPS = 8;

    logic        clk;
    logic        strobe;
    logic [15:1] c;
    logic [15:0] code = 16'(8192 + 3072);
    logic [15:0] offset = 16'd32768;
    logic        cal = 1'b0;
    logic [15:1] sel = '0;
    logic [15:1] vs_en;
    int          cycle = 0;

    // Icarus d_cosim carries at most 32 bits a port, so dout leaves in two
    // ports. Their nodes, most significant first, are those of one 63-bit vector.
    assign {dout1, dout0} = {offset, code, cal, sel, vs_en};

    // As the controller: each VS switch enabled unless another comparator calibrates
    assign vs_en = sel | {15{~cal}};

    assign c      = din[16:2];
    assign clk    = din[1];
    assign strobe = din[0];

    always @(posedge clk) begin
        cycle++;
        if (cycle % 25 == 0)
            $display("progress cycle=%0d", cycle);
    end

    function automatic int tap(input int k);
        return 8192 + 3072 * k;
    endfunction

    // Bisect level k, one step a cycle on the bench's strobe, through AIN in
    // conversion or through the offset of the mux input in calibration. Each
    // decision read belongs to the value applied one cycle earlier.
    task automatic bisect(input string phase, input int k);
        int lo, hi, mid;
        lo = tap(k) - WINDOW;
        hi = tap(k) + WINDOW;
        for (int step = 0; step < STEPS; step++) begin
            mid = (lo + hi) / 2;
            if (cal)
                offset = 16'(32768 + mid - tap(k));
            else
                code = 16'(mid);
            @(posedge strobe);
            if (c[k])
                hi = mid;
            else
                lo = mid;
        end
        $display("bisect %s level=%0d lo=%0d hi=%0d", phase, k, lo, hi);
    endtask

    initial begin
        repeat (START) @(posedge clk);
        @(posedge strobe);
        for (int k = 1; k <= 15; k++)
            bisect("conv", k);

        // Calibration configuration: only comparator k follows VS, which the mux
        // drives from its tap; the first sample after the mux turns is not read.
        cal = 1'b1;
        for (int k = 1; k <= 15; k++) begin
            sel = 15'(1) << (k - 1);
            offset = 16'd32768;
            @(posedge strobe);
            bisect("cal", k);
        end
        $display("bisect finished cycle=%0d", cycle);
    end

endmodule
