module errant_sequencer (
    input  logic       ref_clk,
    input  logic       ref_rst_n,

    input  logic       ctrl_enable,
    input  logic       restart,
    input  logic       band_override,
    input  logic       icode_override,
    input  logic [4:0] divide,

    input  logic       search_finished,
    input  logic       trim_finished,
    input  logic       trim_pass,
    input  logic       locked,
    input  logic       lost_lock,
    input  logic       ref_returned,

    output logic [2:0] state,
    output logic [4:0] divide_latched,
    output logic       run_search,
    output logic       run_trim,
    output logic       watch,
    output logic       windows_on,

    output logic [4:0] div_n,
    output logic       enable,
    output logic       force_vctrl,
    output logic       pfd_rst_n,
    output logic       cal_fail,
    output logic       lock_fail
);

    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] START   = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] RELEASE = 3'd4;
    localparam logic [2:0] ACQUIRE = 3'd5;
    localparam logic [2:0] LOCKED  = 3'd6;
    localparam logic [2:0] FAIL    = 3'd7;

    // 152 ns for the bias, the ring and the first forcing to settle
    localparam logic [5:0] START_CYCLES   = 6'd38;
    localparam logic [5:0] RELEASE_CYCLES = 6'd16;
    localparam logic [4:0] TRIM_DIVIDE    = 5'd8;
    localparam logic [1:0] LAST_ATTEMPT   = 2'd2;

    logic [2:0] next_state;
    logic [5:0] timer;
    logic       timer_done;
    logic       calibrating;
    logic [1:0] attempts;

    assign timer_done  = timer == 6'd0;
    assign calibrating = state != OFF && state != FAIL;

    always_comb begin
        next_state = state;
        if (!ctrl_enable)
            next_state = OFF;
        else if (state == OFF || restart || (ref_returned && calibrating))
            next_state = START;
        else
            case (state)
                START:
                    if (timer_done)
                        next_state = !band_override ? SEARCH : !icode_override ? TRIM : RELEASE;
                SEARCH:
                    if (search_finished)
                        next_state = icode_override ? RELEASE : TRIM;
                TRIM:
                    if (trim_finished)
                        next_state = trim_pass ? RELEASE : FAIL;
                RELEASE:
                    if (timer_done)
                        next_state = ACQUIRE;
                ACQUIRE:
                    if (lost_lock)
                        next_state = attempts == LAST_ATTEMPT ? FAIL : START;
                    else if (locked)
                        next_state = LOCKED;
                LOCKED:
                    if (lost_lock)
                        next_state = START;
                default: ;
            endcase
    end

    // state, wait timer and the latched divide ratio
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state          <= OFF;
            timer          <= 6'd0;
            divide_latched <= 5'd19;
        end else begin
            state <= next_state;
            if (next_state == START && (state != START || restart)) begin
                timer          <= START_CYCLES - 6'd1;
                divide_latched <= divide;
            end else if (next_state == RELEASE && state != RELEASE)
                timer <= RELEASE_CYCLES - 6'd1;
            else if (!timer_done)
                timer <= timer - 6'd1;
        end

    // acquisitions given up since the last write of N or START, or the last lock
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            attempts <= 2'd0;
        else if (state == OFF || restart || state == LOCKED)
            attempts <= 2'd0;
        else if (state == ACQUIRE && lost_lock && attempts != LAST_ATTEMPT)
            attempts <= attempts + 2'd1;

    // registered, so the analog side sees no decode glitch
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            run_search  <= 1'b0;
            run_trim    <= 1'b0;
            watch       <= 1'b0;
            windows_on  <= 1'b0;
            div_n       <= 5'd19;
            enable      <= 1'b0;
            force_vctrl <= 1'b1;
            pfd_rst_n   <= 1'b0;
            cal_fail    <= 1'b0;
            lock_fail   <= 1'b0;
        end else begin
            run_search  <= next_state == SEARCH;
            run_trim    <= next_state == TRIM;
            watch       <= next_state == ACQUIRE || next_state == LOCKED;
            windows_on  <= next_state == SEARCH || next_state == TRIM ||
                           next_state == ACQUIRE || next_state == LOCKED;
            enable      <= next_state != OFF;
            force_vctrl <= !(next_state == ACQUIRE || next_state == LOCKED);
            pfd_rst_n   <= next_state == ACQUIRE || next_state == LOCKED;
            cal_fail    <= next_state == FAIL;
            lock_fail   <= next_state == FAIL && (state == ACQUIRE || lock_fail);
            if (next_state == TRIM)
                div_n <= TRIM_DIVIDE;
            else if (next_state == START && (state != START || restart))
                div_n <= divide;
            else
                div_n <= divide_latched;
        end

endmodule
