// Poiram control testbench

`timescale 1ns / 1ps

module ctrl_tb;

    parameter int LATENCY = 5;

    localparam realtime PERIOD = 10.0;
    localparam int FRAME = 1088;
    localparam int RECOVERY = 1024;

    logic       clk;
    logic       rst_n;
    logic       servo_init;
    logic       comp;
    logic       rst, src_en, trk, samp, sbot, xfer, srst, valid;
    logic [9:0] code;

    int failures = 0;
    int unknown_outputs = 0;

    poiram_ctrl #(.LATENCY(LATENCY)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .servo_init (servo_init),
        .comp       (comp),
        .rst        (rst),
        .src_en     (src_en),
        .trk        (trk),
        .samp       (samp),
        .sbot       (sbot),
        .xfer       (xfer),
        .srst       (srst),
        .code       (code),
        .valid      (valid)
    );

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("ctrl_tb: FAIL at %0.1f ns: %s", $realtime, what);
        else if (failures == 41)
            $display("ctrl_tb: further failures are counted but not printed");
    endtask

    // Run the clock
    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Model the ramp and the comparator
    // The ramp is held at VRB while rst is high, and level is the held input in LSB
    // above VRB. The latch decides on every edge, and any latency beyond the latch
    // and the two synchroniser stages is the comparator's delay, added as extra latch stages. crossing is the count
    // whose closing edge first finds the ramp above level, or -1 before that.
    real        level = 5000.0;
    int         ramp_periods = 0;
    int         crossing = -1;
    logic [7:0] decision_pipe = '0;

    always @(posedge clk) begin
        ramp_periods = (rst === 1'b0) ? ramp_periods + 1 : 0;
        if (ramp_periods == 1)
            crossing = -1;
        if (ramp_periods > 0 && crossing < 0 && ramp_periods > level)
            crossing = ramp_periods - 1;
        decision_pipe = {decision_pipe[6:0], ramp_periods > level};
        comp <= #2 decision_pipe[LATENCY - 3];
    end

    // Return the model's code for this frame, whose strobe is due in count code + LATENCY + 1
    function automatic int frame_code();
        return (crossing < 0) ? 1023 : crossing;
    endfunction

    // Watch for unknown outputs
    // Reduce with XOR rather than calling $isunknown, which Icarus gets wrong on a concatenation.
    always @(negedge clk) begin
        if ($realtime > 1.0 && ^{rst, src_en, trk, samp, sbot, xfer, srst, code, valid} === 1'bx) begin
            unknown_outputs++;
            fail("an output is X or Z");
        end
    end

    // Track the frame from the falling edge of rst
    realtime rst_fall_time = 0;
    realtime samp_fall_time = 0;
    realtime srst_rise_time = 0;
    realtime srst_fall_time = 0;
    bit      tracking = 1'b0;
    int      position = 0;
    int      ramp_length = 0;
    int      valid_count = 0;
    int      strobes_on_time = 0;
    int      frame_strobes = 0;
    int      last_frame_strobes = -1;
    int      frames_seen = 0;
    int      whole_frames = 0;
    int      masked_frames = 0;
    int      settle_frames_left = 0;
    bit      frame_masked = 1'b0;
    int      xfer_pulses = 0;
    realtime strobe_frame_start = 0;
    logic [9:0] last_code = '0;
    logic       last_srst = 1'b0;

    bit      reset_since_check = 1'b0;

    always @(negedge rst_n) begin
        tracking = 1'b0;
        settle_frames_left = 0;
        reset_since_check = 1'b1;
    end

    always @(negedge rst) begin
        if (rst_n === 1'b1) begin
            if (tracking) begin
                last_frame_strobes = frame_strobes;
                frames_seen++;
                if ($rtoi(($realtime - rst_fall_time) / PERIOD + 0.5) != FRAME)
                    fail($sformatf("frame of %0d cycles", $rtoi(($realtime - rst_fall_time) / PERIOD + 0.5)));
            end
            frame_strobes = 0;
            rst_fall_time = $realtime;
            tracking = 1'b1;
        end
    end

    always @(negedge samp) begin
        samp_fall_time = $realtime;
        ramp_length = $rtoi((samp_fall_time - rst_fall_time) / PERIOD + 0.5);
        if (tracking && ramp_length != 1023)
            fail($sformatf("samp fell %0d periods after rst", ramp_length));
    end

    always @(negedge sbot) begin
        if (tracking && $realtime != samp_fall_time)
            fail("sbot and samp fell on different edges");
    end

    always @(posedge xfer) xfer_pulses++;

    // Check that C2 never meets the ramp and the summing node at once
    always @(xfer or samp or sbot) begin
        #0.01;
        if (xfer === 1'b1 && (samp === 1'b1 || sbot === 1'b1))
            fail($sformatf("xfer high with samp %b and sbot %b", samp, sbot));
    end
    always @(posedge srst) srst_rise_time = $realtime;
    always @(negedge srst) srst_fall_time = $realtime;

    // Return the expected {rst, src_en, trk, samp, sbot, xfer} at a frame position
    function automatic logic [5:0] expected_phase(input int count);
        logic in_recovery;
        int   r;
        in_recovery = count >= RECOVERY;
        r = count - RECOVERY;
        expected_phase[5] = in_recovery;
        expected_phase[4] = !in_recovery || r >= 56;
        expected_phase[3] = in_recovery && r < 50;
        expected_phase[2] = count < 1023 || (in_recovery && r >= 32);
        expected_phase[1] = count < 1023 || (in_recovery && r >= 32);
        expected_phase[0] = in_recovery && r >= 2 && r <= 29;
    endfunction

    // Check every cycle against the conversion sequence
    always @(negedge clk) begin
        if (tracking && rst_n === 1'b1) begin
            position = $rtoi(($realtime - rst_fall_time - PERIOD / 2) / PERIOD + 0.5);
            if (position >= FRAME) begin
                fail("rst did not fall at the end of the frame");
                tracking = 1'b0;
            end else begin
                if ({rst, src_en, trk, samp, sbot, xfer} !== expected_phase(position))
                    fail($sformatf("phase bits %b at count %0d, expected %b",
                                   {rst, src_en, trk, samp, sbot, xfer}, position, expected_phase(position)));
                if (valid === 1'b1) begin
                    if (position != frame_code() + LATENCY + 1)
                        fail($sformatf("valid at count %0d, expected %0d for a crossing at count %0d",
                                       position, frame_code() + LATENCY + 1, frame_code()));
                    else if (code !== 10'(frame_code()))
                        fail($sformatf("code %0d at the strobe, expected %0d", code, frame_code()));
                    else
                        strobes_on_time++;
                    if (frame_strobes > 0)
                        fail($sformatf("second strobe in a frame, at count %0d", position));
                end
                if (srst !== last_srst && position != 0)
                    fail($sformatf("srst changed at count %0d", position));
            end
        end
        if (valid === 1'b1) begin
            strobe_frame_start = rst_fall_time;
            valid_count++;
            frame_strobes++;
        end else if (code !== last_code && !reset_since_check) begin
            fail("code changed without valid");
        end

        // Mask the integrator reset frame and the 16 after it
        if (tracking && rst_n === 1'b1 && position == 0) begin
            if (srst === 1'b1)
                settle_frames_left = 17;
            frame_masked = settle_frames_left > 0;
            if (settle_frames_left > 0)
                settle_frames_left--;
        end

        // Count the strobes of each whole frame
        if (tracking && rst_n === 1'b1 && position == FRAME - 1) begin
            whole_frames++;
            if (frame_masked)
                masked_frames++;
            if (frame_strobes != (frame_masked ? 0 : 1))
                fail($sformatf("%0d strobes in a %s frame", frame_strobes,
                               frame_masked ? "masked" : "converting"));
        end
        last_code = code;
        last_srst = srst;
        reset_since_check = rst_n !== 1'b1;
    end

    // Wait for the next strobe and check its code and its count
    task automatic expect_code(input int expected, input string what);
        int waited;
        int strobe_count;
        waited = 0;
        while (valid !== 1'b1 && waited < 2 * FRAME) begin
            @(negedge clk);
            waited++;
        end
        strobe_count = $rtoi(($realtime - rst_fall_time - PERIOD / 2) / PERIOD + 0.5);
        if (valid !== 1'b1)
            fail({what, ": no valid strobe"});
        else if (code !== 10'(expected))
            fail($sformatf("%s: code %0d, expected %0d", what, code, expected));
        else if (strobe_count != expected + LATENCY + 1)
            fail($sformatf("%s: strobe at count %0d, expected %0d", what, strobe_count,
                           expected + LATENCY + 1));
        else
            $display("ctrl_tb:   %s gives code %0d at count %0d", what, code, strobe_count);
        @(negedge clk);
    endtask

    // Convert one held level in the next frame
    task automatic convert(input real held, input int expected, input string what);
        @(negedge trk);
        level = held;
        expect_code(expected, what);
    endtask

    task automatic pulse_servo_init();
        servo_init = 1'b1;
        #(3 * PERIOD);
        servo_init = 1'b0;
    endtask

    // Wait for the first strobe after the integrator reset and count the settling frames
    task automatic expect_settling(input realtime start, input string what);
        int frames;
        while (valid !== 1'b1 && $realtime < start + 20 * FRAME * PERIOD)
            @(negedge clk);
        frames = $rtoi(($realtime - start) / (FRAME * PERIOD));
        $display("ctrl_tb:   %0d frames without valid after %s", frames, what);
        if (frames != 16)
            fail($sformatf("%0d frames without valid after %s, expected 16", frames, what));
    endtask

    task automatic check_reset_state(input string what);
        if ({rst, src_en, trk, samp, sbot, xfer, valid} !== 7'b1010000)
            fail($sformatf("%s: outputs %b are not the reset state", what,
                           {rst, src_en, trk, samp, sbot, xfer, valid}));
    endtask

    // Hold rst_n low for five periods, noting the transfers and strobes before it
    task automatic pulse_reset(input string what, output int xfers, output int strobes);
        xfers = xfer_pulses;
        strobes = valid_count;
        rst_n = 1'b0;
        #1;
        check_reset_state(what);
        if (srst !== 1'b0)
            fail("srst moved with rst_n");
        #(5 * PERIOD);
        rst_n = 1'b1;
    endtask

    initial begin : cases
        int edges;
        int count_before;
        int strobes_before;
        real frame_start;

        $display("ctrl_tb: LATENCY = %0d", LATENCY);
        rst_n = 1'b0;
        servo_init = 1'b0;
        comp = 1'b0;

        // Hold reset at power-up
        $display("ctrl_tb: case power-up reset");
        #1;
        check_reset_state("power-up reset");
        if (srst !== 1'b0 || code !== 10'd0)
            fail("srst or code not cleared by reset");

        // Release reset between edges and count edges to the first ramp
        #(20 * PERIOD - 6);
        rst_n = 1'b1;
        edges = 0;
        while (rst !== 1'b0) begin
            @(posedge clk);
            edges++;
            #1;
        end
        if (edges != 34)
            fail($sformatf("first ramp began %0d edges after release, expected 34", edges));
        $display("ctrl_tb:   first ramp began %0d edges after release", edges);

        // Time the ramp
        $display("ctrl_tb: case ramp length");
        @(negedge samp);
        #1;
        $display("ctrl_tb:   ramp_periods = %0d", ramp_length);
        if (ramp_length != 1023)
            fail("ramp is not 1023 periods");

        // Convert known levels
        $display("ctrl_tb: case codes");
        convert(-1.0, 0, "input below VRB");
        convert(0.25, 0, "crossing in count 0");
        convert(1.5, 1, "crossing in count 1");
        convert(37.5, 37, "crossing in count 37");
        convert(512.5, 512, "crossing in count 512");
        convert(1000.5, 1000, "crossing in count 1000");
        convert(1022.5, 1022, "crossing in count 1022");
        convert(1023.5, 1023, "crossing after the ramp");
        convert(5000.0, 1023, "comparator never high");
        convert(-1.0, 0, "input below VRB again");

        // Keep the clock running for several frames
        $display("ctrl_tb: case free-running frames");
        @(negedge rst);
        #1;
        count_before = frames_seen;
        repeat (4) begin
            @(negedge rst);
            #1;
            if (last_frame_strobes != 1)
                fail($sformatf("%0d valid strobes in a frame", last_frame_strobes));
        end
        if (frames_seen - count_before != 4)
            fail("frames lost while the clock ran");
        $display("ctrl_tb:   %0d frames, one strobe each", frames_seen - count_before);

        // Assert rst_n in mid-ramp
        $display("ctrl_tb: case reset at count 512");
        @(negedge trk);
        level = 700.5;
        @(negedge rst);
        repeat (512) @(posedge clk);
        #3;
        pulse_reset("reset at count 512", count_before, strobes_before);
        @(negedge rst);
        #1;
        frame_start = rst_fall_time;
        if (valid_count != strobes_before)
            fail("valid strobed between the reset and the next ramp");
        expect_code(700, "first frame after reset");
        if (strobe_frame_start != frame_start)
            fail("first frame after reset did not convert");
        @(negedge samp);
        #1;
        if (xfer_pulses != count_before)
            fail("xfer pulsed before a full ramp had ended");
        if (ramp_length != 1023)
            fail("first ramp after reset is not 1023 periods");

        // Assert rst_n in the charge transfer, at R10
        $display("ctrl_tb: case reset during the transfer");
        @(negedge trk);
        level = 300.5;
        @(negedge rst);
        @(posedge xfer);
        repeat (8) @(posedge clk);
        #3;
        pulse_reset("reset during the transfer", count_before, strobes_before);
        edges = 0;
        while (samp !== 1'b1) begin
            @(posedge clk);
            edges++;
            #1;
            if (sbot !== samp)
                fail("samp and sbot rose on different edges after release");
        end
        if (edges != 3)
            fail($sformatf("samp rose %0d edges after release, expected 3", edges));
        $display("ctrl_tb:   samp and sbot rose %0d edges after release", edges);
        @(negedge rst);
        #1;
        frame_start = rst_fall_time;
        if (xfer_pulses != count_before)
            fail("xfer pulsed again before a full ramp had ended");
        if (valid_count != strobes_before)
            fail("valid strobed between the reset and the next ramp");
        expect_code(300, "first frame after a reset in the transfer");
        if (strobe_frame_start != frame_start)
            fail("first frame after the reset in the transfer did not convert");

        // Restart the servo
        $display("ctrl_tb: case servo_init");
        @(negedge trk);
        level = 200.5;
        @(negedge rst);
        repeat (300) @(posedge clk);
        #4;
        pulse_servo_init();
        @(posedge srst);
        #1;
        strobes_before = valid_count;
        if (srst_rise_time != rst_fall_time)
            fail("srst did not rise at count 0");
        @(negedge srst);
        #1;
        if ($rtoi((srst_fall_time - srst_rise_time) / PERIOD + 0.5) != FRAME)
            fail($sformatf("srst high for %0d cycles",
                           $rtoi((srst_fall_time - srst_rise_time) / PERIOD + 0.5)));
        if (srst_fall_time != rst_fall_time)
            fail("srst did not fall at count 0");
        if (valid_count != strobes_before)
            fail("valid strobed during the integrator reset");
        expect_settling(srst_fall_time, "srst");
        expect_code(200, "first frame after settling");

        // Assert rst_n in the fifth settling frame, then restart the servo as the datasheet asks
        $display("ctrl_tb: case reset in a settling frame");
        @(negedge trk);
        level = 400.5;
        @(negedge rst);
        repeat (100) @(posedge clk);
        #4;
        pulse_servo_init();
        @(negedge srst);
        repeat (4) @(negedge rst);
        repeat (600) @(posedge clk);
        #3;
        strobes_before = valid_count;
        rst_n = 1'b0;
        #(5 * PERIOD);
        rst_n = 1'b1;
        #(5 * PERIOD);
        pulse_servo_init();
        @(posedge srst);
        #1;
        if (srst_rise_time != rst_fall_time)
            fail("srst did not rise at count 0 after the reset");
        if (valid_count != strobes_before)
            fail("valid strobed between the reset and the integrator reset");
        @(negedge srst);
        #1;
        expect_settling(srst_fall_time, "the restart");
        expect_code(400, "first frame after the restart");

        $display("ctrl_tb: whole frames = %0d, masked = %0d", whole_frames, masked_frames);
        $display("ctrl_tb: strobes = %0d", valid_count);
        $display("ctrl_tb: strobes at the crossing count plus LATENCY plus 1 = %0d", strobes_on_time);
        $display("ctrl_tb: unknown outputs = %0d", unknown_outputs);
        $display("ctrl_tb: %0d failures", failures);
        $finish;
    end

endmodule
