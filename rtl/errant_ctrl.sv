module errant_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [4:0]  div_n,
    output logic [3:0]  band,
    output logic [5:0]  icode,
    output logic        force_vctrl,
    output logic [1:0]  vsel,
    output logic        pfd_rst_n,
    output logic        enable,

    output logic        lock,
    output logic        cal_fail,
    output logic        ref_lost
);

    logic [1:0] ref_reset_sync;
    logic [1:0] fb_reset_sync;
    logic       ref_rst_n;
    logic       fb_rst_n;

    logic        ctrl_enable;
    logic        band_override;
    logic        icode_override;
    logic [4:0]  divide;
    logic [3:0]  band_set;
    logic [5:0]  icode_set;
    logic [11:0] trim_k;
    logic        restart;
    logic        clear_ref_lost;

    logic [2:0]  state;
    logic [4:0]  divide_latched;
    logic        run_search;
    logic        run_trim;
    logic        watch;
    logic        windows_on;

    logic        search_measure;
    logic        search_finished;
    logic [3:0]  search_band;

    logic        trim_measure;
    logic        trim_finished;
    logic        trim_pass;
    logic        trim_retry;
    logic        trim_slower;
    logic        trim_faster;
    logic        may_slow;
    logic        may_fast;
    logic [1:0]  trim_vsel;
    logic [5:0]  trim_icode;
    logic [9:0]  count_lo;
    logic [9:0]  count_hi;

    logic        window_done;
    logic [9:0]  window_count;
    logic        locked;
    logic        lost_lock;
    logic        lock_status;
    logic        ref_lost_status;
    logic        ref_lost_seen;
    logic        ref_returned;
    logic        lock_fail;

    // reset release on each clock
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) fb_reset_sync <= 2'b00;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign fb_rst_n  = fb_reset_sync[1];

    // a new REF_LOST reaches the REF side only once REF runs again, and calibration then starts over
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_lost_seen <= 1'b0;
        else            ref_lost_seen <= ref_lost_status;

    assign ref_returned = ref_lost_status && !ref_lost_seen;

    assign band  = band_override  ? band_set  : search_band;
    assign icode = icode_override ? icode_set : trim_icode;
    assign vsel  = trim_vsel;

    // an overridden band is the one to use, so the trim never steps it
    assign may_slow = !band_override && search_band != 4'd15;
    assign may_fast = !band_override && search_band != 4'd0;

    errant_apb apb (
        .ref_clk         (ref_clk),
        .ref_rst_n       (ref_rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .lock            (lock_status),
        .cal_fail        (cal_fail),
        .lock_fail       (lock_fail),
        .ref_lost        (ref_lost_status),
        .band            (band),
        .icode           (icode),
        .state           (state),
        .count_lo        (count_lo),
        .count_hi        (count_hi),
        .ctrl_enable     (ctrl_enable),
        .band_override   (band_override),
        .icode_override  (icode_override),
        .divide          (divide),
        .band_set        (band_set),
        .icode_set       (icode_set),
        .trim_k          (trim_k),
        .restart         (restart),
        .clear_ref_lost  (clear_ref_lost)
    );

    errant_sequencer sequencer (
        .ref_clk         (ref_clk),
        .ref_rst_n       (ref_rst_n),
        .ctrl_enable     (ctrl_enable),
        .restart         (restart),
        .band_override   (band_override),
        .icode_override  (icode_override),
        .divide          (divide),
        .search_finished (search_finished),
        .trim_finished   (trim_finished),
        .trim_pass       (trim_pass),
        .locked          (locked),
        .lost_lock       (lost_lock),
        .ref_returned    (ref_returned),
        .state           (state),
        .run_search      (run_search),
        .run_trim        (run_trim),
        .watch           (watch),
        .windows_on      (windows_on),
        .divide_latched  (divide_latched),
        .div_n           (div_n),
        .enable          (enable),
        .force_vctrl     (force_vctrl),
        .pfd_rst_n       (pfd_rst_n),
        .cal_fail        (cal_fail),
        .lock_fail       (lock_fail)
    );

    errant_band_search band_search (
        .ref_clk         (ref_clk),
        .ref_rst_n       (ref_rst_n),
        .run             (run_search),
        .window_done     (window_done),
        .window_count    (window_count),
        .slower          (trim_slower),
        .faster          (trim_faster),
        .measure         (search_measure),
        .band            (search_band),
        .finished        (search_finished)
    );

    errant_gain_trim gain_trim (
        .ref_clk         (ref_clk),
        .ref_rst_n       (ref_rst_n),
        .run             (run_trim),
        .divide          (divide_latched),
        .trim_k          (trim_k),
        .window_done     (window_done),
        .window_count    (window_count),
        .may_slow        (may_slow),
        .may_fast        (may_fast),
        .measure         (trim_measure),
        .retry           (trim_retry),
        .slower          (trim_slower),
        .faster          (trim_faster),
        .vsel            (trim_vsel),
        .count_lo        (count_lo),
        .count_hi        (count_hi),
        .icode           (trim_icode),
        .pass            (trim_pass),
        .finished        (trim_finished)
    );

    errant_lock_detect lock_detect (
        .ref_clk         (ref_clk),
        .ref_rst_n       (ref_rst_n),
        .fb_clk          (fb_clk),
        .fb_rst_n        (fb_rst_n),
        .windows_on      (windows_on),
        .measure         (search_measure | trim_measure),
        .long_window     (run_trim && !trim_retry),
        .watch           (watch),
        .enable          (enable),
        .clear_ref_lost  (clear_ref_lost),
        .window_done     (window_done),
        .window_count    (window_count),
        .locked          (locked),
        .lost_lock       (lost_lock),
        .lock            (lock),
        .lock_status     (lock_status),
        .ref_lost        (ref_lost),
        .ref_lost_status (ref_lost_status)
    );

endmodule
