module errant_lock_detect (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       fb_clk,
    input  logic       fb_rst_n,

    input  logic       windows_on,
    input  logic       measure,
    input  logic       long_window,
    input  logic       watch,
    input  logic       enable,
    input  logic       clear_ref_lost,

    output logic       window_done,
    output logic [9:0] window_count,
    output logic       locked,
    output logic       lost_lock,

    output logic       lock,
    output logic       lock_status,
    output logic       ref_lost,
    output logic       ref_lost_status
);

    localparam logic [9:0] EXACT        = 10'd64;
    localparam logic [7:0] SHORT_WINDOW = 8'd64;
    localparam logic [7:0] LONG_WINDOW  = 8'd128;
    localparam logic [4:0] ACK_CYCLES   = 5'd31;
    localparam logic [3:0] GIVE_UP      = 4'd15;

    // the synchroniser and the first compare take three FB edges, so five quiet edges make eight
    // FB edges after the last REF edge
    localparam logic [3:0] QUIET_LIMIT  = 4'd4;

    // REF side of the count window
    logic       phase_request;
    logic       phase_ref;
    logic       window_open;
    logic       continuous;
    logic [7:0] window_timer;
    logic       boundary;
    logic       opening;
    logic       watch_seen;

    // acknowledgement from the FB side
    logic       back_meta;
    logic       back;
    logic       pending;
    logic       changed;
    logic       acknowledged;
    logic       start_acknowledged;
    logic       closes;
    logic [4:0] ack_timer;

    // FB side
    logic       phase_meta;
    logic       phase_fb;
    logic       phase_seen;
    logic [9:0] count_even;
    logic [9:0] count_odd;

    // lock and watchdog
    logic [2:0] ref_cycles;
    logic [2:0] cycles_meta;
    logic [2:0] cycles_fb;
    logic [2:0] cycles_seen;
    logic       beat_fb;
    logic       beat_seen;
    logic       armed_meta;
    logic       armed;
    logic       enable_meta;
    logic       enable_fb;
    logic [3:0] quiet;
    logic       beat_missed;
    logic       clear_toggle;
    logic [2:0] clear_fb;
    logic [1:0] missed_sync;
    logic [1:0] ref_lost_sync;
    logic [3:0] misses;

    function automatic logic [2:0] gray_step(input logic [2:0] gray);
        logic [2:0] binary;
        binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]} + 3'd1;
        return binary ^ (binary >> 1);
    endfunction

    assign opening  = windows_on && (measure || (watch && !watch_seen));
    assign boundary = opening || (windows_on && window_open && window_timer == 8'd0);

    // window boundaries are requested on the rising edge and issued on the falling one,
    // half a period away from a locked FB edge, so the FB side samples them cleanly
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            phase_request <= 1'b0;
            window_open   <= 1'b0;
            continuous    <= 1'b0;
            window_timer  <= 8'd0;
            watch_seen    <= 1'b0;
        end else begin
            watch_seen <= watch && windows_on;
            if (boundary)
                phase_request <= !phase_request;
            if (!windows_on)
                window_open <= 1'b0;
            else if (opening) begin
                window_open  <= 1'b1;
                continuous   <= watch;
                window_timer <= (watch || !long_window ? SHORT_WINDOW : LONG_WINDOW) - 8'd1;
            end else if (boundary) begin
                window_open  <= continuous;
                window_timer <= SHORT_WINDOW - 8'd1;
            end else if (window_open)
                window_timer <= window_timer - 8'd1;
        end

    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) phase_ref <= 1'b0;
        else            phase_ref <= phase_request;

    // every FB edge lands in exactly one of two counters, chosen by the window phase
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            phase_meta <= 1'b0;
            phase_fb   <= 1'b0;
            phase_seen <= 1'b0;
            count_even <= 10'd0;
            count_odd  <= 10'd0;
        end else begin
            phase_meta <= phase_ref;
            phase_fb   <= phase_meta;
            phase_seen <= phase_fb;
            if (!phase_fb)
                count_even <= phase_seen ? 10'd1 : count_even + {9'd0, count_even != 10'h3ff};
            else
                count_odd  <= !phase_seen ? 10'd1 : count_odd + {9'd0, count_odd != 10'h3ff};
        end

    // a count is read only after the FB side has returned the new phase, which freezes it. The
    // return must be seen to change, so a stale phase left by a stopped FB is not taken as an answer.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            back_meta          <= 1'b0;
            back               <= 1'b0;
            pending            <= 1'b0;
            changed            <= 1'b0;
            acknowledged       <= 1'b0;
            start_acknowledged <= 1'b0;
            closes             <= 1'b0;
            ack_timer          <= 5'd0;
            window_done        <= 1'b0;
            window_count       <= 10'd0;
        end else begin
            back_meta   <= phase_seen;
            back        <= back_meta;
            window_done <= 1'b0;
            if (boundary) begin
                start_acknowledged <= acknowledged && !pending;
                acknowledged       <= 1'b0;
                pending            <= 1'b1;
                changed            <= 1'b0;
                closes             <= !opening;
                ack_timer          <= ACK_CYCLES;
            end else if (pending) begin
                ack_timer <= ack_timer - 5'd1;
                if (back != phase_request)
                    changed <= 1'b1;
                else if (changed) begin
                    pending      <= 1'b0;
                    acknowledged <= 1'b1;
                    window_done  <= closes;
                    window_count <= !start_acknowledged ? 10'd0 :
                                    phase_request ? count_even : count_odd;
                end
                if (ack_timer == 5'd0 && !(back == phase_request && changed)) begin
                    pending      <= 1'b0;
                    window_done  <= closes;
                    window_count <= 10'd0;
                end
            end
        end

    // lock on the first exact window, restart on any later error or after 16 windows without lock
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            locked    <= 1'b0;
            lost_lock <= 1'b0;
            misses    <= 4'd0;
        end else begin
            lost_lock <= 1'b0;
            if (!watch) begin
                locked <= 1'b0;
                misses <= 4'd0;
            end else if (locked && missed_sync[1]) begin
                locked    <= 1'b0;
                lost_lock <= 1'b1;
            end else if (window_done && continuous)
                if (window_count == EXACT) begin
                    locked <= 1'b1;
                    misses <= 4'd0;
                end else if (locked) begin
                    locked    <= 1'b0;
                    lost_lock <= 1'b1;
                end else if (misses == GIVE_UP)
                    lost_lock <= 1'b1;
                else
                    misses <= misses + 4'd1;
        end

    // REF cycle count in Gray code, so a sample on FB is always one of two neighbouring counts
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_cycles <= 3'd0;
        else            ref_cycles <= gray_step(ref_cycles);

    // the count's parity toggles on every REF cycle and serves as the heartbeat
    assign beat_fb   = ^cycles_fb;
    assign beat_seen = ^cycles_seen;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            clear_toggle  <= 1'b0;
            missed_sync  <= 2'd0;
            ref_lost_sync <= 2'd0;
        end else begin
            clear_toggle  <= clear_toggle ^ clear_ref_lost;
            missed_sync  <= {missed_sync[0], beat_missed};
            ref_lost_sync <= {ref_lost_sync[0], ref_lost};
        end

    // watchdogs on FB, the heartbeat armed while locked and the REF count while EN is high
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            cycles_meta <= 3'd0;
            cycles_fb   <= 3'd0;
            cycles_seen <= 3'd0;
            armed_meta  <= 1'b0;
            armed       <= 1'b0;
            enable_meta <= 1'b0;
            enable_fb   <= 1'b0;
            quiet       <= 4'd0;
            beat_missed <= 1'b0;
            clear_fb    <= 3'd0;
            ref_lost    <= 1'b0;
        end else begin
            cycles_meta <= ref_cycles;
            cycles_fb   <= cycles_meta;
            cycles_seen <= cycles_fb;
            armed_meta  <= locked;
            armed       <= armed_meta;
            enable_meta <= enable;
            enable_fb   <= enable_meta;
            clear_fb    <= {clear_fb[1:0], clear_toggle};

            // an FB edge that sees the same count had no REF edge since the last one. FB at REF/2
            // sees the count two further on, which a single heartbeat bit would alias to no change.
            if (!enable_fb || cycles_fb != cycles_seen)
                quiet <= 4'd0;
            else if (quiet != 4'hf)
                quiet <= quiet + 4'd1;

            // in lock every FB edge sees one heartbeat change. A quiet edge is a missing or extra
            // REF edge or a phase move of half a period, which the count misses if the loop slips back.
            if (!armed)
                beat_missed <= 1'b0;
            else if (beat_fb == beat_seen)
                beat_missed <= 1'b1;

            if (enable_fb && cycles_fb == cycles_seen && quiet >= QUIET_LIMIT)
                ref_lost <= 1'b1;
            else if (clear_fb[2] != clear_fb[1])
                ref_lost <= 1'b0;
        end

    assign lock            = locked && !beat_missed;
    assign lock_status     = locked && !missed_sync[1];
    assign ref_lost_status = ref_lost_sync[1];

endmodule
