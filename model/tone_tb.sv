// Model run of the channel benches' tone: calibration, then a burst of up to four I/Q pairs
`timescale 1ps / 1fs

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module tone_tb;

    // timing of bench/stimulus.spice
    localparam real PERIOD = 1.0e12 / 24.0e6;
    localparam real FIRST = 2000.0;
    localparam real RELEASE = FIRST + 0.3 * PERIOD;
    localparam real START = FIRST + 10.0 * PERIOD;
    localparam real BURST = FIRST + 23.0 * PERIOD;
    localparam real SAMPLE = BURST + 8.0 * PERIOD;
    localparam real PI = 3.14159265358979;

    // tone, with its phase given at the first I sampling edge
    real frequency = 24.0e6;
    real theta = 30.0;
    real amplitude = 0.4;
    int  pairs = 2;
    real update = 10.0;

    real inp = 0.5, inn = 0.5;
    logic clk0, clk90;
    logic start = 1'b0;
    logic rst_n;
    logic signed [10:0] code;
    logic valid, q, cal, flag, busy;

    bench_clocks clocks (.clk0, .clk90);

    channel_model #(`MODEL_PARAMETERS) dut (
        .inp, .inn, .vrefcm(0.8), .vref(0.8),
        .clk0, .clk90, .start, .rst_n,
        .code, .valid, .q, .cal, .flag, .busy,
        .vdd(1.8), .vddd(1.8), .vss(0.0)
    );

    initial begin
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("theta=%f", theta));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("pairs=%d", pairs));
        void'($value$plusargs("update_ps=%f", update));
    end

    // tone, every 10 ps unless told otherwise
    initial #1 forever begin
        real phase;
        phase = 2.0 * PI * frequency * ($realtime - SAMPLE) * 1.0e-12 + theta * PI / 180.0;
        inp = 0.5 + amplitude / 2.0 * $sin(phase);
        inn = 0.5 - amplitude / 2.0 * $sin(phase);
        #(update);
    end

    // reset from time zero, then a start two periods long during calibration
    initial begin
        rst_n = 1'b0;
        #(RELEASE) rst_n = 1'b1;
        #(START - RELEASE) start = 1'b1;
        #(2.0 * PERIOD) start = 1'b0;
    end

    // one line a conversion, then the flag after the last
    int conversions = 0;
    always @(posedge valid) begin
        #(PERIOD / 4);
        $display("%s %0d", cal ? "cal" : q ? "q" : "i", code);
        if (!cal) conversions++;
        if (conversions == 2 * pairs) begin
            $display("flag %0d", flag);
            $finish;
        end
    end

endmodule
