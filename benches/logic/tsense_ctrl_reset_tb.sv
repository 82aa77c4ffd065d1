`timescale 1ns / 1ps

module tsense_ctrl_reset_tb;

    localparam real CLOCK_PERIOD = 500.0;
    localparam int PD_CYCLES = 10;

    // synchroniser, settle, 64 counted cycles at osr 6, and a hold
    localparam int CONVERSION_CYCLES = 3 + 128 + 64 + 16;

    logic        clk = 1'b0;
    logic        pd;
    logic [3:0]  osr = 4'd6;
    logic        b = 1'b0;
    logic [1:0]  clkg;
    logic [1:0]  run;
    logic [1:0]  rst_int;
    logic [1:0]  chop;
    logic [1:0]  done;
    logic [13:0] count [2];

    string names [2] = '{"clkg stopped in pd", "clkg running in pd"};

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int seed = 4099;

    always @(posedge clk) b <= #30 $random(seed);

    // the gated clock stays low until pd is known to be low
    assign clkg[0] = clk & (pd === 1'b0);
    assign clkg[1] = clk;

    tsense_ctrl stopped (
        .clkg   (clkg[0]),
        .pd     (pd),
        .osr    (osr),
        .b      (b),
        .run    (run[0]),
        .rst_int(rst_int[0]),
        .chop   (chop[0]),
        .count  (count[0]),
        .done   (done[0])
    );

    tsense_ctrl running (
        .clkg   (clkg[1]),
        .pd     (pd),
        .osr    (osr),
        .b      (b),
        .run    (run[1]),
        .rst_int(rst_int[1]),
        .chop   (chop[1]),
        .count  (count[1]),
        .done   (done[1])
    );

    // unknown outputs
    int checks = 0;
    int unknown_outputs = 0;
    bit checking = 1'b0;
    string stage = "power-on";

    function automatic int unknowns(input int index, input bit print);
        int found;
        found = $isunknown(run[index]) + $isunknown(rst_int[index]) + $isunknown(chop[index]) +
                $isunknown(done[index]) + $isunknown(count[index]);
        if (print && found > 0)
            $display("UNKNOWN at %t, %s, %s: run %b rst_int %b chop %b done %b count %b", $time, names[index], stage,
                     run[index], rst_int[index], chop[index], done[index], count[index]);
        return found;
    endfunction

    task automatic sample();
        for (int index = 0; index < 2; index++) begin
            checks++;
            unknown_outputs += unknowns(index, 1'b1);
        end
    endtask

    always @(clk) if (checking) #1 sample();

    always @(pd) if (checking) #1 sample();

    // each round must reach done on both, or the test has not covered a conversion
    int finished [2];

    always @(posedge done[0]) finished[0]++;
    always @(posedge done[1]) finished[1]++;

    task automatic conversion(input int round);
        stage = $sformatf("pd released, round %0d", round);
        repeat (CONVERSION_CYCLES) @(posedge clk);
        for (int index = 0; index < 2; index++)
            if (finished[index] != round)
                $fatal(1, "%s: %0d conversions finished after round %0d", names[index], finished[index], round);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);

        // power-on with every flop unknown and pd not yet driven
        #100;
        $display("power-on, before pd: %0d and %0d of 5 outputs unknown", unknowns(0, 1'b0), unknowns(1, 1'b0));

        // first power-down in the middle of clk high
        stage = "pd high after power-on";
        pd = 1'b1;
        checking = 1'b1;
        repeat (PD_CYCLES) @(posedge clk);
        @(negedge clk);
        #100 pd = 1'b0;
        conversion(1);

        // second power-down from the hold, released while clk is high
        stage = "pd high after a conversion";
        osr = 4'd0;
        @(negedge clk);
        #100 pd = 1'b1;
        repeat (PD_CYCLES) @(posedge clk);
        #100 pd = 1'b0;
        conversion(2);

        $display("summary: checks=%0d unknown_outputs=%0d", checks, unknown_outputs);
        $finish;
    end

endmodule
