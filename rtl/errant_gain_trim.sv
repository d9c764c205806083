module errant_gain_trim (
    input  logic        ref_clk,
    input  logic        ref_rst_n,

    input  logic        run,
    input  logic [4:0]  divide,
    input  logic [11:0] trim_k,
    input  logic        window_done,
    input  logic [9:0]  window_count,
    input  logic        may_slow,
    input  logic        may_fast,

    output logic        measure,
    output logic        retry,
    output logic        slower,
    output logic        faster,
    output logic [1:0]  vsel,
    output logic [9:0]  count_lo,
    output logic [9:0]  count_hi,
    output logic [5:0]  icode,
    output logic        pass,
    output logic        finished
);

    localparam logic [1:0] VSEL_MID = 2'b00;
    localparam logic [1:0] VSEL_LO  = 2'b01;
    localparam logic [1:0] VSEL_HI  = 2'b10;

    // 96 ns after each forcing step, 2.5% of the step with the 26 ns forcing path
    localparam logic [5:0] SETTLE_CYCLES = 6'd24;
    localparam logic [5:0] BAND_CYCLES   = 6'd3;

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] SETTLE_LO = 4'd1;
    localparam logic [3:0] COUNT_LO  = 4'd2;
    localparam logic [3:0] SETTLE_HI = 4'd3;
    localparam logic [3:0] COUNT_HI  = 4'd4;
    localparam logic [3:0] CHECK     = 4'd5;
    localparam logic [3:0] DIVIDE    = 4'd6;
    localparam logic [3:0] ROUND     = 4'd7;
    localparam logic [3:0] DONE      = 4'd8;

    logic [3:0]  step;
    logic [5:0]  timer;
    logic [4:0]  iteration;

    logic [8:0]         target;
    logic signed [15:0] difference;
    logic signed [15:0] below;
    logic signed [15:0] above;
    logic               counted;
    logic               near_slow;
    logic               near_fast;
    logic               in_range;
    logic               step_band;
    logic [9:0]         scaled;

    logic [16:0] numerator;
    logic [12:0] denominator;
    logic [16:0] quotient;
    logic [12:0] remainder;
    logic [13:0] shifted;
    logic [17:0] rounded;

    // 16N inside both counts by a tenth of their difference, and no zero count
    assign target     = {divide, 4'd0};
    assign difference = 16'(signed'({1'b0, count_lo})) - 16'(signed'({1'b0, count_hi}));
    assign below      = 16'(signed'({1'b0, target}))   - 16'(signed'({1'b0, count_hi}));
    assign above      = 16'(signed'({1'b0, count_lo})) - 16'(signed'({1'b0, target}));
    assign counted    = count_lo != 10'd0 && count_hi != 10'd0 && difference > 16'sd0;
    assign near_slow  = 10 * below < difference;
    assign near_fast  = 10 * above < difference;
    assign in_range   = counted && !near_slow && !near_fast;

    // one more trim in the neighbouring band towards 16N, never past band 0 or 15
    assign step_band  = !retry && counted && (near_slow && may_slow || near_fast && may_fast);

    // the second trim counts over half the window, so its counts are doubled
    assign scaled = !retry ? window_count : window_count[9] ? 10'h3ff : {window_count[8:0], 1'b0};

    // K N / (count_lo - count_hi) with K in sixteenths and one fractional bit kept before rounding
    assign numerator   = 17'(trim_k) * 17'(divide);
    assign denominator = difference > 16'sd0 ? {difference[9:0], 3'd0} : 13'd0;
    assign shifted     = {remainder, quotient[16]};
    assign rounded     = (18'(quotient) + 18'd1) >> 1;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            step      <= IDLE;
            timer     <= 6'd0;
            iteration <= 5'd0;
            measure   <= 1'b0;
            retry     <= 1'b0;
            slower    <= 1'b0;
            faster    <= 1'b0;
            vsel      <= VSEL_MID;
            count_lo  <= 10'd0;
            count_hi  <= 10'd0;
            quotient  <= 17'd0;
            remainder <= 13'd0;
            icode     <= 6'd16;
            pass      <= 1'b0;
            finished  <= 1'b0;
        end else begin
            measure <= 1'b0;
            slower  <= 1'b0;
            faster  <= 1'b0;
            if (!run) begin
                step     <= IDLE;
                vsel     <= VSEL_MID;
                retry    <= 1'b0;
                finished <= 1'b0;
            end else
                case (step)
                    IDLE: begin
                        vsel  <= VSEL_LO;
                        timer <= SETTLE_CYCLES - 6'd1;
                        pass  <= 1'b0;
                        step  <= SETTLE_LO;
                    end
                    SETTLE_LO:
                        if (timer == 6'd0) begin
                            measure <= 1'b1;
                            step    <= COUNT_LO;
                        end else
                            timer <= timer - 6'd1;
                    COUNT_LO:
                        if (window_done) begin
                            count_lo <= scaled;
                            if (retry)
                                step <= CHECK;
                            else begin
                                vsel  <= VSEL_HI;
                                timer <= SETTLE_CYCLES - 6'd1;
                                step  <= SETTLE_HI;
                            end
                        end
                    SETTLE_HI:
                        if (timer == 6'd0) begin
                            measure <= 1'b1;
                            step    <= COUNT_HI;
                        end else
                            timer <= timer - 6'd1;
                    COUNT_HI:
                        if (window_done) begin
                            count_hi <= scaled;
                            if (retry) begin
                                vsel  <= VSEL_LO;
                                timer <= SETTLE_CYCLES - 6'd1;
                                step  <= SETTLE_LO;
                            end else
                                step <= CHECK;
                        end
                    CHECK:
                        if (step_band) begin
                            // VCTRL is still at VCALHI, so the second trim counts there first
                            retry  <= 1'b1;
                            slower <= near_slow;
                            faster <= !near_slow;
                            timer  <= BAND_CYCLES - 6'd1;
                            step   <= SETTLE_HI;
                        end else begin
                            vsel      <= VSEL_MID;
                            pass      <= in_range;
                            quotient  <= numerator;
                            remainder <= 13'd0;
                            iteration <= 5'd16;
                            step      <= DIVIDE;
                        end
                    DIVIDE: begin
                        // restoring division, one quotient bit a cycle
                        if (shifted >= {1'b0, denominator}) begin
                            remainder <= 13'(shifted - {1'b0, denominator});
                            quotient  <= {quotient[15:0], 1'b1};
                        end else begin
                            remainder <= shifted[12:0];
                            quotient  <= {quotient[15:0], 1'b0};
                        end
                        iteration <= iteration - 5'd1;
                        if (iteration == 5'd0)
                            step <= ROUND;
                    end
                    ROUND: begin
                        icode <= rounded > 18'd63 ? 6'd63 : rounded < 18'd8 ? 6'd8 : rounded[5:0];
                        step  <= DONE;
                    end
                    default:
                        finished <= 1'b1;
                endcase
        end

endmodule
