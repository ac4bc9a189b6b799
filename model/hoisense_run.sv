// Model runner
`timescale 1ns/1ps

module hoisense_run;

    localparam real PI = 3.14159265358979323846;
    localparam real PERIOD_NS = 500.0;

    logic CLK;
    logic RST_N;
    logic TEST;
    real  DCAP;
    logic D;
    logic CAR;
    real  OUT1;
    real  OUT2;

    real offset, amplitude, tone;
    real first_rise;
    int  cycles, test, decisions;
    int  bits_file, trace_file;
    string bits_path, trace_path;

    hoisense_model model (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .DCAP(DCAP),
        .D(D), .CAR(CAR), .OUT1(OUT1), .OUT2(OUT2)
    );

    // Read the run settings
    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            $fatal(1, "hoisense_run: missing +cycles=");
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "hoisense_run: missing +bits=");
        if (!$value$plusargs("test=%d", test))
            test = 0;
        if (!$value$plusargs("dcap=%f", offset))
            offset = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 0.0;
        if (!$value$plusargs("tone=%f", tone))
            tone = 0.0;

        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0)
            $fatal(1, "hoisense_run: cannot write %s", bits_path);
        trace_file = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0)
                $fatal(1, "hoisense_run: cannot write %s", trace_path);
        end

        CLK = 1'b0;
        RST_N = 1'b1;
        TEST = (test != 0);
        DCAP = offset;
        decisions = 0;
        first_rise = PERIOD_NS / 2;

        forever #(PERIOD_NS / 2) CLK = ~CLK;
    end

    // Set the imbalance for the coming falling edge
    always @(posedge CLK)
        DCAP <= offset + amplitude * $sin(2.0 * PI * tone * ($realtime - first_rise + PERIOD_NS / 2) * 1e-9);

    // Record each decision with its CAR, mid-period where both are settled
    always @(negedge CLK) begin
        if ($realtime > first_rise) begin
            $fwrite(bits_file, "%0d %0d\n", D, CAR);
            decisions <= decisions + 1;
            if (decisions + 1 == cycles) begin
                $fclose(bits_file);
                if (trace_file != 0)
                    $fclose(trace_file);
                $finish;
            end
        end
    end

    // Record the resonator outputs at every clock edge, read just after the model has moved
    always @(CLK) begin
        if (trace_file != 0) begin
            #1;
            $fwrite(trace_file, "%.6f %.9e %.9e\n", $realtime - 1.0, OUT1, OUT2);
        end
    end

endmodule
