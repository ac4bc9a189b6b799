// Counter reset test
`timescale 1ns/1ps

module reset_case #(
    parameter int TEST_MODE = 0,
    parameter int COMP_MODE = 0,
    parameter bit CLOCK_IN_RESET = 1
) (
    output int unknown_bits,
    output int value_errors,
    output int checks,
    output bit finished
);

    localparam realtime HALF_PERIOD = 250.0;
    localparam int      RUN_CYCLES = 1100;
    localparam int      RERUN_CYCLES = 600;

    // Test level: low, high, or unknown until reset and then high
    localparam int TEST_LOW = 0, TEST_HIGH = 1, TEST_UNKNOWN = 2;

    // Comparator: held at 0, held at 1, toggling, or unknown until reset
    localparam int COMP_ZERO = 0, COMP_ONE = 1, COMP_TOGGLING = 2, COMP_UNKNOWN = 3;

    logic       clk = 1'b0;
    logic       clock_on;
    logic       rst_n;
    logic       test;
    logic       comp;
    logic       comp_toggling = 1'b0;
    logic       in_reset = 1'b0;
    logic       checking = 1'b0;
    int         comp_phase = 0;
    int         windows = 0;
    string      name;
    string      test_label;
    string      comp_label;
    string      clock_label;
    wire  [9:0] count;
    wire        done;

    toggle_counter dut (
        .CLK  (clk),
        .RST_N(rst_n),
        .TEST (test),
        .COMP (comp),
        .COUNT(count),
        .DONE (done)
    );

    // Free-running clock that parks low while stopped
    always #(HALF_PERIOD) clk = clock_on ? ~clk : 1'b0;

    // Toggle the comparator on two falling edges out of three
    always @(negedge clk) begin
        if (comp_toggling) begin
            comp_phase = (comp_phase + 1) % 3;
            if (comp_phase != 0)
                comp <= ~comp;
        end
    end

    task automatic check(input string instant);
        int unknown;
        unknown = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (count[bit_index] !== 1'b0 && count[bit_index] !== 1'b1)
                unknown++;
        if (done !== 1'b0 && done !== 1'b1)
            unknown++;
        if (unknown > 0) begin
            if (unknown_bits == 0)
                $display("  %s: %0d unknown output bits %s at %0t (COUNT=%b DONE=%b)",
                         name, unknown, instant, $time, count, done);
            unknown_bits += unknown;
        end
        if (in_reset && (count !== 10'd0 || done !== 1'b0)) begin
            $display("  %s: COUNT=%b DONE=%b %s at %0t, not the reset value",
                     name, count, done, instant, $time);
            value_errors++;
        end
        checks++;
    endtask

    // Check every cycle between the rising edges
    always @(negedge clk) begin
        if (checking) begin
            check("mid-cycle");
            if (done === 1'b1 && windows == 0)
                windows = 1;
        end
    end

    // Resolve the inputs that were unknown before reset
    task automatic resolve_inputs;
        if (TEST_MODE == TEST_UNKNOWN)
            test = 1'b1;
        if (COMP_MODE == COMP_UNKNOWN && TEST_MODE != TEST_LOW) begin
            comp = 1'b0;
            comp_toggling = 1'b1;
        end
    endtask

    // Assert reset between clock edges, hold it, and release it between edges
    task automatic reset_pulse(input realtime hold);
        #37;
        rst_n = 1'b0;
        in_reset = 1'b1;
        #1 check("1 ns after reset assertion");
        #60 resolve_inputs();
        repeat (8) #(hold / 8) check("while reset is held");
        in_reset = 1'b0;
        rst_n = 1'b1;
        #1 check("1 ns after reset release");
    endtask

    initial begin
        unknown_bits = 0;
        value_errors = 0;
        checks = 0;
        finished = 1'b0;
        case (TEST_MODE)
            TEST_LOW: test_label = "low";
            TEST_HIGH: test_label = "high";
            default: test_label = "unknown before reset";
        endcase
        case (COMP_MODE)
            COMP_ZERO: comp_label = "at 0";
            COMP_ONE: comp_label = "at 1";
            COMP_TOGGLING: comp_label = "toggling";
            default: comp_label = "unknown before reset";
        endcase
        clock_label = CLOCK_IN_RESET ? "running" : "stopped";
        name = {"TEST ", test_label, ", COMP ", comp_label, ", clock ", clock_label, " in reset"};

        // Power up with reset released and the flops unknown
        rst_n = 1'b1;
        test = TEST_MODE == TEST_LOW ? 1'b0 : TEST_MODE == TEST_HIGH ? 1'b1 : 1'bx;
        case (COMP_MODE)
            COMP_ZERO: comp = 1'b0;
            COMP_ONE: comp = 1'b1;
            COMP_TOGGLING: begin
                comp = 1'b0;
                comp_toggling = 1'b1;
            end
            default: comp = 1'bx;
        endcase
        clock_on = CLOCK_IN_RESET;
        #1593;

        // First reset, then two and a half windows
        reset_pulse(2000.0);
        if (!CLOCK_IN_RESET)
            #(3 * HALF_PERIOD) clock_on = 1'b1;
        checking = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);

        // Reset again in the middle of a window
        if (!CLOCK_IN_RESET) begin
            @(negedge clk);
            checking = 1'b0;
            clock_on = 1'b0;
            #(4 * HALF_PERIOD);
        end
        reset_pulse(1500.0);
        if (!CLOCK_IN_RESET)
            #(3 * HALF_PERIOD) clock_on = 1'b1;
        checking = 1'b1;
        repeat (RERUN_CYCLES) @(posedge clk);
        @(negedge clk);
        checking = 1'b0;

        // A test-high case must close a window, so that the checks see COUNT updated
        if (TEST_MODE != TEST_LOW && windows == 0) begin
            $display("  %s: DONE never rose", name);
            value_errors++;
        end
        $display("  %s: %0d checks, %0d unknown bits", name, checks, unknown_bits);
        finished = 1'b1;
    end

endmodule

module counter_reset_tb;

    localparam int CASES = 18;
    localparam int WATCHDOG_CYCLES = 4000;

    int unknown_bits [CASES];
    int value_errors [CASES];
    int checks [CASES];
    bit finished [CASES];

    // Every test level, comparator drive and clock state during reset
    for (genvar index = 0; index < 16; index++) begin : modes
        localparam int TEST_MODE = index % 2;
        localparam int COMP_MODE = (index / 2) % 4;
        localparam bit CLOCK_IN_RESET = index / 8 == 0;
        reset_case #(
            .TEST_MODE(TEST_MODE),
            .COMP_MODE(COMP_MODE),
            .CLOCK_IN_RESET(CLOCK_IN_RESET)
        ) test_case (
            .unknown_bits(unknown_bits[index]),
            .value_errors(value_errors[index]),
            .checks(checks[index]),
            .finished(finished[index])
        );
    end

    // TEST unknown before reset, with the clock running and stopped
    for (genvar index = 16; index < CASES; index++) begin : unknown_test
        localparam bit CLOCK_IN_RESET = index == 16;
        reset_case #(
            .TEST_MODE(2),
            .COMP_MODE(3),
            .CLOCK_IN_RESET(CLOCK_IN_RESET)
        ) test_case (
            .unknown_bits(unknown_bits[index]),
            .value_errors(value_errors[index]),
            .checks(checks[index]),
            .finished(finished[index])
        );
    end

    initial begin
        int total_unknown, total_errors, total_checks, cases_finished;
        int cycles;

        $display("counter reset test: %0d cases", CASES);

        // Wait for every case, bounded in clock periods
        cycles = 0;
        cases_finished = 0;
        while (cases_finished < CASES && cycles < WATCHDOG_CYCLES) begin
            #500;
            cycles++;
            cases_finished = 0;
            foreach (finished[index])
                cases_finished += finished[index];
        end

        total_unknown = 0;
        total_errors = 0;
        total_checks = 0;
        foreach (finished[index]) begin
            total_unknown += unknown_bits[index];
            total_errors += value_errors[index];
            total_checks += checks[index];
        end
        if (cases_finished < CASES)
            $fatal(1, "only %0d of %0d cases finished in %0d cycles", cases_finished, CASES, WATCHDOG_CYCLES);
        $display("result: %0d cases, %0d checks, %0d unknown output bits, %0d reset value errors",
                 cases_finished, total_checks, total_unknown, total_errors);
        $finish;
    end

endmodule
