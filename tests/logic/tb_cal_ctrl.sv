// Calibration controller testbench

`timescale 1ns/1ps

module tb_cal_ctrl;

    localparam real PERIOD = 4.0;
    localparam real SAMPLE_DELAY = 0.6;

    // Edge numbers counted from the rst_n release, the first edge after it being 1
    localparam int START_EDGE = 3;
    localparam int CYCLES_PER_COMPARATOR = 7;
    localparam int DONE_EDGE = START_EDGE + 15 * CYCLES_PER_COMPARATOR;
    localparam int CYCLE_LIMIT = 256;
    localparam int DONE_TIMEOUT = 400;
    localparam int IDLE_CYCLES = 40;
    localparam int WATCHDOG_CYCLES = 20000;

    // Offsets are in thousandths of a half step (1.5 mV)
    localparam int UNIT = 1000;
    localparam real HALF_STEP_MV = 1.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [89:0] trim;
    logic [89:0] trim_n;
    logic [15:1] sel;
    logic [15:1] vs_en;
    logic        cal;
    logic        done;

    logic [15:1] sampled = '0;
    logic [15:1] latched = '0;

    int offset [1:15];
    int failures = 0;
    int unknown_cycles = 0;
    int total_cycles = 0;
    int noise_seed = 7;

    cal_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .c     (latched),
        .trim  (trim),
        .trim_n(trim_n),
        .sel   (sel),
        .vs_en (vs_en),
        .cal   (cal),
        .done  (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // The flops reset on the level of rst_n, which Verilog sees only as an edge, and
    // the controller's first clock edge is a falling one. Reset falls at time 0.
    initial #0 rst_n = 1'b0;

    // Stop a run that never ends
    always @(posedge clk) begin
        total_cycles++;
        if (total_cycles > WATCHDOG_CYCLES) begin
            $display("watchdog: no end after %0d cycles", WATCHDOG_CYCLES);
            $finish;
        end
    end

    // Comparator model

    logic [15:1] sel_last_sample = '0;

    function automatic logic [5:0] field(input int k);
        return trim[6*k-1 -: 6];
    endfunction

    // Search word with h as its least significant bit (0 to 63)
    function automatic int level(input logic [5:0] f);
        return 2 * f[4:0] + f[5];
    endfunction

    function automatic int threshold(input int k, input int search_level);
        return offset[k] + UNIT * (search_level - 31);
    endfunction

    // Sample as PH1E falls, after the falling edge. Tap k is at the input only
    // while it was selected at the sample before too.
    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        for (int k = 1; k <= 15; k++)
            if (cal === 1'b1 && sel[k] === 1'b1 && sel_last_sample[k] === 1'b1)
                sampled[k] <= threshold(k, level(field(k))) < 0;
            else
                sampled[k] <= $random(noise_seed) & 1;
        sel_last_sample <= sel;
    end

    // Decide at the rising edge and hold for a cycle
    always @(posedge clk)
        latched <= sampled;

    // Unknown outputs from the first clock edge on

    logic counting = 1'b0;
    logic unknown_seen = 1'b0;

    function automatic logic outputs_unknown();
        return ^{trim, sel, cal, done} === 1'bx;
    endfunction

    always @(posedge clk) begin
        counting = 1'b1;
        if (unknown_seen)
            unknown_cycles++;
        #1 unknown_seen = outputs_unknown();
    end

    always @(negedge clk)
        if (counting)
            #1 unknown_seen = unknown_seen | outputs_unknown();

    // The complement outputs follow trim, and each VS switch is enabled unless another
    // comparator calibrates, after every edge
    int complement_errors = 0;
    int vs_en_errors = 0;
    always @(clk)
        #1 if (counting) begin
            if (trim_n !== ~trim)
                complement_errors++;
            if (vs_en !== (sel | {15{~cal}}))
                vs_en_errors++;
        end

    // Checks

    task automatic fail(input string message);
        failures++;
        $display("  FAIL %s", message);
    endtask

    function automatic int reference_level(input int k);
        int best = 0;
        for (int v = 0; v < 64; v++)
            if (threshold(k, v) < 0)
                best = v;
        return best;
    endfunction

    function automatic logic [15:1] expected_sel(input int edge_number);
        int k;
        if (edge_number < START_EDGE || edge_number >= DONE_EDGE)
            return '0;
        k = (edge_number - START_EDGE) / CYCLES_PER_COMPARATOR + 1;

        // Tap 15 stays selected through its own wait cycle
        if (k > 15)
            k = 15;
        return 15'd1 << (k - 1);
    endfunction

    task automatic check_reset_values(input string where);
        logic ok = 1'b1;
        for (int k = 1; k <= 15; k++)
            if (field(k) !== 6'b010000)
                ok = 1'b0;
        if (!ok || sel !== '0 || cal !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: outputs not at reset values (cal %b done %b sel %b)", where, cal, done, sel));
    endtask

    task automatic check_codes(input string name);
        int search_level, expected, error;
        logic [5:0] final_field;
        real worst_mv = 0.0;
        for (int k = 1; k <= 15; k++) begin
            final_field = field(k);
            search_level = level(final_field);
            expected = reference_level(k);
            error = threshold(k, search_level);
            if (search_level != expected)
                fail($sformatf("%s: comparator %0d code %05b h %b, expected %05b h %b (offset %.3f mV)",
                               name, k, final_field[4:0], final_field[5], 5'(expected >> 1), 1'(expected),
                               offset[k] * HALF_STEP_MV / UNIT));
            else if (expected > 0 && expected < 63 && (error >= 0 || error < -UNIT))
                fail($sformatf("%s: comparator %0d left %.3f mV from its tap", name, k,
                               error * HALF_STEP_MV / UNIT));
            else if (expected == 0 && threshold(k, 0) < -UNIT)
                fail($sformatf("%s: comparator %0d at the low end without reason", name, k));
            else if (expected == 63 && threshold(k, 63) >= 0)
                fail($sformatf("%s: comparator %0d at the high end without reason", name, k));
            if (expected > 0 && expected < 63 && error * HALF_STEP_MV / UNIT < worst_mv)
                worst_mv = error * HALF_STEP_MV / UNIT;
        end
        $display("  codes checked, worst in-range residual %.3f mV", worst_mv);
    endtask

    // Run one calibration from reset release, optionally cut short by a reset
    task automatic calibrate(input string name, input int reset_edge);
        int edge_number = 0;
        int pending_reset = reset_edge;
        int sequence_errors = 0;
        int first_bad_edge = 0;
        int trim_changes = 0;
        int gated_edges = 0;
        logic [89:0] held_trim;
        logic [15:1] expected;
        int k_now;

        // Assert reset for a few cycles
        @(posedge clk);
        #1 rst_n = 1'b0;
        #0.1 check_reset_values({name, " in reset"});
        repeat (3) @(posedge clk);

        // Release 1 ns after a rising edge
        #1 rst_n = 1'b1;

        while (done !== 1'b1 && edge_number < DONE_TIMEOUT) begin
            @(posedge clk);
            edge_number++;

            // Assert reset with clk high or low, then start again
            if (edge_number == pending_reset) begin
                pending_reset = 0;
                if (reset_edge % 2)
                    #1.5 rst_n = 1'b0;
                else
                    #3 rst_n = 1'b0;
                #0.1 check_reset_values($sformatf("%s reset at edge %0d", name, edge_number));
                $display("  reset asserted at edge %0d, restarting", edge_number);
                repeat (2) @(posedge clk);
                #1 rst_n = 1'b1;
                edge_number = 0;
                continue;
            end

            #1;
            expected = expected_sel(edge_number);
            k_now = 0;
            for (int k = 1; k <= 15; k++)
                if (expected[k])
                    k_now = k;
            if (sel !== expected
                || cal !== (edge_number >= START_EDGE && edge_number < DONE_EDGE)
                || done !== (edge_number >= DONE_EDGE)) begin
                if (sequence_errors == 0)
                    first_bad_edge = edge_number;
                sequence_errors++;
            end

            // Comparators not reached yet keep the start code
            for (int k = k_now + 1; k <= 15 && k_now > 0; k++)
                if (field(k) !== 6'b010000) begin
                    if (sequence_errors == 0)
                        first_bad_edge = edge_number;
                    sequence_errors++;
                end
        end

        if (done !== 1'b1) begin
            fail($sformatf("%s: done not seen within %0d cycles", name, DONE_TIMEOUT));
            return;
        end

        $display("  done after %0d rising edges from reset release", edge_number);
        if (sequence_errors > 0)
            fail($sformatf("%s: cal/sel/done sequence wrong at %0d edges, first at edge %0d",
                           name, sequence_errors, first_bad_edge));
        if (edge_number != DONE_EDGE || edge_number > CYCLE_LIMIT)
            fail($sformatf("%s: calibration took %0d cycles, expected %0d", name, edge_number, DONE_EDGE));

        check_codes(name);

        // Clock must stay stopped while clk runs and d moves
        held_trim = trim;
        fork
            begin
                repeat (IDLE_CYCLES) begin
                    @(posedge clk);
                    #1;
                    if (trim !== held_trim || sel !== '0 || cal !== 1'b0 || done !== 1'b1)
                        trim_changes++;
                end
            end
            begin
                repeat (IDLE_CYCLES) @(posedge dut.clk_gated) gated_edges++;
            end
        join_any
        disable fork;
        if (trim_changes > 0 || gated_edges > 0)
            fail($sformatf("%s: activity after done (%0d output changes, %0d gated clock edges)",
                           name, trim_changes, gated_edges));
    endtask

    task automatic run_case(input string name, input int reset_edge);
        int failures_before = failures;
        $display("case %s", name);
        calibrate(name, reset_edge);
        $display("  %0d new failures", failures - failures_before);
    endtask

    // Cases

    initial begin
        int seed;

        $display("calibration controller bench: %0d cycles expected from release to done", DONE_EDGE);

        for (int k = 1; k <= 15; k++)
            offset[k] = 0;
        run_case("zero offsets", 0);

        // Just either side of a code boundary
        for (int k = 1; k <= 15; k++)
            offset[k] = (k - 8) * 2 * UNIT - 1;
        run_case("boundary minus 0.001 step", 0);
        for (int k = 1; k <= 15; k++)
            offset[k] = (k - 8) * 2 * UNIT + 1;
        run_case("boundary plus 0.001 step", 0);
        for (int k = 1; k <= 15; k++)
            offset[k] = (k - 8) * 2 * UNIT + UNIT + ((k % 2) ? 50 : -50);
        run_case("half-step boundary plus or minus 0.05", 0);
        for (int k = 1; k <= 15; k++)
            offset[k] = (k % 2) ? 1067 : -1067;
        run_case("plus or minus 1.6 mV", 0);

        // Ends of the trim range and beyond
        offset[1] = 29999;  offset[2] = 30000;  offset[3] = 30999;
        offset[4] = 31000;  offset[5] = 31001;  offset[6] = 30001;
        offset[7] = -31000; offset[8] = -32000; offset[9] = -32001;
        offset[10] = -32999; offset[11] = -33000; offset[12] = -33001;
        offset[13] = -31000; offset[14] = 30500; offset[15] = -32500;
        run_case("range ends", 0);
        for (int k = 1; k <= 15; k++)
            offset[k] = ((k % 2) ? 1 : -1) * (35000 + 10000 * k);
        run_case("beyond range", 0);
        for (int k = 1; k <= 15; k++)
            offset[k] = ((k % 2) ? 1 : -1) * 1000000;
        run_case("far beyond range", 0);

        // Random offsets up to about 52 mV
        seed = 1;
        for (int run = 1; run <= 4; run++) begin
            for (int k = 1; k <= 15; k++)
                offset[k] = $random(seed) % 35000;
            run_case($sformatf("random %0d", run), 0);
        end

        // Reset during calibration
        for (int k = 1; k <= 15; k++)
            offset[k] = $random(seed) % 30000;
        run_case("reset during first search", 9);
        run_case("reset during comparator 7", 80);
        run_case("reset just before done", DONE_EDGE - 1);
        run_case("reset right after sel", START_EDGE);

        $display("cases finished, %0d cycles in all", total_cycles);
        if (vs_en_errors > 0)
            fail($sformatf("vs_en does not follow cal and sel at %0d edges", vs_en_errors));
        if (complement_errors > 0)
            fail($sformatf("trim_n is not the complement of trim at %0d edges", complement_errors));
        $display("total failures %0d", failures);
        $display("cycles with unknown outputs %0d", unknown_cycles + unknown_seen);
        $display("bench complete");
        $finish;
    end

endmodule
