// Real-number model of the sampler channel, around the same sequencer as the
// transistor-level channel. The plates follow the differential input through a
// first-order filter while track (or, in calibration, calsw) is high, and keep
// their charge on the array and the top-plate parasitic once it falls. Each
// bottom plate pulled to vss moves its side by vref times that capacitor over
// the side's total, and the comparator adds its offset and noise to the
// plate difference. The offset follows the plates' common mode, which falls
// with every capacitor switched. The defaults are the typical corner's.
`timescale 1ps / 1fs

module channel_model #(
    // input time constant: source, switch, array and pull-ups
    parameter real TAU_NS = 1.02,

    // delay from the clock's rising edge to the instant that the plates stop following
    parameter real APERTURE_NS = 0.50,

    // top-plate parasitic of each side
    parameter real PARASITIC_P_FF = 28.1,
    parameter real PARASITIC_N_FF = 28.1,

    // comparator: plate difference at which it flips with the plates at 0.5 V, the change
    // of that threshold at a plate common mode of 0.3, 0.2 and 0.1 V, and its rms input
    // noise (an estimate from .noise, since the transient has no device noise)
    parameter real OFFSET_MV = 0.0,
    parameter real SHIFT_300_MV = 0.0,
    parameter real SHIFT_200_MV = 0.0,
    parameter real SHIFT_100_MV = 0.0,
    parameter real NOISE_MV = 0.36,
    parameter int  SEED = 1,

    // capacitors of the P side, MSB first, then the dummy
    parameter real P8_FF = 256 * 2.645,
    parameter real P7_FF = 128 * 2.645,
    parameter real P6_FF = 64 * 2.645,
    parameter real P5_FF = 32 * 2.645,
    parameter real P4_FF = 16 * 2.645,
    parameter real P3_FF = 8 * 2.645,
    parameter real P2_FF = 4 * 2.645,
    parameter real P1_FF = 2 * 2.645,
    parameter real P0_FF = 2.645,
    parameter real PD_FF = 2.645,

    // capacitors of the N side
    parameter real N8_FF = 256 * 2.645,
    parameter real N7_FF = 128 * 2.645,
    parameter real N6_FF = 64 * 2.645,
    parameter real N5_FF = 32 * 2.645,
    parameter real N4_FF = 16 * 2.645,
    parameter real N3_FF = 8 * 2.645,
    parameter real N2_FF = 4 * 2.645,
    parameter real N1_FF = 2 * 2.645,
    parameter real N0_FF = 2.645,
    parameter real ND_FF = 2.645
) (
    input  real               inp,
    input  real               inn,
    // sets the plates' common mode in calibration (cmgen's divider, 5/8)
    input  real               vrefcm,
    input  real               vref,
    input  logic              clk0,
    input  logic              clk90,
    input  logic              start,
    input  logic              rst_n,
    output logic signed [10:0] code,
    output logic              valid,
    output logic              q,
    output logic              cal,
    output logic              flag,
    output logic              busy,
    input  real               vdd,
    input  real               vddd,
    input  real               vss
);

    // capacitor tables
    real capacitor_p [9];
    real capacitor_n [9];
    real total_p, total_n;

    initial begin
        capacitor_p = '{P0_FF, P1_FF, P2_FF, P3_FF, P4_FF, P5_FF, P6_FF, P7_FF, P8_FF};
        capacitor_n = '{N0_FF, N1_FF, N2_FF, N3_FF, N4_FF, N5_FF, N6_FF, N7_FF, N8_FF};
        total_p = PD_FF + PARASITIC_P_FF;
        total_n = ND_FF + PARASITIC_N_FF;
        for (int k = 0; k < 9; k++) begin
            total_p += capacitor_p[k];
            total_n += capacitor_n[k];
        end
    end

    // sequencer
    logic [8:0] dacp, dacn;
    logic       arm, phase, compen;
    logic       decision = 1'b0;

    sequencer control (
        .clk(clk0), .rst_n, .start, .decision,
        .dacp, .dacn, .arm, .phase, .cal, .compen,
        .code, .valid, .q, .flag, .busy
    );

    // clkgate: a flop a clock, cleared while arm is low, and the phase latched while arm is low
    logic done0 = 1'b1, done90 = 1'b1;
    logic chosen = 1'b0;
    logic compen_held = 1'b0;

    logic clock0, clock90;
    assign #(APERTURE_NS * 1.0e3) clock0 = clk0;
    assign #(APERTURE_NS * 1.0e3) clock90 = clk90;

    always @(posedge clock0 or negedge arm)
        if (!arm) done0 <= 1'b0;
        else      done0 <= 1'b1;

    always @(posedge clock90 or negedge arm)
        if (!arm) done90 <= 1'b0;
        else      done90 <= 1'b1;

    always_latch if (!arm) chosen = phase;
    always_latch if (!clk0) compen_held = compen;

    wire done = chosen ? done90 : done0;
    wire track = !done && !cal;
    wire calsw = !done && cal;
    wire clkc = clk0 && compen_held;

    // Plates, as their difference and common mode without the DAC's steps. The
    // input is taken as constant between its events, so the filter's step is
    // exact for any input that the testbench updates often enough.
    real plate = 0.0;
    real common = 0.5;
    real source = 0.0;
    real source_common = 0.5;
    real since = 0.0;
    logic following = 1'b0;

    always @(inp, inn, vrefcm, track, calsw) begin
        real decay;
        decay = $exp(-($realtime - since) / (TAU_NS * 1.0e3));
        if (following) begin
            plate = source + (plate - source) * decay;
            common = source_common + (common - source_common) * decay;
        end
        if (calsw) begin
            plate = 0.0;
            common = 0.625 * vrefcm;
        end
        since = $realtime;
        source = inp - inn;
        source_common = 0.5 * (inp + inn);
        following = track;
    end

    // shares of each side's array that the DAC has pulled to vss, taken once a decision
    real share_p = 0.0, share_n = 0.0;

    task automatic update_shares();
        real step_p = 0.0, step_n = 0.0;
        for (int k = 0; k < 9; k++) begin
            if (dacp[k]) step_p += capacitor_p[k];
            if (dacn[k]) step_n += capacitor_n[k];
        end
        share_p = step_p / total_p;
        share_n = step_n / total_n;
    endtask

    // Plate difference with the bottom plates that the DAC has pulled to vss. While the
    // switch is still closed (a sampling clock that never came) the plates follow the input,
    // and each DAC step dies away within a few time constants, long before the next decision.
    function automatic real difference();
        if (following)
            return source + (plate - source) * $exp(-($realtime - since) / (TAU_NS * 1.0e3));
        return plate - vref * (share_p - share_n);
    endfunction

    // Threshold in volts at the plates' present common mode, linear between the
    // measured common modes and held beyond the ends.
    function automatic real threshold();
        real level, shift;
        level = following ? source_common : common - 0.5 * vref * (share_p + share_n);
        if (level >= 0.5)
            shift = 0.0;
        else if (level >= 0.3)
            shift = SHIFT_300_MV * (0.5 - level) / 0.2;
        else if (level >= 0.2)
            shift = SHIFT_300_MV + (SHIFT_200_MV - SHIFT_300_MV) * (0.3 - level) / 0.1;
        else if (level >= 0.1)
            shift = SHIFT_200_MV + (SHIFT_100_MV - SHIFT_200_MV) * (0.2 - level) / 0.1;
        else
            shift = SHIFT_100_MV;
        return (OFFSET_MV + shift) * 1.0e-3;
    endfunction

    // comparator, deciding on clkc's rising edge and holding until the next one
    int  noise_seed = SEED;
    real noise_v;
    wire powered = (vdd - vss) > 1.5 && (vddd - vss) > 1.5;

    always @(posedge clkc) begin
        noise_v = NOISE_MV * 1.0e-3 * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        update_shares();
        decision <= powered ? (difference() - threshold() + noise_v > 0.0) : 1'bx;
    end

endmodule
