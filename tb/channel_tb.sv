// Self-checking bench of the sequencer inside the channel model
`timescale 1ps / 1fs

// delays computed while running, which Verilator cannot see as nonzero
/* verilator lint_off ZERODLY */

module channel_harness #(
    parameter bit QUIET = 1'b0,
    parameter PROGRAM = "main",
    parameter LABEL = "noisy"
) (
    input logic clk0,
    input logic clk90
);

    localparam real PERIOD = 1.0e12 / 24.0e6;
    localparam real FIRST = 2000.0;
    localparam real VREF = 0.8;
    localparam int  SAMPLES = 8;
    localparam int  FLAG_LIMIT = 22;

    // least spacing of two start edges that both count, as the datasheet states it
    localparam real SPACING = 3.0 * PERIOD + 4000.0;

    // Noise of 0.34 mV rms moves the calibration and each conversion by up to one code,
    // on top of a code of quantisation in each, hence two codes either way.
    localparam real TOLERANCE = 2.0;

    real inp = 0.5, inn = 0.5;
    logic start = 1'b0;
    logic rst_n;
    logic signed [10:0] code;
    logic valid, q, cal, flag, busy;

    // The exact instance has its comparator's noise removed, and an offset of several codes
    // so that calibration has something to take out. The other keeps the model's defaults.
    if (QUIET) begin : model
        channel_model #(.NOISE_MV(0.0), .OFFSET_MV(7.0)) dut (
            .inp, .inn, .vrefcm(VREF), .vref(VREF),
            .clk0, .clk90, .start, .rst_n,
            .code, .valid, .q, .cal, .flag, .busy,
            .vdd(1.8), .vddd(1.8), .vss(0.0)
        );
    end else begin : model
        channel_model dut (
            .inp, .inn, .vrefcm(VREF), .vref(VREF),
            .clk0, .clk90, .start, .rst_n,
            .code, .valid, .q, .cal, .flag, .busy,
            .vdd(1.8), .vddd(1.8), .vss(0.0)
        );
    end

    int failures = 0;
    bit done = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("%s %.3f ns: %s", LABEL, $realtime / 1000.0, message);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real periods(input real span);
        return span / PERIOD;
    endfunction

    // One code is vref C / (Cs + Cp) of plate difference, with C the array's unit and Cs its
    // 512 units (dummy included), so a code counts input / LSB x (1 + Cp/Cs) with the nominal
    // LSB of 2 vref / 1024. We take Cs + Cp and Cp from the model's own tables and parameters.
    function automatic real volts_per_code();
        real array_p, array_n;
        array_p = model.dut.total_p - model.dut.PARASITIC_P_FF;
        array_n = model.dut.total_n - model.dut.PARASITIC_N_FF;
        return VREF / 512.0 * (array_p / model.dut.total_p + array_n / model.dut.total_n) / 2.0;
    endfunction

    task automatic apply(input real volts);
        inp = 0.5 + volts / 2.0;
        inn = 0.5 - volts / 2.0;
    endtask

    task automatic at_period(input real when);
        real target;
        target = FIRST + when * PERIOD;
        if (target > $realtime) #(target - $realtime);
    endtask

    // input of each frame of the next burst
    real plan [SAMPLES];

    task automatic plan_all(input real volts);
        for (int k = 0; k < SAMPLES; k++) plan[k] = volts;
    endtask

    // counts of the present busy window and burst
    int  calibrations = 0;
    int  samples = 0;
    bit  expected_flag = 1'b0;
    real busy_rise_time = -1.0;
    int  calibrations_at_rise = 0;
    int  bursts_at_rise = 0;

    // frames
    int  arm_falls = 0;
    real arm_fall_time = -1.0;
    bit  arm_cut = 1'b0;

    // latest frame, calibration frame and first frame of a burst
    real frame_time = -1.0;
    real calibration_time = -1.0;
    real burst_time = -1.0;
    int  bursts = 0;

    always @(negedge model.dut.arm) begin
        arm_falls++;
        arm_fall_time = $realtime;
        arm_cut = 1'b0;
        if (busy !== 1'b1) fail("arm fell outside an active frame, expected a frame of calibration or of a burst");
        if (magnitude(periods($realtime - FIRST) - $rtoi(periods($realtime - FIRST) + 0.5)) > 1.0e-6)
            fail($sformatf("arm fell at %.4f T, expected it on a rising edge of clk0", periods($realtime - FIRST)));

        if (rst_n === 1'b1) begin
            if (cal === 1'b1) begin
                calibration_time = $realtime;
            end else if (model.dut.control.frame_index == 3'd0) begin
                if (bursts > bursts_at_rise && samples != SAMPLES)
                    fail($sformatf("%0d samples in the burst before this one, expected %0d", samples, SAMPLES));
                if (bursts == bursts_at_rise && calibrations == calibrations_at_rise
                        && magnitude(periods($realtime - busy_rise_time) - 0.5) > 1.0e-6)
                    fail($sformatf("first frame %.4f T after busy rose, expected 0.5 T", periods($realtime - busy_rise_time)));
                bursts++;
                burst_time = $realtime;
                samples = 0;
                expected_flag = 1'b0;
            end else if (magnitude(periods($realtime - frame_time) - 20.0) > 1.0e-6) begin
                fail($sformatf("frame %0d of a burst %.4f T after the frame before, expected 20 T",
                               model.dut.control.frame_index, periods($realtime - frame_time)));
            end
            frame_time = $realtime;
        end
    end

    always @(negedge rst_n) arm_cut = 1'b1;

    always @(posedge model.dut.arm)
        if (rst_n === 1'b1 && !arm_cut && arm_fall_time >= 0.0
                && magnitude(periods($realtime - arm_fall_time) - 7.5) > 1.0e-6)
            fail($sformatf("arm low for %.4f T, expected 7.5 T", periods($realtime - arm_fall_time)));

    // arm, track and calsw in reset and idle, one failure a stretch
    int arm_high_edges = 0;
    bit arm_wrong = 1'b0, switch_wrong = 1'b0;

    always @(posedge clk90 or negedge clk90) begin
        arm_high_edges = model.dut.arm === 1'b1 ? arm_high_edges + 1 : 0;

        if ((rst_n !== 1'b1 || busy === 1'b0) && model.dut.arm !== 1'b1) begin
            if (!arm_wrong)
                fail($sformatf("arm %b with rst_n %b and busy %b, expected high in reset and idle",
                               model.dut.arm, rst_n, busy));
            arm_wrong = 1'b1;
        end else begin
            arm_wrong = 1'b0;
        end

        if (busy === 1'b0 && arm_high_edges > 4 && (model.dut.track !== 1'b0 || model.dut.calsw !== 1'b0)) begin
            if (!switch_wrong)
                fail($sformatf("track %b and calsw %b while idle, expected both low",
                               model.dut.track, model.dut.calsw));
            switch_wrong = 1'b1;
        end else begin
            switch_wrong = 1'b0;
        end
    end

    // calibration frame, from cal's rise half a period before it
    real cal_rise_time = -1.0;

    always @(posedge cal) if (rst_n === 1'b1) begin
        real frame_start, offset_time;
        bit  calsw_late, calsw_early, track_on, cal_wrong;
        cal_rise_time = $realtime;
        frame_start = $realtime + PERIOD / 2.0;
        calsw_late = 1'b0;
        calsw_early = 1'b0;
        track_on = 1'b0;
        cal_wrong = 1'b0;

        // Samples every eighth of a period, 0.05 T after each, clear of the edges
        // and of the model's 0.5 ns aperture.
        for (int step = 0; step < 160; step++) begin
            offset_time = (step / 8.0 + 0.05) * PERIOD;
            #(frame_start + offset_time - $realtime);
            if (rst_n !== 1'b1) break;
            if (step < 64 && model.dut.calsw !== 1'b1 && !calsw_early) begin
                calsw_early = 1'b1;
                fail($sformatf("calsw %b at %.3f T of the calibration frame, expected high before 8 T",
                               model.dut.calsw, periods(offset_time)));
            end
            if (step >= 64 && model.dut.calsw !== 1'b0 && !calsw_late) begin
                calsw_late = 1'b1;
                fail($sformatf("calsw %b at %.3f T of the calibration frame, expected low from 8 T to 20 T",
                               model.dut.calsw, periods(offset_time)));
            end
            if (model.dut.track !== 1'b0 && !track_on) begin
                track_on = 1'b1;
                fail($sformatf("track %b at %.3f T of the calibration frame, expected low",
                               model.dut.track, periods(offset_time)));
            end
            if (cal !== (offset_time < 19.5 * PERIOD) && !cal_wrong) begin
                cal_wrong = 1'b1;
                fail($sformatf("cal %b at %.3f T of the calibration frame, expected high until 19.5 T",
                               cal, periods(offset_time)));
            end
        end
    end

    // start edges, and busy from the release of rst_n
    real start_edges [$];
    real release_time = -1.0;

    always @(posedge start) start_edges.push_back($realtime);

    always @(posedge rst_n) begin
        release_time = $realtime;
        #1.0;
        if (busy !== 1'b1 && rst_n === 1'b1) fail($sformatf("busy %b 1 ps after rst_n rose, expected high", busy));
    end

    function automatic bit start_between(input real from, input real to);
        foreach (start_edges[k])
            if (start_edges[k] > from && start_edges[k] <= to) return 1'b1;
        return 1'b0;
    endfunction

    // conversions
    int  conversions = 0;
    real held [SAMPLES];
    int  codes [SAMPLES];
    bit  flags [SAMPLES];

    always @(negedge model.dut.track)
        if (samples < SAMPLES) held[samples] = inp - inn;

    always @(posedge valid) begin
        real valid_time, expected;
        int  index, change;
        valid_time = $realtime;
        #(PERIOD / 4.0);
        conversions++;

        if (arm_fall_time < 0.0 || magnitude(periods(valid_time - arm_fall_time) - 18.5) > 1.0e-6)
            fail($sformatf("valid at %.4f T of the frame, expected 18.5 T", periods(valid_time - arm_fall_time)));

        if (cal) begin
            calibrations++;
            if (code !== $signed({1'b0, model.dut.control.offset}) - 11'sd512)
                fail($sformatf("calibration code %0d with offset %0d, expected offset - 512",
                               code, model.dut.control.offset));
            expected = -model.dut.OFFSET_MV * 1.0e-3 / volts_per_code();
            if (magnitude(code - expected) > TOLERANCE)
                fail($sformatf("calibration code %0d, expected %.2f within %0.0f", code, expected, TOLERANCE));
        end else if (samples >= SAMPLES) begin
            fail($sformatf("sample %0d of a burst, expected %0d", samples + 1, SAMPLES));
            samples++;
        end else begin
            index = samples;
            samples++;
            codes[index] = int'(code);
            flags[index] = flag;
            expected = held[index] / volts_per_code();

            if (q !== index[0])
                fail($sformatf("q %b on sample %0d, expected %b", q, index, index[0]));
            if (magnitude(code - expected) > TOLERANCE)
                fail($sformatf("code %0d for %.4f V on sample %0d, expected %.2f within %0.0f",
                               code, held[index], index, expected, TOLERANCE));

            // reference flag from the codes themselves
            if (index >= 2) begin
                change = codes[index] - codes[index - 2];
                if (change > FLAG_LIMIT || change < -FLAG_LIMIT) expected_flag = 1'b1;
            end
            if (flag !== expected_flag)
                fail($sformatf("flag %b after sample %0d (codes %0d and %0d), expected %b",
                               flag, index, index >= 2 ? codes[index - 2] : 0, code, expected_flag));

            if (index + 1 < SAMPLES) apply(plan[index + 1]);
        end
    end

    // busy windows
    int  windows = 0;
    bit  window_open = 1'b0;
    bit  window_reset = 1'b0;

    always @(posedge busy) begin
        busy_rise_time = $realtime;
        window_open = 1'b1;
        window_reset = 1'b0;
        samples = 0;
        expected_flag = 1'b0;
        calibrations_at_rise = calibrations;
        bursts_at_rise = bursts;
    end

    always @(negedge rst_n) begin
        window_reset = 1'b1;
        samples = 0;
        expected_flag = 1'b0;
    end

    // A window that opens at the release of rst_n holds the calibration, and any other one at
    // least one burst. busy falls at 19.5 T of the last frame, or at 20.5 T when a start
    // edge between 16.5 T and 17.5 T of that frame was refused and is still being cleared.
    always @(negedge busy) if (window_open) begin
        bit  at_release;
        int  window_calibrations, window_bursts;
        real expected_end;
        window_open = 1'b0;
        windows++;

        if (rst_n === 1'b1 && !window_reset) begin
            at_release = magnitude(periods(busy_rise_time - release_time)) < 1.0e-6;
            window_calibrations = calibrations - calibrations_at_rise;
            window_bursts = bursts - bursts_at_rise;
            if (at_release ? window_calibrations != 1 : window_calibrations != 0 || window_bursts == 0)
                fail($sformatf("busy window with %0d calibrations and %0d bursts, rising %s the release of rst_n",
                               window_calibrations, window_bursts, at_release ? "at" : "after"));
            if (window_bursts > 0 && samples != SAMPLES)
                fail($sformatf("%0d samples in the last burst of a busy window, expected %0d", samples, SAMPLES));

            expected_end = frame_time + (start_between(frame_time + 16.5 * PERIOD, frame_time + 17.5 * PERIOD) ? 20.5 : 19.5) * PERIOD;
            if (magnitude(periods($realtime - expected_end)) > 1.0e-6)
                fail($sformatf("busy fell at %.4f T of the last frame, expected %.1f T",
                               periods($realtime - frame_time), periods(expected_end - frame_time)));
        end
    end

    // waiting
    task automatic wait_window(input int limit, input string what);
        int windows_then;
        windows_then = windows;
        for (int k = 0; k < limit && windows == windows_then; k++) @(posedge clk0);
        if (windows == windows_then) fail($sformatf("no busy window within %0d T of %s", limit, what));
    endtask

    task automatic wait_busy(input int limit, input string what);
        for (int k = 0; k < limit && busy !== 1'b1; k++) @(posedge clk0);
        if (busy !== 1'b1) fail($sformatf("busy low %0d T after %s, expected high", limit, what));
    endtask

    task automatic wait_samples(input int count, input int limit, input string what);
        for (int k = 0; k < limit && samples < count; k++) @(posedge clk0);
        if (samples < count) fail($sformatf("%0d samples within %0d T of %s, expected %0d", samples, limit, what, count));
    endtask

    task automatic expect_quiet(input real span, input string what);
        int windows_then, conversions_then;
        windows_then = windows;
        conversions_then = conversions;
        #(span * PERIOD);
        if (busy !== 1'b0 || windows != windows_then || conversions != conversions_then)
            fail($sformatf("%0d conversions and busy %b in the %.0f T after %s, expected none",
                           conversions - conversions_then, busy, span, what));
    endtask

    // One burst from a start pulse of the given width, placed at an offset from clk0's falling
    // edge (negative offsets count back from it, within the period). busy must rise 1 T to 2 T
    // after the pulse's rising edge, and the burst's first frame begin 1.5 T to 2.5 T after it.
    task automatic burst(input real offset, input real width, input string what);
        real pulse_time;
        int  bursts_then;
        apply(plan[0]);
        if (offset < 0.0) begin
            @(posedge clk0);
            #(PERIOD / 2.0 + offset);
        end else begin
            @(negedge clk0);
            #(offset);
        end
        bursts_then = bursts;
        pulse_time = $realtime;
        pulse(width);

        wait_window(200, what);
        if (bursts != bursts_then + 1)
            fail($sformatf("%0d bursts after %s, expected 1", bursts - bursts_then, what));
        else if (burst_time - pulse_time < 1.5 * PERIOD - 1.0 || burst_time - pulse_time > 2.5 * PERIOD + 1.0)
            fail($sformatf("first frame %.3f T after %s, expected 1.5 T to 2.5 T", periods(burst_time - pulse_time), what));
        if (busy_rise_time - pulse_time < PERIOD - 1.0 || busy_rise_time - pulse_time > 2.0 * PERIOD + 1.0)
            fail($sformatf("busy rose %.3f T after %s, expected 1 T to 2 T", periods(busy_rise_time - pulse_time), what));
        expect_quiet(40.0, what);
    endtask

    task automatic pulse(input real width);
        start = 1'b1;
        #(width);
        start = 1'b0;
    endtask

    task automatic at_time(input real target);
        if (target > $realtime) #(target - $realtime);
    endtask

    // reset from time zero with an edge, released at 0.3 T as in the channel benches
    task automatic power_up();
        apply(0.0);
        rst_n = 1'b0;
        at_period(0.3);
        rst_n = 1'b1;
    endtask

    // DC codes, start timing, starts in calibration and in a burst, reset in a burst,
    // short starts over the period, and a late burst
    task automatic main_program();
        real offsets [12];
        int  windows_then;

        power_up();

        // Starts during calibration (3 T to 23 T) are held, and one burst follows it. The channel
        // benches pulse start for 2 T at 10 T and expect that burst's first frame at 23 T.
        plan = '{0.0, 0.3, -0.3, 0.6, -0.6, 0.0, 0.3, -0.6};
        apply(plan[0]);
        at_period(5.3);
        pulse(5000.0);
        at_period(10.0);
        pulse(2.0 * PERIOD);
        at_period(15.6);
        pulse(5000.0);
        wait_window(240, "reset release");
        if (calibrations != 1) fail($sformatf("%0d calibrations after reset, expected 1", calibrations));
        if (magnitude(periods(calibration_time - FIRST) - 3.0) > 1.0e-6)
            fail($sformatf("calibration frame at %.4f T, expected 3 T", periods(calibration_time - FIRST)));
        if (bursts != 1 || magnitude(periods(burst_time - FIRST) - 23.0) > 1.0e-6)
            fail($sformatf("%0d bursts, the last at %.4f T, expected one at 23 T", bursts, periods(burst_time - FIRST)));
        expect_quiet(40.0, "the burst of DC levels");
        if (flag !== 1'b1) fail("flag low after the burst of DC levels, expected it held high");

        // starts during a burst: in its third frame and in its last
        plan_all(0.3);
        fork
            burst(-10000.0, 5000.0, "a 5 ns start with starts during the burst");
            begin
                @(posedge start);
                wait_busy(4, "the 5 ns start");
                wait_samples(2, 100, "the 5 ns start");
                #(3.55 * PERIOD);
                start = 1'b1;
                #5000.0;
                start = 1'b0;
                wait_samples(7, 140, "the 5 ns start");
                #(11.0 * PERIOD);
                start = 1'b1;
                #5000.0;
                start = 1'b0;
            end
        join

        // reset 5 T into the fourth frame, while the plates track
        plan_all(-0.3);
        apply(plan[0]);
        @(negedge clk0);
        start = 1'b1;
        #5000.0;
        start = 1'b0;
        wait_busy(4, "the start before reset");
        wait_samples(3, 100, "the start before reset");
        #(6.3 * PERIOD);
        rst_n = 1'b0;
        #(PERIOD / 4.0);
        if (model.dut.arm !== 1'b1 || busy !== 1'b0 || valid !== 1'b0 || cal !== 1'b0 || flag !== 1'b0)
            fail($sformatf("arm %b busy %b valid %b cal %b flag %b in reset, expected arm high and the rest low",
                           model.dut.arm, busy, valid, cal, flag));
        if (model.dut.control.offset !== 10'd512)
            fail($sformatf("offset %0d in reset, expected 512", model.dut.control.offset));
        #(1.05 * PERIOD);
        rst_n = 1'b1;
        begin : recalibration
            real release_time;
            int  calibrations_then;
            release_time = $realtime;
            calibrations_then = calibrations;
            wait_window(40, "reset release in a burst");
            if (cal_rise_time - release_time < 2.0 * PERIOD || cal_rise_time - release_time > 3.0 * PERIOD)
                fail($sformatf("cal rose %.3f T after reset release, expected 2 T to 3 T",
                               periods(cal_rise_time - release_time)));
            if (calibrations != calibrations_then + 1)
                fail($sformatf("%0d calibrations after reset in a burst, expected 1", calibrations - calibrations_then));
        end
        expect_quiet(60.0, "the calibration after reset in a burst");

        // 5 ns starts over the period, as offsets from clk0's falling edge
        offsets = '{-PERIOD / 2.0, -15833.0, -10000.0, -5000.0, -2500.0, -100.0,
                    0.0, 100.0, 2500.0, 7000.0, 12000.0, PERIOD / 2.0 - 5000.0};
        foreach (offsets[k]) begin
            plan_all(k[0] ? 0.45 : -0.45);
            burst(offsets[k], 5000.0, $sformatf("a 5 ns start %.1f ns from clk0's falling edge", offsets[k] / 1000.0));
        end

        // a burst 50 us after the last, its input moved while idle
        apply(-0.6);
        #25.0e6;
        plan_all(0.6);
        apply(plan[0]);
        #25.0e6;
        burst(-20000.0, 5000.0, "a start 50 us after the last burst");
        for (int k = 0; k < 2; k++)
            if (magnitude(codes[k] - 0.6 / volts_per_code()) > TOLERANCE)
                fail($sformatf("code %0d in the first pair of the late burst, expected %.2f within %0.0f",
                               codes[k], 0.6 / volts_per_code(), TOLERANCE));

        // start held through a whole burst and beyond: still one burst
        plan_all(-0.15);
        apply(plan[0]);
        @(negedge clk0);
        #7000.0;
        windows_then = windows;
        start = 1'b1;
        #(250.0 * PERIOD);
        start = 1'b0;
        if (windows != windows_then + 1)
            fail($sformatf("%0d busy windows while start was held for 250 T, expected 1", windows - windows_then));
        expect_quiet(40.0, "a start held for 250 T");
    endtask

    // Flag threshold on exact codes. The levels sit half a code above a code's lower edge
    // (the comparator's offset included), so each differs from the base by an exact number
    // of codes.
    task automatic exact_program();
        real unit, base;
        power_up();
        wait_window(40, "reset release");
        unit = volts_per_code();
        base = model.dut.OFFSET_MV * 1.0e-3 + 100.5 * unit;

        // 22 codes up on I, then 22 down on Q: flag stays low
        plan = '{base, base, base + 22.0 * unit, base, base + 22.0 * unit, base - 22.0 * unit,
                 base + 22.0 * unit, base - 22.0 * unit};
        burst(3000.0, 5000.0, "the start of the 22-code burst");
        if (codes[2] - codes[0] != 22 || codes[5] - codes[3] != -22)
            fail($sformatf("differences %0d and %0d, expected exactly 22 and -22",
                           codes[2] - codes[0], codes[5] - codes[3]));
        if (flag !== 1'b0) fail("flag high after differences of 22 codes, expected low");

        // 23 codes up on I in the second pair: flag rises with that sample
        plan = '{base, base, base + 23.0 * unit, base, base + 23.0 * unit, base,
                 base + 23.0 * unit, base};
        burst(3000.0, 5000.0, "the start of the 23-code burst");
        if (codes[2] - codes[0] != 23)
            fail($sformatf("difference %0d, expected exactly 23", codes[2] - codes[0]));
        if (flags[1] !== 1'b0 || flags[2] !== 1'b1)
            fail($sformatf("flag %b before and %b after the sample 23 codes up, expected 0 and 1",
                           flags[1], flags[2]));
        if (flag !== 1'b1) fail("flag low after the 23-code burst, expected it held high");

        // the next burst clears it, then 23 codes down on Q in the last pair raise it again
        plan_all(base);
        plan[7] = base - 23.0 * unit;
        burst(3000.0, 5000.0, "the start after the 23-code burst");
        if (codes[7] - codes[5] != -23)
            fail($sformatf("difference %0d, expected exactly -23", codes[7] - codes[5]));
        if (flags[0] !== 1'b0)
            fail("flag high on the first sample after a flagged burst, expected it cleared");
        if (flags[6] !== 1'b0 || flags[7] !== 1'b1)
            fail($sformatf("flag %b before and %b after the sample 23 codes down, expected 0 and 1",
                           flags[6], flags[7]));
    endtask

    // Reset for two periods, released 0.3 T after a rising edge of clk0
    task automatic reset_again();
        @(posedge clk0);
        rst_n = 1'b0;
        #(2.3 * PERIOD);
        rst_n = 1'b1;
    endtask

    // after a reset, the calibration frame's start
    task automatic wait_calibration(output real frame);
        @(negedge model.dut.arm);
        frame = $realtime;
        if (cal !== 1'b1) fail("a frame began after the release of rst_n, expected calibration first");
    endtask

    // Starts at two times of the calibration frame (the second left out when negative), then one
    // burst that begins at the given time of that frame
    task automatic calibration_starts(input real first, input real second, input real expected, input string what);
        real frame;
        int  bursts_then;
        reset_again();
        bursts_then = bursts;
        wait_calibration(frame);
        at_time(frame + first);
        pulse(5000.0);
        if (second >= 0.0) begin
            at_time(frame + second);
            pulse(5000.0);
        end
        at_time(frame + 200.0 * PERIOD);
        if (bursts != bursts_then + 1)
            fail($sformatf("%0d bursts after %s, expected 1", bursts - bursts_then, what));
        else if (magnitude(periods(burst_time - frame) - expected) > 1.0e-6)
            fail($sformatf("burst at %.4f T of the calibration frame after %s, expected %.1f T",
                           periods(burst_time - frame), what, expected));
        expect_quiet(40.0, what);
    endtask

    // A burst from idle, a start at the given time of its last frame and a second one after that
    // first edge (left out when negative), then the number of bursts after the first
    task automatic last_frame_starts(input real first, input real second, input int expected, input string what);
        real last, second_time;
        int  bursts_then;
        @(negedge clk0);
        #3000.0;
        bursts_then = bursts;
        pulse(5000.0);
        wait (bursts == bursts_then + 1);
        last = burst_time + 140.0 * PERIOD;
        at_time(last + first);
        pulse(5000.0);
        if (second >= 0.0) begin
            second_time = last + first + second;
            at_time(second_time);
            pulse(5000.0);
        end
        at_time(last + 200.0 * PERIOD);
        if (bursts != bursts_then + 1 + expected)
            fail($sformatf("%0d bursts after %s, expected %0d", bursts - bursts_then - 1, what, expected));
        else if (expected > 0 && second >= 0.0 && (burst_time - second_time < 1.5 * PERIOD - 1.0
                                                    || burst_time - second_time > 2.5 * PERIOD + 1.0))
            fail($sformatf("burst %.3f T after the second start of %s, expected 1.5 T to 2.5 T",
                           periods(burst_time - second_time), what));
        else if (expected > 0 && second < 0.0 && magnitude(periods(burst_time - last) - 20.0) > 1.0e-6)
            fail($sformatf("next burst at %.4f T of the last frame after %s, expected 20 T",
                           periods(burst_time - last), what));
        expect_quiet(40.0, what);
    endtask

    // starts around the release of rst_n, in calibration and at the end of a burst
    task automatic starts_program();
        real frame;
        int  bursts_then;

        // a start 1 ns before the release is lost in reset, and calibration runs alone
        apply(0.0);
        rst_n = 1'b0;
        at_time(FIRST + 0.3 * PERIOD - 1000.0);
        fork
            pulse(5000.0);
            begin
                #1000.0;
                rst_n = 1'b1;
            end
        join
        wait_window(40, "a start 1 ns before the release of rst_n");
        if (calibrations != 1 || bursts != 0)
            fail($sformatf("%0d calibrations and %0d bursts after a start in reset, expected 1 and none",
                           calibrations, bursts));
        expect_quiet(40.0, "a start 1 ns before the release of rst_n");

        // a start 1 ns after the release is held, and its burst follows calibration
        reset_again();
        #1000.0;
        bursts_then = bursts;
        pulse(5000.0);
        wait_calibration(frame);
        wait_window(240, "a start 1 ns after the release of rst_n");
        if (bursts != bursts_then + 1 || magnitude(periods(burst_time - frame) - 20.0) > 1.0e-6)
            fail($sformatf("%0d bursts, the last at %.4f T of the calibration frame, after a start 1 ns after the release, expected one at 20 T",
                           bursts - bursts_then, periods(burst_time - frame)));
        expect_quiet(40.0, "a start 1 ns after the release of rst_n");

        // Starts up to 18.5 T of the calibration frame run their burst straight after it, at 20 T,
        // and later ones 1.5 T to 2.5 T after their edge.
        calibration_starts(16.5 * PERIOD + 100.0, -1.0, 20.0, "a start at 16.5 T of calibration");
        calibration_starts(17.0 * PERIOD, -1.0, 20.0, "a start at 17 T of calibration");
        calibration_starts(17.5 * PERIOD - 100.0, -1.0, 20.0, "a start at 17.5 T of calibration");
        calibration_starts(18.5 * PERIOD - 100.0, -1.0, 20.0, "a start at 18.5 T of calibration");
        calibration_starts(18.5 * PERIOD + 100.0, -1.0, 21.0, "a start just after 18.5 T of calibration");
        calibration_starts(16.6 * PERIOD, 19.0 * PERIOD, 20.0, "starts at 16.6 T and 19 T of calibration");
        calibration_starts(19.0 * PERIOD, -1.0, 21.0, "a start at 19 T of calibration");

        // A start up to 17.5 T of a burst's last frame is refused, and a later one runs the next
        // burst straight after it. Two edges closer than the least spacing merge, so a second
        // start inside it after a refused one is lost, and one at the spacing runs a burst.
        last_frame_starts(16.5 * PERIOD + 100.0, -1.0, 0, "a start at 16.5 T of a burst's last frame");
        last_frame_starts(17.5 * PERIOD + 100.0, -1.0, 1, "a start just after 17.5 T of a burst's last frame");
        last_frame_starts(16.5 * PERIOD + 100.0, 3.0 * PERIOD - 500.0, 0, "a refused start and one 0.5 ns inside 3 T");
        last_frame_starts(16.5 * PERIOD + 100.0, SPACING, 1, "a refused start and one at the least spacing");
        last_frame_starts(16.5 * PERIOD + 100.0, 4.0 * PERIOD, 1, "a refused start and one 0.1 ns after busy fell");
        last_frame_starts(16.5 * PERIOD + 100.0, 4.5 * PERIOD - 100.0, 1, "a refused start and one half a period after busy fell");
    endtask

    initial begin
        if (PROGRAM == "exact")       exact_program();
        else if (PROGRAM == "starts") starts_program();
        else                          main_program();
        done = 1'b1;
    end

endmodule


module channel_tb;

    localparam real PERIOD = 1.0e12 / 24.0e6;
    localparam real FIRST = 2000.0;
    localparam real LIMIT_US = 1000.0;

    logic clk0, clk90;

    bench_clocks clocks (.clk0, .clk90);

    channel_harness #(.QUIET(1'b0), .PROGRAM("main"), .LABEL("noisy")) noisy (.clk0, .clk90);
    channel_harness #(.QUIET(1'b1), .PROGRAM("exact"), .LABEL("exact")) exact (.clk0, .clk90);
    channel_harness #(.QUIET(1'b0), .PROGRAM("starts"), .LABEL("starts")) starts (.clk0, .clk90);

    initial begin
        int stuck;
        stuck = 0;
        while (!(noisy.done && exact.done && starts.done) && $realtime < LIMIT_US * 1.0e6) #1.0e6;
        if (!(noisy.done && exact.done && starts.done)) begin
            stuck = 1;
            $display("bench %.3f ns: programs unfinished, expected all three done by %.0f us", $realtime / 1000.0, LIMIT_US);
        end
        $display("failures = %0d", noisy.failures + exact.failures + starts.failures + stuck);
        $finish;
    end

endmodule
