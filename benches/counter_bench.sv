// Toggle counter on the model's test-mode comparator
`timescale 1ns/1ps

module counter_bench;

    localparam real PERIOD_NS = 500.0;
    localparam int WINDOW = 512;
    localparam int MIN_WINDOWS = 10;
    localparam int REPORTED = 20;

    logic       CLK;
    // The reference takes RST_N at the clock edge, as the counter sees it there
    /* verilator lint_off SYNCASYNCNET */
    logic       RST_N;
    /* verilator lint_on SYNCASYNCNET */
    logic       TEST;
    real        DCAP;
    logic       D;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       CAR;
    real        OUT1;
    real        OUT2;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [9:0] COUNT;
    logic       DONE;

    hoisense_model model (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .DCAP(DCAP),
        .D(D), .CAR(CAR), .OUT1(OUT1), .OUT2(OUT2)
    );

    toggle_counter counter (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .COMP(D), .COUNT(COUNT), .DONE(DONE)
    );

    // Reference: the comparator samples taken since TEST rose or reset ended
    logic samples[$];
    int   expected_count;
    logic expected_done;
    int   failures;
    int   checks;
    int   windows;
    int   cycle;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= REPORTED)
            $display("FAIL cycle %0d: %s", cycle, what);
    endtask

    // Toggles among comparisons first..last, each against the sample before it
    function automatic int toggles(input int first, input int last);
        int total = 0;
        for (int index = first; index <= last; index++)
            if (samples[index] != samples[index - 1])
                total = total + 1;
        return total;
    endfunction

    // Take the sample the counter takes at this rising edge
    task automatic sample_edge();
        int compared;
        cycle = cycle + 1;
        if (!RST_N || !TEST) begin
            samples.delete();
            expected_count = 0;
            expected_done = 1'b0;
        end else begin
            samples.push_back(D);
            compared = samples.size() - 1;
            if (compared > 0 && compared % WINDOW == 0) begin
                expected_count = toggles(compared - WINDOW + 1, compared);
                expected_done = 1'b1;
                windows = windows + 1;
                $display("window %0d closes at cycle %0d with %0d toggles", windows, cycle, expected_count);
            end
        end
    endtask

    task automatic check_outputs();
        checks = checks + 1;
        if (COUNT !== 10'(expected_count))
            fail($sformatf("COUNT %0d, expected %0d", COUNT, expected_count));
        if (DONE !== expected_done)
            fail($sformatf("DONE %b, expected %b", DONE, expected_done));
    endtask

    always @(posedge CLK)
        sample_edge();

    // Compare mid-period, after the counter has updated
    always @(negedge CLK)
        check_outputs();

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge CLK);
        #100;
    endtask

    // Reset clears both outputs at once, without a clock edge
    task automatic check_reset();
        #1;
        checks = checks + 1;
        if (COUNT !== 10'd0 || DONE !== 1'b0)
            fail($sformatf("reset left COUNT %0d DONE %b", COUNT, DONE));
    endtask

    initial begin
        CLK = 1'b0;
        RST_N = 1'b0;
        TEST = 1'b1;
        DCAP = 0.0;
        expected_count = 0;
        expected_done = 1'b0;
        failures = 0;
        checks = 0;
        windows = 0;
        cycle = 0;

        fork
            forever #(PERIOD_NS / 2) CLK = ~CLK;
        join_none

        // Count from reset with TEST high
        wait_cycles(3);
        RST_N = 1'b1;
        wait_cycles(4 * WINDOW + 200);

        // Drop TEST mid-window, run the loop, and raise it again
        TEST = 1'b0;
        wait_cycles(300);
        TEST = 1'b1;
        wait_cycles(3 * WINDOW + 100);

        // Drop TEST across one edge only
        TEST = 1'b0;
        wait_cycles(1);
        TEST = 1'b1;
        wait_cycles(2 * WINDOW + 40);

        // Reset mid-window with TEST high
        RST_N = 1'b0;
        check_reset();
        wait_cycles(20);
        RST_N = 1'b1;
        wait_cycles(3 * WINDOW + 10);

        if (windows < MIN_WINDOWS)
            fail($sformatf("only %0d windows closed", windows));
        $display("windows = %0d", windows);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
