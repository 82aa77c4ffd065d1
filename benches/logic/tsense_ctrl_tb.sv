`timescale 1ns / 1ps

module tsense_ctrl_tb;

    localparam real CLOCK_PERIOD = 500.0;
    localparam real GATE_DELAY = 0.1;
    localparam real DECISION_DELAY = 30.0;

    // sequence positions, in rising clkg edges after pd falls
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_CYCLES = 128;
    localparam int RUN_EDGE = SYNC_EDGES + 1;
    localparam int SETTLE_END = RUN_EDGE + SETTLE_CYCLES;

    localparam int CYCLE_LIMIT = 200000;

    localparam int RANDOM = 0;
    localparam int ONES = 1;
    localparam int ZEROS = 2;

    logic        clk = 1'b0;
    logic        pd;
    logic [3:0]  osr = 4'd6;
    logic        b = 1'b0;
    logic        clkg;
    logic        run;
    logic        rst_int;
    logic        chop;
    logic [13:0] count;
    logic        done;

    tsense_ctrl dut (.*);

    // clock and the clock gate of clkgen
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    assign #GATE_DELAY clkg = clk & ~pd;

    // comparator decisions
    // a decision is strobed just after the rising edge and held by the latch until the next one
    int pattern = RANDOM;
    int seed = 1729;

    always @(posedge clk) begin
        case (pattern)
            ONES:    b <= #DECISION_DELAY 1'b1;
            ZEROS:   b <= #DECISION_DELAY 1'b0;
            default: b <= #DECISION_DELAY $random(seed);
        endcase
    end

    // reference model
    int edges = 0;
    int length = 64;
    int setting = 6;
    int ones = 0;

    function automatic int conversion_length(input int value);
        if (value < 6) return 64;
        if (value > 13) return 8192;
        return 1 << value;
    endfunction

    function automatic int chop_edge();
        return SETTLE_END + length / 2;
    endfunction

    function automatic int done_edge();
        return SETTLE_END + length;
    endfunction

    function automatic int counted();
        if (edges <= SETTLE_END) return 0;
        if (edges >= done_edge()) return length;
        return edges - SETTLE_END;
    endfunction

    // coverage
    int conversions [16];
    int interruptions [7];
    string phase_names [7] = '{
        "before the first synchroniser edge",
        "between the synchroniser edges",
        "after the release, before run",
        "in the settle",
        "converting, before the chop",
        "converting, after the chop",
        "in the hold"
    };
    bit checking = 1'b0;

    function automatic int phase_of(input int edge_count);
        if (edge_count < RUN_EDGE) return edge_count;
        if (edge_count < SETTLE_END) return 3;
        if (edge_count < chop_edge()) return 4;
        if (edge_count < done_edge()) return 5;
        return 6;
    endfunction

    always @(posedge pd) begin
        if (checking) interruptions[phase_of(edges)]++;
        edges = 0;
        ones = 0;
    end

    always @(posedge clkg) begin
        if (!pd) begin
            edges++;
            if (edges == RUN_EDGE) begin
                setting = osr;
                length = conversion_length(setting);
            end
            if (edges > SETTLE_END && edges <= done_edge()) ones += b;
            if (edges == done_edge()) conversions[setting]++;
        end
    end

    // checker
    int checks = 0;
    int failures = 0;
    string scenario = "power-on";

    task automatic check_outputs(input string moment);
        logic expected_run;
        logic expected_rst_int;
        logic expected_chop;
        logic expected_done;
        string misses;

        expected_run = edges >= RUN_EDGE && edges < done_edge();
        expected_rst_int = edges < SETTLE_END;
        expected_chop = edges >= RUN_EDGE && edges >= chop_edge();
        expected_done = edges >= RUN_EDGE && edges >= done_edge();
        misses = "";

        if (run !== expected_run) misses = {misses, $sformatf(", run %b not %b", run, expected_run)};
        if (rst_int !== expected_rst_int) misses = {misses, $sformatf(", rst_int %b not %b", rst_int, expected_rst_int)};
        if (chop !== expected_chop) misses = {misses, $sformatf(", chop %b not %b", chop, expected_chop)};
        if (done !== expected_done) misses = {misses, $sformatf(", done %b not %b", done, expected_done)};
        if (expected_done && count !== 14'(ones)) misses = {misses, $sformatf(", count %0d not %0d", count, ones)};
        if ($isunknown(count)) misses = {misses, $sformatf(", count unknown %b", count)};

        checks++;
        if (misses != "") begin
            failures++;
            $display("FAIL at %t, %s, %s, clkg edge %0d after pd fell, %0d of %0d cycles counted%s", $time,
                     scenario, moment, edges, counted(), length, misses);
        end
    endtask

    always @(negedge clk) if (checking) check_outputs("mid-cycle");

    always @(pd) if (checking) #1 check_outputs(pd ? "1 ns after pd rose" : "1 ns after pd fell");

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            failures++;
            $display("FAIL the bench ran past %0d clock cycles, %s", CYCLE_LIMIT, scenario);
            report();
        end
    end

    // stimulus
    task automatic wait_edges(input int target);
        while (edges < target) begin
            @(posedge clkg);
            #1;
        end
    endtask

    task automatic power_down(input int cycles);
        @(negedge clk);
        #100 pd = 1'b1;
        repeat (cycles) @(posedge clk);
    endtask

    // released while clk is high, the gate passes a rising edge at once, which counts as the first
    // synchroniser edge
    task automatic release_pd(input bit while_high);
        if (while_high) @(posedge clk);
        else            @(negedge clk);
        #100 pd = 1'b0;
    endtask

    task automatic convert(input int value, input int kind, input int hold_cycles, input bit while_high);
        case (kind)
            ONES:    scenario = $sformatf("osr %0d, all-one decisions", value);
            ZEROS:   scenario = $sformatf("osr %0d, all-zero decisions", value);
            default: scenario = $sformatf("osr %0d, random decisions", value);
        endcase
        pattern = kind;
        power_down(4);
        osr = value;
        release_pd(while_high);
        wait_edges(SETTLE_END + conversion_length(value));

        // osr moves during the hold, which must not start another conversion
        repeat (hold_cycles / 8) begin
            osr = $random(seed);
            wait_edges(edges + 8);
        end
        pattern = RANDOM;
    endtask

    task automatic interrupt(input int value, input int target, input real offset, input int off_cycles);
        scenario = $sformatf("osr %0d, pd %0.0f ns after edge %0d for %0d cycles", value, offset, target,
                             off_cycles);
        power_down(4);
        osr = value;
        release_pd(1'b0);
        wait_edges(target);
        #(offset) pd = 1'b1;
        repeat (off_cycles) @(posedge clk);

        scenario = {scenario, ", then a whole conversion"};
        release_pd(target % 2);
        wait_edges(SETTLE_END + conversion_length(value) + 8);
    endtask

    // pd raised again 50 ns after its release, before any clkg edge
    task automatic interrupt_before_edges(input int value);
        scenario = $sformatf("osr %0d, pd again before the first clkg edge", value);
        power_down(4);
        osr = value;
        release_pd(1'b0);
        #50 pd = 1'b1;
        scenario = {scenario, ", then a whole conversion"};
        release_pd(1'b1);
        wait_edges(SETTLE_END + conversion_length(value) + 8);
    endtask

    task automatic moving_osr(input int value);
        scenario = $sformatf("osr %0d, then moved every 37 cycles", value);
        power_down(4);
        osr = value;
        release_pd(1'b0);
        wait_edges(RUN_EDGE);
        while (edges < done_edge() + 16) begin
            osr = $random(seed);
            wait_edges(edges + 37);
        end
    endtask

    task automatic report();
        for (int value = 0; value < 16; value++) begin
            if (conversions[value] == 0) begin
                failures++;
                $display("FAIL coverage, no finished conversion at osr %0d", value);
            end
        end
        for (int phase = 0; phase < 7; phase++) begin
            if (interruptions[phase] == 0) begin
                failures++;
                $display("FAIL coverage, pd never asserted %s", phase_names[phase]);
            end
        end
        $display("summary: checks=%0d failures=%0d", checks, failures);
        $finish;
    endtask

    int targets [13];

    initial begin
        $timeformat(-6, 3, " us", 0);
        #1 pd = 1'b1;
        #1 checking = 1'b1;

        // every osr setting
        for (int value = 0; value < 16; value++) convert(value, RANDOM, 64, value % 2);

        // extreme decisions
        convert(13, ONES, 16, 1'b0);
        convert(6, ONES, 16, 1'b1);
        convert(6, ZEROS, 16, 1'b0);
        convert(14, ZEROS, 16, 1'b1);

        // pd in every phase of the sequence
        for (int value = 6; value <= 9; value += 3) begin
            int half;
            half = conversion_length(value) / 2;
            targets = '{1, 2, RUN_EDGE, 60, SETTLE_END - 1, SETTLE_END, SETTLE_END + 1, SETTLE_END + half - 1,
                        SETTLE_END + half, SETTLE_END + half + 1, SETTLE_END + 2 * half - 1,
                        SETTLE_END + 2 * half, SETTLE_END + 2 * half + 20};
            interrupt_before_edges(value);
            for (int index = 0; index < 13; index++) begin
                interrupt(value, targets[index], 100.0, 3);
                interrupt(value, targets[index], 350.0, 0);
            end
        end

        // osr moved during the conversion
        for (int value = 4; value < 16; value += 5) moving_osr(value);

        report();
    end

endmodule
