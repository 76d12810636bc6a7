// Unknown outputs of the channel model from power-up reset to the end of a burst (Icarus only)
`timescale 1ps / 1fs

module reset_check #(
    parameter LABEL = "edge"
) (
    input logic clk0,
    input logic clk90,
    input logic rst_n,
    input logic start
);

    localparam real PERIOD = 1.0e12 / 24.0e6;
    localparam real FIRST = 2000.0;
    localparam real END = 240.0;

    logic signed [10:0] code;
    logic valid, q, cal, flag, busy;

    channel_model dut (
        .inp(0.6), .inn(0.4), .vrefcm(0.8), .vref(0.8),
        .clk0, .clk90, .start, .rst_n,
        .code, .valid, .q, .cal, .flag, .busy,
        .vdd(1.8), .vddd(1.8), .vss(0.0)
    );

    int failures = 0;
    int conversions = 0;
    bit finished = 1'b0;

    task automatic check(input string name, input bit unknown, input string value);
        if (unknown) begin
            failures++;
            $display("reset %s %.3f ns: %s %s, expected no x or z", LABEL, $realtime / 1000.0, name, value);
        end
    endtask

    task automatic check_all();
        check("code", $isunknown(code), $sformatf("%b", code));
        check("valid", $isunknown(valid), $sformatf("%b", valid));
        check("q", $isunknown(q), $sformatf("%b", q));
        check("cal", $isunknown(cal), $sformatf("%b", cal));
        check("flag", $isunknown(flag), $sformatf("%b", flag));
        check("busy", $isunknown(busy), $sformatf("%b", busy));
    endtask

    // once reset has acted, then at every clock edge until the burst ends
    initial begin
        #1.0;
        check_all();
    end

    always @(posedge clk0 or negedge clk0 or posedge clk90 or negedge clk90)
        if (!finished) check_all();

    always @(posedge valid) conversions++;

    // calibration, then the burst's eight samples
    always @(negedge busy)
        if (conversions == 9) finished = 1'b1;

    initial begin
        #(FIRST + END * PERIOD);
        if (!finished) begin
            failures++;
            $display("reset %s %.3f ns: %0d conversions and no end of a burst, expected calibration and eight samples",
                     LABEL, $realtime / 1000.0, conversions);
        end
    end

endmodule


module reset_tb;

    localparam real PERIOD = 1.0e12 / 24.0e6;
    localparam real FIRST = 2000.0;
    localparam real END = 240.0;

    logic clk0, clk90;
    logic start = 1'b0;

    bench_clocks clocks (.clk0, .clk90);

    // rst_n goes from x to 0 at time zero, so the asynchronous clears see an edge
    logic rst_edge;
    initial rst_edge = 1'b0;

    // Declared low, rst_level makes no edge at time zero, and its release at 0.3 T comes before
    // clk0's first falling edge, so the clears never see it low on an edge of their own.
    logic rst_level = 1'b0;

    initial begin
        #(FIRST + 0.3 * PERIOD);
        rst_edge = 1'b1;
        rst_level = 1'b1;
    end

    // a start in calibration, as in the channel benches
    initial begin
        #(FIRST + 10.0 * PERIOD);
        start = 1'b1;
        #(2.0 * PERIOD);
        start = 1'b0;
    end

    reset_check #(.LABEL("edge")) edge_reset (.clk0, .clk90, .rst_n(rst_edge), .start);
    reset_check #(.LABEL("level")) level_reset (.clk0, .clk90, .rst_n(rst_level), .start);

    initial begin
        #(FIRST + END * PERIOD + 1.0);
        $display("failures = %0d", edge_reset.failures + level_reset.failures);
        $finish;
    end

endmodule
