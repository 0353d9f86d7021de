// Calibration bench top

`timescale 1ps/1ps

module calibrate_top (
    input  logic [31:0]   din,
    input  logic          strobe,
    output logic [228:224] dout7,
    output logic [223:192] dout6,
    output logic [191:160] dout5,
    output logic [159:128] dout4,
    output logic [127:96] dout3,
    output logic [95:64]  dout2,
    output logic [63:32]  dout1,
    output logic [31:0]   dout0
);

    localparam int PRE_START = 4;
    localparam int PRE_WINDOW = 4608;
    localparam int PRE_STEPS = 4;
    localparam int POST_GAP = 2;
    localparam int POST_WINDOW = 3072;
    localparam int POST_STEPS = 5;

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
    int          cycle = 0;

    // Held input code, starting on tap 1 as the first mid
    logic [15:0] code = 16'(8192 + 3072);

    // Icarus d_cosim carries at most 32 bits a port, so dout leaves in eight
    // ports. Their nodes, most significant first, are those of one 229-bit vector.
    assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = {rst_n, code, done, cal, sel, vs_en, trim_n, trim};

    assign clk = din[0];
    assign d   = din[16:2];
    assign c   = din[31:17];

    // The order of events at time 0 is not defined, so the first reset edge
    // could be missed. A reset pulse at time 0 gives known outputs from the start.
    logic power_on = 1'b1;
    initial #0 power_on = 1'b0;

    // The controller stays in reset until the untrimmed levels are bisected. The
    // macro's own reset is released early, because clkgen holds every comparator
    // in auto-zero while it is low.
    logic pre_done = 1'b0;
    assign rst_n = (din[1] & pre_done) | power_on;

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

    always @(posedge clk) begin
        cycle++;
        if (cycle % 25 == 0)
            $display("progress cycle=%0d", cycle);
    end

    function automatic int tap(input int k);
        return 8192 + 3072 * k;
    endfunction

    // Bisect every level, one step a cycle, on the bench's strobe 1.2 ns after each
    // rising clock edge, once the latches have decided. Each decision read belongs
    // to the code applied one cycle earlier.
    // The strobe comes from the analog side because a Verilog delay would run ahead of
    // ngspice, which can step back in time where Icarus cannot.
    task automatic bisect(input string phase, input int window, input int steps);
        int lo, hi, mid;
        for (int k = 1; k <= 15; k++) begin
            lo = tap(k) - window;
            hi = tap(k) + window;
            for (int step = 0; step < steps; step++) begin
                mid = (lo + hi) / 2;
                code = 16'(mid);
                @(posedge strobe);
                if (c[k])
                    hi = mid;
                else
                    lo = mid;
            end
            $display("bisect %s level=%0d lo=%0d hi=%0d", phase, k, lo, hi);
        end
    endtask

    initial begin
        // Untrimmed levels while the bench holds reset
        repeat (PRE_START) @(posedge clk);
        @(posedge strobe);
        bisect("pre", PRE_WINDOW, PRE_STEPS);
        pre_done = 1'b1;

        // Park on the first post mid while the input is off during calibration
        code = 16'(tap(1));

        @(posedge done);
        repeat (POST_GAP) @(posedge clk);
        @(posedge strobe);
        bisect("post", POST_WINDOW, POST_STEPS);
        $display("bisect finished cycle=%0d", cycle);
    end

    // Report the codes once they are final
    always @(posedge done) begin
        $display("done cycle=%0d", cycle);
        #0;
        for (int k = 1; k <= 15; k++)
            $display("trim level=%0d code=%0d h=%0d", k, trim[6*k-6 +: 5], trim[6*k-1]);
    end

endmodule
