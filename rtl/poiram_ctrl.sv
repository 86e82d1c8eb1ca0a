// Poiram conversion control

module poiram_ctrl #(
    // Count the latch decision, both synchroniser stages and the comparator's delay of two
    // periods on a ramp of one LSB a period, so that the codes centre on the ideal ones.
    parameter int LATENCY = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       servo_init,
    input  logic       comp,
    output logic       rst,
    output logic       src_en,
    output logic       trk,
    output logic       samp,
    output logic       sbot,
    output logic       xfer,
    output logic       srst,
    output logic [9:0] code,
    output logic       valid
);

    // Frame counts, R0 to R63 at 1024 to 1087
    typedef logic [10:0] count_t;
    localparam count_t FRAME_LAST    = 11'd1087;
    localparam count_t RAMP_LAST     = 11'd1023;
    localparam count_t RECOVERY      = 11'd1024;
    localparam count_t XFER_FIRST    = RECOVERY + 11'd2;
    localparam count_t XFER_LAST     = RECOVERY + 11'd29;
    localparam count_t SAMPLE_BACK   = RECOVERY + 11'd32;
    localparam count_t HOLD_INPUT    = RECOVERY + 11'd50;
    localparam count_t SOURCE_ON     = RECOVERY + 11'd56;
    localparam count_t SKIP          = count_t'(LATENCY);
    localparam count_t WINDOW_LAST   = RAMP_LAST + SKIP;
    localparam logic [4:0] SETTLE_FRAMES = 5'd16;

    // Keep the window and the strobe of a frame without a hit inside R0 to R7.
    if (LATENCY < 0 || LATENCY > 7) begin : latency_check
        $error("poiram_ctrl: LATENCY must lie between 0 and 7");
    end

    logic [1:0]  reset_pipe;
    logic        reset_n;
    logic [1:0]  init_pipe;
    logic        init_seen;
    logic        init_pending;
    logic [4:0]  settle_left;
    logic [1:0]  comp_pipe;
    logic        comp_sync;
    count_t      count;
    count_t      count_next;
    logic        found;
    logic        publish;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Synchronise servo_init and comp
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            init_pipe <= 2'b00;
            init_seen <= 1'b0;
            comp_pipe <= 2'b00;
        end else begin
            init_pipe <= {init_pipe[0], servo_init};
            init_seen <= init_pipe[1];
            comp_pipe <= {comp_pipe[0], comp};
        end
    end

    assign comp_sync = comp_pipe[1];

    // Advance the frame counter
    always_comb begin
        if (count == FRAME_LAST) count_next = '0;
        else                     count_next = count + 11'd1;
    end

    // Reset parks the sequence at R32, so the next charge transfer follows a full ramp.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) count <= SAMPLE_BACK;
        else          count <= count_next;
    end

    // Decode the phase outputs from the next count
    // Reset opens every switch of C2 at once, because closing samp and sbot while xfer is
    // still on would put the ramp at VRB onto the summing node. They close on the first edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rst    <= 1'b1;
            src_en <= 1'b0;
            trk    <= 1'b1;
            samp   <= 1'b0;
            sbot   <= 1'b0;
            xfer   <= 1'b0;
        end else begin
            rst    <= count_next >= RECOVERY;
            src_en <= count_next < RECOVERY || count_next >= SOURCE_ON;
            trk    <= count_next >= RECOVERY && count_next < HOLD_INPUT;
            samp   <= count_next < RAMP_LAST || count_next >= SAMPLE_BACK;
            sbot   <= count_next < RAMP_LAST || count_next >= SAMPLE_BACK;
            xfer   <= count_next >= XFER_FIRST && count_next <= XFER_LAST;
        end
    end

    // Run the servo start-up
    // Reset clears a start-up in progress, so pulse servo_init after rst_n is released.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            init_pending <= 1'b0;
            srst         <= 1'b0;
            settle_left  <= '0;
        end else begin
            if (init_pipe[1] && !init_seen) init_pending <= 1'b1;

            if (count_next == '0) begin
                if (init_pending || (init_pipe[1] && !init_seen)) begin
                    init_pending <= 1'b0;
                    srst         <= 1'b1;
                    settle_left  <= '0;
                end else if (srst) begin
                    srst        <= 1'b0;
                    settle_left <= SETTLE_FRAMES;
                end else if (settle_left != 0) begin
                    settle_left <= settle_left - 5'd1;
                end
            end
        end
    end

    // Publish the first comparator hit
    // Skip the first LATENCY counts, because they still carry decisions from the reset phase.
    // Valid is high in the count after the observation that takes the code, count
    // k + LATENCY + 1 for a crossing at count k. A frame without a hit takes 1023 at the
    // window's last observation, so its strobe falls in R(LATENCY) like a crossing at 1023.
    assign publish = !found && count >= SKIP && count <= WINDOW_LAST
                     && (comp_sync || count == WINDOW_LAST);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            found <= 1'b0;
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (count == FRAME_LAST) begin
                found <= 1'b0;
            end else if (publish) begin
                found <= 1'b1;
                if (!srst && settle_left == 0) begin
                    code  <= 10'(count - SKIP);
                    valid <= 1'b1;
                end
            end
        end
    end

endmodule
