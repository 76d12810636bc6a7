// Sequencer of the synchronous sampler. A frame of 20 periods of clk0 holds one
// sample: tracking until the sampling edge at 8 T, ten SAR decisions read on the
// falling edges from 9.5 T to 18.5 T with monotonic switching, and the corrected
// code with valid at 18.5 T. After reset one calibration frame converts the common
// mode and keeps its code as the offset. Frames then run only on demand: a start
// edge, synchronised on two falling edges, begins a burst of four I/Q pairs on the
// next rising edge, and the burst's codes are compared pair to pair for the flag.

module sequencer #(
    parameter int FRAME = 20,
    parameter int PAIRS = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              decision,
    output logic [8:0]        dacp,
    output logic [8:0]        dacn,
    output logic              arm,
    output logic              phase,
    output logic              cal,
    output logic              compen,
    output logic signed [10:0] code,
    output logic              valid,
    output logic              q,
    output logic              flag,
    output logic              busy
);

    localparam int LAST_TRACK = 7;
    localparam int FIRST_DECISION = 9;
    localparam int LAST_DECISION = FIRST_DECISION + 9;

    // A reset declared low from time zero makes no falling edge, and the clears below act
    // on edges, so event simulators would leave every register unknown. There we hold the
    // internal reset high until every process waits, then hand it rst_n's level. Synthesis
    // and Verilator (which starts from zeros) take rst_n as it is.
`ifdef SYNTHESIS
    wire reset_n = rst_n;
`elsif VERILATOR
    wire reset_n = rst_n;
`else
    logic powered = 1'b0;
    initial #0 powered = 1'b1;
    wire reset_n = powered ? rst_n : 1'b1;
`endif

    // reset release, synchronised to the falling edge
    logic [1:0] reset_sync;
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) reset_sync <= '0;
        else          reset_sync <= {reset_sync[0], 1'b1};
    wire run_n = reset_sync[1];

    // Start capture. A pulse may be shorter than a period, so its rising edge sets a flop
    // clocked by start itself, and two falling edges synchronise it. The request lasts one
    // period, during which the start is taken, held or refused and the capture is held
    // clear. A later edge is captured afresh, and an earlier one merges with the first.
    // The clear ends on a falling edge, so an edge that meets it can leave captured
    // metastable for a whole period before start_sync samples it.
    logic       captured;
    logic [2:0] start_sync;
    wire        request = start_sync[1] & ~start_sync[2];
    wire        capture_clear_n = reset_n & ~request;

    always_ff @(posedge start or negedge capture_clear_n)
        if (!capture_clear_n) captured <= 1'b0;
        else                  captured <= 1'b1;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) start_sync <= '0;
        else        start_sync <= {start_sync[1:0], captured};

    // frame kind and period within the frame
    typedef enum logic [1:0] {IDLE, CALIBRATE, SAMPLE} kind_t;
    kind_t      kind;
    logic [4:0] tick;
    logic       calibrated;
    logic       pending;
    logic [2:0] frame_index;
    logic       follow;
    logic       open;
    logic [9:0] offset;

    wire [4:0] period = (tick == 5'(FRAME - 1)) ? '0 : tick + 5'd1;
    wire running = kind != IDLE;
    wire frame_end = running && period == 5'(FRAME - 1);
    wire burst_on = kind == SAMPLE;
    wire last_frame = frame_index == 3'(2 * PAIRS - 1);
    wire launched = !running && open;
    wire follows = (kind == CALIBRATE) ? pending || request : burst_on && !last_frame;
    wire burst_begins = launched || (frame_end && kind == CALIBRATE && follows);

    // A frame that follows another is decided on the falling edge before it (follow). A
    // start taken while idle begins its frame from the rising edge (open), and the falling
    // edge after it makes the frame a burst's first.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            kind <= IDLE;
            tick <= 5'(FRAME - 1);
            calibrated <= 1'b0;
            pending <= 1'b0;
            frame_index <= '0;
            follow <= 1'b0;
        end else begin
            follow <= 1'b0;
            if (running)       tick <= period;
            else if (launched) tick <= '0;

            if (!running && !calibrated) begin
                kind <= CALIBRATE;
                follow <= 1'b1;
            end else if (launched) begin
                kind <= SAMPLE;
                frame_index <= '0;
            end else if (frame_end) begin
                if (follows) begin
                    kind <= SAMPLE;
                    frame_index <= burst_on ? frame_index + 3'd1 : '0;
                    follow <= 1'b1;
                end else begin
                    kind <= IDLE;
                    frame_index <= '0;
                end
                if (kind == CALIBRATE) calibrated <= 1'b1;
            end

            // a start during calibration is held for the frame after it
            if (kind == CALIBRATE) pending <= !frame_end && (pending || request);
        end

    assign cal = kind == CALIBRATE;
    assign phase = burst_on && frame_index[0];
    assign busy = rst_n && (!calibrated || running || start_sync[1]);

    // arm is low from the frame's first rising edge to 7.5 T. open starts the window on a
    // rising edge and window ends it on a falling one, so each edge of arm comes from one
    // register alone. window is high while idle and clears to low, so that a reset in any
    // part of the frame can only raise arm.
    logic window;
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) open <= 1'b0;
        else        open <= follow || (!running && calibrated && request) || (open && tick != 5'(LAST_TRACK));

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) window <= 1'b0;
        else        window <= !running || period < 5'(LAST_TRACK) || period == 5'(FRAME - 1);

    assign arm = !(open && window);

    // successive approximation, one decision a falling edge
    logic [9:1] bits;
    wire  [4:0] step = period - 5'(FIRST_DECISION);
    wire        deciding = running && period >= 5'(FIRST_DECISION) && period <= 5'(LAST_DECISION);
    wire  [9:0] raw = {bits[9:1], decision};

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            bits <= '0;
            dacp <= '0;
            dacn <= '0;
            compen <= 1'b0;
        end else begin
            compen <= running && period >= 5'(FIRST_DECISION - 1) && period < 5'(LAST_DECISION);
            if (deciding) begin
                if (period != 5'(LAST_DECISION)) begin
                    bits[9 - step] <= decision;
                    if (decision) dacp[8 - step] <= 1'b1;
                    else          dacn[8 - step] <= 1'b1;
                end else begin
                    dacp <= '0;
                    dacn <= '0;
                end
            end
            if (frame_end) bits <= '0;
        end

    // offset, code and the instability check
    logic signed [10:0] previous [2];
    logic signed [10:0] corrected, corrected_low, corrected_high;
    logic signed [11:0] change, change_low, change_high;
    logic               compare;

    // The last decision may come 14 ns after the rising edge and is read on the falling one,
    // so the code and its difference are formed for both of its values ahead of it, and the
    // decision only picks one. A subtraction after it missed the half period at the slow corner.
    assign corrected_low = $signed({1'b0, bits[9:1], 1'b0}) - $signed({1'b0, offset});
    assign corrected_high = corrected_low + 11'sd1;
    assign change_low = 12'(corrected_low) - 12'(previous[phase]);
    assign change_high = change_low + 12'sd1;
    assign corrected = decision ? corrected_high : corrected_low;
    assign change = decision ? change_high : change_low;
    assign compare = burst_on && frame_index[2:1] != 2'd0;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            offset <= 10'd512;
            code <= '0;
            valid <= 1'b0;
            q <= 1'b0;
            flag <= 1'b0;
            previous[0] <= '0;
            previous[1] <= '0;
        end else begin
            valid <= 1'b0;
            if (burst_begins) flag <= 1'b0;
            if (running && period == 5'(LAST_DECISION)) begin
                valid <= 1'b1;
                q <= phase;
                if (kind == CALIBRATE) begin
                    offset <= raw;
                    code <= $signed({1'b0, raw}) - 11'sd512;
                end else begin
                    code <= corrected;
                    previous[phase] <= corrected;
                    if (compare && (change > 12'sd22 || change < -12'sd22)) flag <= 1'b1;
                end
            end
        end

endmodule
