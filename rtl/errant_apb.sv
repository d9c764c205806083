module errant_apb (
    input  logic        ref_clk,
    input  logic        ref_rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        lock,
    input  logic        cal_fail,
    input  logic        lock_fail,
    input  logic        ref_lost,
    input  logic [3:0]  band,
    input  logic [5:0]  icode,
    input  logic [2:0]  state,
    input  logic [9:0]  count_lo,
    input  logic [9:0]  count_hi,

    output logic        ctrl_enable,
    output logic        band_override,
    output logic        icode_override,
    output logic [4:0]  divide,
    output logic [3:0]  band_set,
    output logic [5:0]  icode_set,
    output logic [11:0] trim_k,
    output logic        restart,
    output logic        clear_ref_lost
);

    localparam logic [5:0] CTRL      = 6'h00;
    localparam logic [5:0] DIVIDE    = 6'h01;
    localparam logic [5:0] BAND_SET  = 6'h02;
    localparam logic [5:0] ICODE_SET = 6'h03;
    localparam logic [5:0] TRIM_K    = 6'h04;
    localparam logic [5:0] STATUS    = 6'h05;
    localparam logic [5:0] COUNT_LO  = 6'h06;
    localparam logic [5:0] COUNT_HI  = 6'h07;

    // 59.125 with four fractional bits, which centres the bandwidth spread of the model over N, band, the
    // floor and ceiling of each trim count, the pump's extreme seeds and the corners inside 4 to 10 MHz at
    // the doubled wire loads
    localparam logic [11:0] TRIM_K_RESET = 12'd946;

    logic [5:0] word;
    logic       mapped;
    logic       access;
    logic       write;

    assign word   = paddr[7:2];
    assign mapped = paddr[1:0] == 2'b00 && word <= COUNT_HI;
    assign access = psel && penable;
    assign write  = access && pwrite && mapped;

    assign pready  = 1'b1;
    assign pslverr = access && !mapped;

    // register writes
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ctrl_enable    <= 1'b1;
            band_override  <= 1'b0;
            icode_override <= 1'b0;
            divide         <= 5'd19;
            band_set       <= 4'd8;
            icode_set      <= 6'd16;
            trim_k         <= TRIM_K_RESET;
            restart        <= 1'b0;
            clear_ref_lost <= 1'b0;
        end else begin
            restart        <= 1'b0;
            clear_ref_lost <= 1'b0;
            if (write)
                case (word)
                    CTRL: begin
                        ctrl_enable    <= pwdata[0];
                        restart        <= pwdata[1];
                        band_override  <= pwdata[2];
                        icode_override <= pwdata[3];
                    end
                    DIVIDE: begin
                        divide  <= pwdata[4:0];
                        restart <= 1'b1;
                    end
                    BAND_SET:  band_set       <= pwdata[3:0];
                    ICODE_SET: icode_set      <= pwdata[5:0];
                    TRIM_K:    trim_k         <= pwdata[11:0];
                    STATUS:    clear_ref_lost <= pwdata[2];
                    default: ;
                endcase
        end

    // read mux
    always_comb begin
        prdata = 32'd0;
        if (psel && !pwrite && mapped)
            case (word)
                CTRL:      prdata = {28'd0, icode_override, band_override, 1'b0, ctrl_enable};
                DIVIDE:    prdata = {27'd0, divide};
                BAND_SET:  prdata = {28'd0, band_set};
                ICODE_SET: prdata = {26'd0, icode_set};
                TRIM_K:    prdata = {20'd0, trim_k};
                STATUS:    prdata = {13'd0, state, 2'd0, icode, band, lock_fail, ref_lost, cal_fail, lock};
                COUNT_LO:  prdata = {22'd0, count_lo};
                COUNT_HI:  prdata = {22'd0, count_hi};
                default:   prdata = 32'd0;
            endcase
    end

endmodule
