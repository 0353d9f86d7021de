// Comparator trim calibration

module cal_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] c,
    output logic [89:0] trim,
    output logic [89:0] trim_n,
    output logic [15:1] sel,
    output logic [15:1] vs_en,
    output logic        cal,
    output logic        done
);

    logic        clk_fall;
    logic [1:0]  rst_sync;
    logic        run_n;
    logic        clk_gated;
    logic        settle;
    logic [5:0]  trial;
    logic [15:1] active;
    logic        decision;

    // Bits in search order, trim bit 4 first and h last
    logic [5:0]  code [1:15];

    // The latches decide at the rising edge and hold C for a cycle, so the falling edge
    // reads a settled decision and sets the next code while the plates still sit on the tap.
    assign clk_fall = ~clk;

    // Synchronise reset release
    always_ff @(posedge clk_fall or negedge rst_n)
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};

    assign run_n = rst_sync[1];

    // Stop own clock once done
    clock_gate gate (
        .clk       (clk_fall),
        .enable    (!done),
        .clk_gated (clk_gated)
    );

    // Pick the decision of the comparator under search
    assign decision = |(c & active);

    always_ff @(posedge clk_gated or negedge run_n)
        if (!run_n) begin
            cal    <= 1'b0;
            done   <= 1'b0;
            sel    <= '0;
            settle <= 1'b0;
            trial  <= 6'b100000;
            active <= 15'd1;
            for (int k = 1; k <= 15; k++)
                code[k] <= 6'b100000;
        end else if (done) begin
            // hold codes
        end else if (!cal) begin
            cal    <= 1'b1;
            sel    <= 15'd1;
            settle <= 1'b1;
        end else if (settle) begin
            // The sample taken as the mux turned is not read
            settle <= 1'b0;
        end else begin
            // Keep or clear the bit under trial, set the next one
            for (int k = 1; k <= 15; k++)
                if (active[k])
                    code[k] <= (code[k] & ~trial) | (decision ? trial : 6'b0) | (trial >> 1);

            // Advance to the next trial or comparator
            if (!trial[0]) begin
                trial <= trial >> 1;
            end else begin
                trial <= 6'b100000;
                if (active[15]) begin
                    cal  <= 1'b0;
                    sel  <= '0;
                    done <= 1'b1;
                end else begin
                    active <= active << 1;
                    sel    <= sel << 1;
                    settle <= 1'b1;
                end
            end
        end

    // Place h above the binary code
    for (genvar k = 1; k <= 15; k++) begin : g_trim
        assign trim[6*k-1 -: 6] = {code[k][0], code[k][5:1]};
    end

    // Both polarities of every trim bit, so each slice's select switches take their gates
    // from the register and the bank holds no static inverters
    assign trim_n = ~trim;

    // Each comparator's VS switch, enabled unless another comparator calibrates
    assign vs_en = sel | {15{~cal}};

endmodule
