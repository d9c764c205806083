module errant_band_search (
    input  logic       ref_clk,
    input  logic       ref_rst_n,

    input  logic       run,
    input  logic       window_done,
    input  logic [9:0] window_count,
    input  logic       slower,
    input  logic       faster,

    output logic       measure,
    output logic [3:0] band,
    output logic       finished
);

    localparam logic [9:0] TARGET = 10'd64;

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] SET   = 2'd1;
    localparam logic [1:0] COUNT = 2'd2;
    localparam logic [1:0] DONE  = 2'd3;

    logic [1:0]  step;
    logic [3:0]  decided;
    logic [3:0]  trial_bit;
    logic [15:0] tried;
    logic [3:0]  best_band;
    logic [9:0]  best_distance;
    logic [9:0]  distance;
    logic        fast;
    logic        nearer;
    logic [3:0]  result;

    assign fast     = window_count >= TARGET;
    assign distance = fast ? window_count - TARGET : TARGET - window_count;
    assign nearer   = distance < best_distance;
    assign result   = fast ? band : decided;

    // binary search, MSB first. A count at or above 64 keeps the bit, which selects a slower band.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            step          <= IDLE;
            decided       <= 4'd0;
            trial_bit     <= 4'b1000;
            tried         <= 16'd0;
            best_band     <= 4'd8;
            best_distance <= 10'h3ff;
            band          <= 4'd8;
            measure       <= 1'b0;
            finished      <= 1'b0;
        end else begin
            measure <= 1'b0;
            if (!run) begin
                step     <= IDLE;
                finished <= 1'b0;

                // the gain trim moves to a neighbouring band once
                if (slower)
                    band <= band + 4'd1;
                else if (faster)
                    band <= band - 4'd1;
            end else
                case (step)
                    IDLE: begin
                        decided       <= 4'd0;
                        trial_bit     <= 4'b1000;
                        tried         <= 16'd0;
                        best_distance <= 10'h3ff;
                        band          <= 4'b1000;
                        step          <= SET;
                    end
                    SET: begin
                        measure <= 1'b1;
                        step    <= COUNT;
                    end
                    COUNT:
                        if (window_done) begin
                            tried[band] <= 1'b1;
                            if (nearer) begin
                                best_distance <= distance;
                                best_band     <= band;
                            end
                            decided   <= result;
                            trial_bit <= trial_bit >> 1;
                            if (trial_bit > 4'b0001) begin
                                band <= result | (trial_bit >> 1);
                                step <= SET;
                            end else if (trial_bit == 4'b0001 && !tried[result] && result != band) begin
                                // the search ended on a band it never counted, so count it too
                                band <= result;
                                step <= SET;
                            end else begin
                                // keep the band whose count came nearest 64, not the last one tried
                                band <= nearer ? band : best_band;
                                step <= DONE;
                            end
                        end
                    default:
                        finished <= 1'b1;
                endcase
        end

endmodule
