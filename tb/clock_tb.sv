// Channel model with clk90 held low: codes of a burst against those of the transistors
`timescale 1ps / 1fs

module clock_tb;

    localparam real PERIOD = 1.0e12 / 24.0e6;
    localparam real FIRST = 2000.0;
    localparam real INPUT = 0.3;

    // I of a DC input, within a code of quantisation and the top-plate parasitic's gain of up to 3 %
    localparam int TOLERANCE = 7;

    logic clk0, clk90_running;
    logic clk90 = 1'b0;
    logic start = 1'b0;
    logic rst_n;
    real inp = 0.5 + INPUT / 2.0, inn = 0.5 - INPUT / 2.0;
    logic signed [10:0] code;
    logic valid, q, cal, flag, busy;

    bench_clocks clocks (.clk0, .clk90(clk90_running));

    channel_model #(.NOISE_MV(0.0), .OFFSET_MV(7.0)) dut (
        .inp, .inn, .vrefcm(0.8), .vref(0.8),
        .clk0, .clk90, .start, .rst_n,
        .code, .valid, .q, .cal, .flag, .busy,
        .vdd(1.8), .vddd(1.8), .vss(0.0)
    );

    int failures = 0;
    int offset = 0;
    int bursts = 0;

    task automatic fail(input string message);
        failures++;
        $display("clock %.3f ns: %s", $realtime / 1000.0, message);
    endtask

    // With no clk90 edge the switch never opens in a Q frame, so the plates follow the input
    // through every decision, the DAC's steps die away in a few time constants, and each
    // decision sees the input's sign. The raw code is then 1023 or 0.
    always @(posedge valid) begin
        int expected;
        #(PERIOD / 4);
        if (cal) begin
            offset = code + 512;
        end else if (q) begin
            expected = (inp > inn ? 1023 : 0) - offset;
            if (code !== 11'(expected))
                fail($sformatf("Q code %0d with %.2f V in, expected %0d", code, inp - inn, expected));
        end else begin
            expected = $rtoi((inp - inn) / (1.6 / 1024.0));
            if (code > expected + TOLERANCE || code < expected - TOLERANCE)
                fail($sformatf("I code %0d with %.2f V in, expected %0d", code, inp - inn, expected));
        end
    end

    // a burst with each sign of the input
    initial begin
        rst_n = 1'b0;
        #(FIRST + 0.3 * PERIOD) rst_n = 1'b1;
        #(10.0 * PERIOD) start = 1'b1;
        #(2.0 * PERIOD) start = 1'b0;
        @(negedge busy);
        bursts++;
        inp = 0.5 - INPUT / 2.0;
        inn = 0.5 + INPUT / 2.0;
        #(PERIOD) start = 1'b1;
        #(2.0 * PERIOD) start = 1'b0;
        @(negedge busy);
        bursts++;
    end

    initial begin
        #(FIRST + 400.0 * PERIOD);
        if (bursts != 2) fail($sformatf("%0d bursts ended, expected 2", bursts));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
