// Modulator real-number model
`timescale 1ns/1ps

module hoisense_model (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    input  real  DCAP,
    output logic D,
    output logic CAR,
    output real  OUT1,
    output real  OUT2
);

    localparam real PI = 3.14159265358979323846;

    // Parameters, per side, in SI units
    real res1_f0, res1_q, res1_zero, res1_gain;
    real res2_f0, res2_q, res2_zero, res2_gain;
    real r12;
    real nrz1, rz1, nrz2, rz2;
    real delay, rz_start, rz_stop;
    real vref, tau;
    real noise;
    real test_q1, test_q2, test_limit;
    real max_step, kick;
    real seed;

    // Derived constants
    real w1, wz1, w2, wz2;
    real limit_x1;

    // State: each resonator as x'' + (w0/Q) x' + w0^2 x = w0^2 i, y = gain (x + x'/wz)
    real x1, v1, x2, v2, bridge;
    real now;

    // Loop and carrier
    real rise, rise_before;
    real bit_now, bit_before;
    logic started;
    logic testing;
    logic [1:0] phase;

    // Noise source
    logic [63:0] rng;
    real spare;
    logic has_spare;

    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "hoisense_model: missing +%s=", name);
    endtask

    // Read every parameter, none has a default
    initial begin
        need("res1_f0", res1_f0);
        need("res1_q", res1_q);
        need("res1_zero", res1_zero);
        need("res1_gain", res1_gain);
        need("res2_f0", res2_f0);
        need("res2_q", res2_q);
        need("res2_zero", res2_zero);
        need("res2_gain", res2_gain);
        need("r12", r12);
        need("nrz1", nrz1);
        need("rz1", rz1);
        need("nrz2", nrz2);
        need("rz2", rz2);
        need("delay", delay);
        need("rz_start", rz_start);
        need("rz_stop", rz_stop);
        need("vref", vref);
        need("tau", tau);
        need("noise", noise);
        need("test_q1", test_q1);
        need("test_q2", test_q2);
        need("test_limit", test_limit);
        need("max_step", max_step);
        need("kick", kick);
        need("seed", seed);

        w1 = 2.0 * PI * res1_f0;
        wz1 = 2.0 * PI * res1_zero;
        w2 = 2.0 * PI * res2_f0;
        wz2 = 2.0 * PI * res2_zero;

        // Limit on x1 that puts the test-mode swing of OUT1 at test_limit
        limit_x1 = test_limit / (res1_gain * $sqrt(1.0 + (res1_f0 / res1_zero) ** 2));

        x1 = 0.0;
        v1 = 0.0;
        x2 = 0.0;
        v2 = 0.0;
        bridge = 0.0;
        now = 0.0;
        rise = -1.0;
        rise_before = -1.0;
        bit_now = 1.0;
        bit_before = 1.0;
        started = 1'b0;
        testing = 1'b0;
        phase = 2'd0;
        rng = 64'h9e3779b97f4a7c15 ^ 64'(longint'(seed));
        has_spare = 1'b0;
        spare = 0.0;
        D = 1'b1;
        CAR = 1'b1;
        OUT1 = 0.0;
        OUT2 = 0.0;
    end

    // Uniform in (0, 1] from an own xorshift, so Verilator and Icarus draw the same sequence
    task automatic uniform(output real value);
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 7);
        rng = rng ^ (rng << 17);
        value = (real'(rng[63:11]) + 1.0) * 2.0 ** -53;
    endtask

    // Gaussian by Box-Muller
    task automatic gaussian(output real value);
        real radius, angle;
        if (has_spare) begin
            value = spare;
            has_spare = 1'b0;
        end else begin
            uniform(radius);
            uniform(angle);
            radius = $sqrt(-2.0 * $ln(radius));
            angle = 2.0 * PI * angle;
            value = radius * $cos(angle);
            spare = radius * $sin(angle);
            has_spare = 1'b1;
        end
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real output1(input real x, input real v);
        return res1_gain * (x + v / wz1);
    endfunction

    function automatic real output2(input real x, input real v);
        return res2_gain * (x + v / wz2);
    endfunction

    // Derivatives of the loop state for fixed DAC and noise currents
    task automatic slope(
        input  real x1_in, v1_in, x2_in, v2_in, bridge_in,
        input  real dac1, dac2, hiss,
        output real dx1, dv1, dx2, dv2, dbridge
    );
        real damping1, damping2;

        // Test mode: negative Q with a limiter that is zero on average at the set swing
        if (testing) begin
            damping1 = 1.0 / test_q1 + 4.0 / magnitude(test_q1) * (x1_in / limit_x1) ** 2;
            damping2 = 1.0 / test_q2;
        end else begin
            damping1 = 1.0 / res1_q;
            damping2 = 1.0 / res2_q;
        end

        dx1 = v1_in;
        dv1 = w1 * w1 * (dac1 + bridge_in + hiss - x1_in) - w1 * damping1 * v1_in;
        dx2 = v2_in;
        dv2 = w2 * w2 * (output1(x1_in, v1_in) / r12 + dac2 - x2_in) - w2 * damping2 * v2_in;
        dbridge = -bridge_in / tau;
    endtask

    // One RK4 step of length h
    task automatic step(input real h, input real dac1, input real dac2, input real hiss);
        real ax1, av1, ax2, av2, ab;
        real bx1, bv1, bx2, bv2, bb;
        real cx1, cv1, cx2, cv2, cb;
        real ex1, ev1, ex2, ev2, eb;

        slope(x1, v1, x2, v2, bridge, dac1, dac2, hiss, ax1, av1, ax2, av2, ab);
        slope(x1 + h / 2 * ax1, v1 + h / 2 * av1, x2 + h / 2 * ax2, v2 + h / 2 * av2, bridge + h / 2 * ab,
              dac1, dac2, hiss, bx1, bv1, bx2, bv2, bb);
        slope(x1 + h / 2 * bx1, v1 + h / 2 * bv1, x2 + h / 2 * bx2, v2 + h / 2 * bv2, bridge + h / 2 * bb,
              dac1, dac2, hiss, cx1, cv1, cx2, cv2, cb);
        slope(x1 + h * cx1, v1 + h * cv1, x2 + h * cx2, v2 + h * cv2, bridge + h * cb,
              dac1, dac2, hiss, ex1, ev1, ex2, ev2, eb);

        x1 = x1 + h / 6 * (ax1 + 2 * bx1 + 2 * cx1 + ex1);
        v1 = v1 + h / 6 * (av1 + 2 * bv1 + 2 * cv1 + ev1);
        x2 = x2 + h / 6 * (ax2 + 2 * bx2 + 2 * cx2 + ex2);
        v2 = v2 + h / 6 * (av2 + 2 * bv2 + 2 * cv2 + ev2);
        bridge = bridge + h / 6 * (ab + 2 * bb + 2 * cb + eb);
    endtask

    // Integrate up to stop, during which the DAC currents do not change
    task automatic piece(input real stop);
        real middle, nrz, rz, dac1, dac2, h, sigma, hiss;
        int count;

        // DAC pulses: NRZ from the delay on, RZ from rz_start to rz_stop, both after a rising edge
        middle = 0.5 * (now + stop);
        nrz = (middle - rise < delay) ? bit_before : bit_now;
        rz = 0.0;
        if (middle - rise >= rz_start && middle - rise < rz_stop)
            rz = rz + bit_now;
        if (middle - rise_before >= rz_start && middle - rise_before < rz_stop)
            rz = rz + bit_before;
        if (testing) begin
            dac1 = 0.0;
            dac2 = 0.0;
        end else begin
            dac1 = nrz1 * nrz + rz1 * rz;
            dac2 = nrz2 * nrz + rz2 * rz;
        end

        // Hold each noise draw for one step. The input noise is already the equivalent of the
        // differential current, and a held sample of variance s^2 gives 2 s^2 h one-sided.
        count = int'($ceil((stop - now) / max_step * (1.0 - 1e-12)));
        if (count < 1)
            count = 1;
        h = (stop - now) / count;
        sigma = noise / $sqrt(2.0 * h);
        for (int index = 0; index < count; index++) begin
            gaussian(hiss);
            step(h, dac1, dac2, sigma * hiss);
        end
        now = stop;
    endtask

    // Integrate to stop, split at every DAC pulse edge
    task automatic advance(input real stop);
        real next;
        while (now < stop - 1e-15) begin
            next = stop;
            if (rise + delay > now + 1e-15 && rise + delay < next)
                next = rise + delay;
            if (rise + rz_start > now + 1e-15 && rise + rz_start < next)
                next = rise + rz_start;
            if (rise + rz_stop > now + 1e-15 && rise + rz_stop < next)
                next = rise + rz_stop;
            if (rise_before + rz_stop > now + 1e-15 && rise_before + rz_stop < next)
                next = rise_before + rz_stop;
            piece(next);
        end
    endtask

    // Rising edge: the comparator decides on resonator 2
    task automatic rising_edge(input real time_now);
        rise_before = rise;
        rise = time_now;
        bit_before = bit_now;
        bit_now = (output2(x2, v2) >= 0.0) ? 1.0 : -1.0;
        testing = TEST;
    endtask

    // Falling edge: the carrier advances, and EXC moves where CAR will change sign
    task automatic falling_edge();
        logic [1:0] next_phase;
        real car_now, car_next;
        testing = TEST;
        if (!RST_N) begin
            phase = 2'd0;
        end else if (!testing) begin
            next_phase = phase + 2'd1;
            car_now = (phase < 2'd2) ? 1.0 : -1.0;
            car_next = (next_phase < 2'd2) ? 1.0 : -1.0;
            bridge = bridge + DCAP * vref / tau * (car_next - car_now) / 2.0;
            phase = next_phase;
        end
    endtask

    task automatic clock_edge(input logic rising);
        real time_now;
        time_now = $realtime * 1e-9;
        if (started) begin
            advance(time_now);
            if (rising)
                rising_edge(time_now);
            else
                falling_edge();
        end else if (rising) begin
            // Start at the first rising edge, with a charge kick into resonator 1
            started = 1'b1;
            now = time_now;
            v1 = v1 + w1 * w1 * kick;
            rising_edge(time_now);
        end
    endtask

    always @(posedge CLK or negedge CLK) begin
        clock_edge(CLK);
        if (CLK) begin
            D <= (bit_now > 0.0);
            CAR <= (phase < 2'd2);
        end
        OUT1 <= output1(x1, v1);
        OUT2 <= output2(x2, v2);
    end

endmodule
