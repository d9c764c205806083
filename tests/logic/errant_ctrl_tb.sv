`timescale 1ps/1fs

module errant_ctrl_tb;

    localparam logic [7:0] CTRL      = 8'h00;
    localparam logic [7:0] DIVIDE    = 8'h04;
    localparam logic [7:0] BAND_SET  = 8'h08;
    localparam logic [7:0] ICODE_SET = 8'h0c;
    localparam logic [7:0] TRIM_K    = 8'h10;
    localparam logic [7:0] STATUS    = 8'h14;
    localparam logic [7:0] COUNT_LO  = 8'h18;
    localparam logic [7:0] COUNT_HI  = 8'h1c;

    localparam int OFF     = 0;
    localparam int START   = 1;
    localparam int SEARCH  = 2;
    localparam int TRIM    = 3;
    localparam int RELEASE = 4;
    localparam int ACQUIRE = 5;
    localparam int LOCKED  = 6;
    localparam int FAIL    = 7;

    localparam real US        = 1.0e6;
    localparam real NS        = 1.0e3;
    localparam real WINDOW    = 256.0 * NS;
    localparam real LOCK_TIME = 4.0 * US;
    localparam real K_RESET   = 946.0 / 16.0;

    wire        ref_clk;
    wire        fb_clk;
    logic       rst_n;
    logic       psel;
    logic       penable;
    logic       pwrite;
    logic [7:0] paddr;
    logic [31:0] pwdata;
    wire [31:0] prdata;
    wire        pready;
    wire        pslverr;
    wire [4:0]  div_n;
    wire [3:0]  band;
    wire [5:0]  icode;
    wire        force_vctrl;
    wire [1:0]  vsel;
    wire        pfd_rst_n;
    wire        enable;
    wire        lock;
    wire        cal_fail;
    wire        ref_lost;

    errant_ctrl dut (
        .ref_clk     (ref_clk),
        .fb_clk      (fb_clk),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .div_n       (div_n),
        .band        (band),
        .icode       (icode),
        .force_vctrl (force_vctrl),
        .vsel        (vsel),
        .pfd_rst_n   (pfd_rst_n),
        .enable      (enable),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .ref_lost    (ref_lost)
    );

    loop_model model (
        .ref_clk     (ref_clk),
        .fb_clk      (fb_clk),
        .div_n       (div_n),
        .band        (band),
        .icode       (icode),
        .force_vctrl (force_vctrl),
        .vsel        (vsel),
        .pfd_rst_n   (pfd_rst_n),
        .enable      (enable)
    );

    integer failures = 0;
    integer cases = 0;
    integer listed = 0;
    integer only = 0;
    string  case_name;
    real    started;
    real    worst_lock_time = 0.0;

    // what the bench watched
    real    lock_rose;
    real    lock_fell;
    real    ref_lost_rose;
    integer trials;
    integer tried_band [0:7];
    integer tried_count [0:7];
    integer search_starts;
    integer search_divide;
    integer previous_state;
    integer state_at_write;
    integer trim_first;
    integer trim_band;
    integer trim_steps;
    integer acquisitions;

    // band the trim is expected to have moved to, against the one the search chose
    integer expected_step = 0;

    // STATUS cause bit expected with CAL_FAIL, set only after acquisitions without lock
    bit     expected_cause = 1'b0;

    // FB edges since the last falling REF edge, where the REF count moves
    integer fb_edges = 0;
    integer fb_edges_at_lost = -1;

    always @(posedge lock) lock_rose = $realtime;
    always @(negedge lock) lock_fell = $realtime;
    always @(posedge ref_lost) begin
        ref_lost_rose    = $realtime;
        fb_edges_at_lost = fb_edges;
    end
    always @(negedge ref_clk) fb_edges = 0;
    always @(posedge fb_clk) fb_edges = fb_edges + 1;

    always @(posedge ref_clk) begin
        if (dut.state == ACQUIRE && previous_state != ACQUIRE)
            acquisitions = acquisitions + 1;
        if (dut.state == SEARCH && previous_state != SEARCH) begin
            search_starts     = search_starts + 1;
            search_divide     = div_n;
        end
        if (dut.state == SEARCH && dut.lock_detect.window_done && trials < 8) begin
            tried_band[trials]  = band;
            tried_count[trials] = dut.lock_detect.window_count;
            trials = trials + 1;
        end
        if (dut.state == TRIM && previous_state != TRIM && trim_first < 0) begin
            trim_first = band;
            trim_band  = band;
        end
        if (dut.state == TRIM && band != trim_band) begin
            trim_steps = trim_steps + 1;
            trim_band  = band;
        end
        previous_state = dut.state;
    end

    // +only=K runs the K-th case alone
    function automatic bit pick();
        listed = listed + 1;
        return only == 0 || only == listed;
    endfunction

    task automatic begin_case(input string name);
        cases     = cases + 1;
        case_name = name;
        $display("case %0d: %s", cases, name);
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            $display("  FAIL %s: %s (t = %0.1f ns)", case_name, what, $realtime / NS);
        end
    endtask

    // APB, one access at a time on REF
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(posedge ref_clk);
        #1;
        penable = 1'b1;
        @(posedge ref_clk);
        state_at_write = dut.state;
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(posedge ref_clk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(posedge ref_clk);
        #1;
        penable = 1'b1;
        #100;
        data  = prdata;
        error = pslverr;
        check(pready === 1'b1, "pready low in an access");
        @(posedge ref_clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb_read(address, data, error);
        check(error === 1'b0, $sformatf("pslverr on a read of 0x%02h", address));
    endtask

    task automatic clear_watch();
        lock_rose     = -1.0;
        lock_fell     = -1.0;
        trials        = 0;
        search_starts = 0;
        search_divide = -1;
        trim_first    = -1;
        trim_steps    = 0;
        acquisitions  = 0;
        ref_lost_rose = -1.0;
    endtask

    task automatic power_up(input real scale);
        rst_n = 1'b0;
        model.restart(scale);
        repeat (4) @(posedge ref_clk);
        #1;
        clear_watch();
        rst_n   = 1'b1;
        started = $realtime;
    endtask

    task automatic use_table(input string name);
        if (name == "tt")
            model.load_tt();
        else if (name == "ss")
            model.load_ss();
        else if (name == "ff")
            model.load_ff();
        else
            $fatal(1, "no ring table %s", name);
    endtask

    // runs until lock, the failure state or the time limit
    task automatic wait_outcome(input real limit);
        real deadline;
        deadline = $realtime + limit;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && $realtime < deadline)
            #(NS);
    endtask

    task automatic wait_state(input int state, input real limit);
        real deadline;
        deadline = $realtime + limit;
        while (dut.state != state && $realtime < deadline)
            @(posedge ref_clk);
    endtask

    function automatic real vmid();
        return 0.43 * model.ring_vdd;
    endfunction

    function automatic real vcallo();
        return 0.27 * model.ring_vdd;
    endfunction

    function automatic real vcalhi();
        return 0.59 * model.ring_vdd;
    endfunction

    // FB edges in a 64-cycle band window, and in a 128-cycle trim window at N = 8
    function automatic real band_count(input int b, input int divide);
        return model.ring_at(b, vmid()) * 256.0 / divide;
    endfunction

    function automatic real trim_count(input int b, input real v);
        return model.ring_at(b, v) * 64.0;
    endfunction

    // where 16N sits in a band's trim span, 0 at VCALHI and 1 at VCALLO
    function automatic real span_position(input int b, input int divide);
        return (16.0 * divide - trim_count(b, vcalhi())) / (trim_count(b, vcallo()) - trim_count(b, vcalhi()));
    endfunction

    function automatic int nearest_band(input int divide);
        int b;
        int found;
        found = 0;
        for (b = 1; b < 16; b++)
            if (magnitude(band_count(b, divide) - 64.0) < magnitude(band_count(found, divide) - 64.0))
                found = b;
        return found;
    endfunction

    function automatic int trim_code(input int lo, input int hi, input int divide, input int k);
        int quotient;
        int rounded;
        if (lo - hi <= 0)
            return 63;
        quotient = (k * divide) / (8 * (lo - hi));
        rounded  = (quotient + 1) / 2;
        return rounded > 63 ? 63 : rounded < 8 ? 8 : rounded;
    endfunction

    function automatic real clamp_code(input real code);
        return code > 63.0 ? 63.0 : code < 8.0 ? 8.0 : code;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // the loop after calibration, checked against the ring table
    task automatic check_locked(input int divide, input real k);
        logic [31:0] status;
        logic [31:0] lo;
        logic [31:0] hi;
        real target;
        real ideal_lo;
        real ideal_hi;
        real exact;
        real tolerance;
        real nearest;
        real lock_time;
        real slack;
        bit  was_tried;
        int  searched;
        int  i;

        check(lock === 1'b1, "no lock");
        check(cal_fail === 1'b0, "CAL_FAIL set");
        if (lock !== 1'b1)
            return;
        lock_time = lock_rose - started;
        if (lock_time > worst_lock_time)
            worst_lock_time = lock_time;
        $display("  band %0d, icode %0d, lock after %0.3f us", band, icode, lock_time / US);
        for (i = 0; i < trials; i++)
            $display("  counted band %0d: %0d, table %0.2f", tried_band[i], tried_count[i],
                     band_count(tried_band[i], divide));
        check(lock_time < LOCK_TIME, $sformatf("lock after %0.3f us", lock_time / US));
        check(div_n == divide, $sformatf("N = %0d in lock", div_n));
        check(force_vctrl === 1'b0 && pfd_rst_n === 1'b1 && vsel == 2'b00 && enable === 1'b1,
              "loop not released in lock");
        check(ref_lost === 1'b0 && ref_lost_rose < 0.0, "REF_LOST set during calibration");

        read_register(STATUS, status);
        check(status[0] && !status[1] && status[18:16] == LOCKED, $sformatf("STATUS 0x%08h", status));
        check(status[7:4] == band && status[13:8] == icode, "STATUS band or icode differs from the ports");

        // the band holds N inside the trim range
        target = divide * 0.25;
        check(model.ring_at(band, vcalhi()) < target && target < model.ring_at(band, vcallo()),
              $sformatf("band %0d does not hold %0.2f GHz", band, target));

        // the search's band was counted, and no counted band came nearer 64
        searched = band - expected_step;
        check(trim_first == searched && trim_steps == (expected_step != 0),
              $sformatf("trim started in band %0d and stepped %0d times", trim_first, trim_steps));
        was_tried = 1'b0;
        nearest   = 1.0e9;
        for (i = 0; i < trials; i++) begin
            if (tried_band[i] == searched)
                was_tried = 1'b1;
            if (magnitude(band_count(tried_band[i], divide) - 64.0) < nearest)
                nearest = magnitude(band_count(tried_band[i], divide) - 64.0);
        end
        check(was_tried, $sformatf("band %0d never counted", searched));
        check(magnitude(band_count(searched, divide) - 64.0) <= nearest + 1.0,
              $sformatf("band %0d is %0.2f counts from 64, a counted band %0.2f", searched,
                        magnitude(band_count(searched, divide) - 64.0), nearest));

        // trim counts and the code
        read_register(COUNT_LO, lo);
        read_register(COUNT_HI, hi);
        ideal_lo = trim_count(band, vcallo());
        ideal_hi = trim_count(band, vcalhi());
        if (lo > hi)
            $display("  16N sits at %0.2f of the span from COUNT_HI %0d to COUNT_LO %0d (at least 0.10 and at most 0.90)",
                     (16.0 * divide - hi) / (lo - hi), hi, lo);
        // the second trim counts over half the window, so each count may be two off
        slack = expected_step != 0 ? 4.0 : 2.0;
        check(magnitude(lo - ideal_lo) <= 0.75 * slack, $sformatf("COUNT_LO %0d against %0.2f", lo, ideal_lo));
        check(magnitude(hi - ideal_hi) <= 0.75 * slack, $sformatf("COUNT_HI %0d against %0.2f", hi, ideal_hi));
        check(icode == trim_code(lo, hi, divide, int'(k * 16.0)),
              $sformatf("icode %0d, counts give %0d", icode, trim_code(lo, hi, divide, int'(k * 16.0))));
        exact     = k * divide / (ideal_lo - ideal_hi);
        tolerance = 0.75 + slack * exact / (ideal_lo - ideal_hi - slack);
        check(magnitude(icode - clamp_code(exact)) <= tolerance,
              $sformatf("icode %0d, loop equation %0.2f", icode, exact));
        check(icode >= 8 && icode <= 63, "icode outside 8..63");

        // and holds it
        #(2.0 * US);
        check(lock === 1'b1 && lock_fell < lock_rose, "lock lost within 2 us");
    endtask

    task automatic check_failed(input string why);
        logic [31:0] status;
        check(cal_fail === 1'b1, $sformatf("no CAL_FAIL (%s)", why));
        check(lock === 1'b0 && lock_rose < 0.0, "LOCK asserted");
        check(force_vctrl === 1'b1 && vsel == 2'b00, "VCTRL not held at VMID");
        check(pfd_rst_n === 1'b0, "detector not held in reset");
        read_register(STATUS, status);
        check(status[1] && !status[0] && status[18:16] == FAIL, $sformatf("STATUS 0x%08h", status));
        check(status[3] == expected_cause, $sformatf("STATUS cause bit %b", status[3]));
        #(2.0 * US);
        check(cal_fail === 1'b1 && lock === 1'b0 && dut.state == FAIL, "failure state left");
    endtask

    task automatic calibrate(input string corner, input int divide, input real scale);
        use_table(corner);
        power_up(scale);
        if (divide != 19) begin
            apb_write(DIVIDE, divide);
            clear_watch();
            started = $realtime;
        end
        wait_outcome(8.0 * US);
    endtask

    task automatic calibration_case(input string corner, input int divide);
        begin_case($sformatf("calibration, %s ring, N = %0d", corner, divide));
        calibrate(corner, divide, 1.0);
        check_locked(divide, K_RESET);
    endtask

    // a case whose ring misses N in every band
    task automatic every_band_case(input string corner, input int divide, input real scale, input bit slow);
        int b;
        bit premise;
        begin_case($sformatf("every band too %s, %s ring x %0.2f, N = %0d", slow ? "slow" : "fast", corner, scale, divide));
        use_table(corner);
        model.ring_scale = scale;
        premise = 1'b1;
        for (b = 0; b < 16; b++)
            if (slow ? band_count(b, divide) >= 64.0 : band_count(b, divide) <= 64.0)
                premise = 1'b0;
        check(premise, "the scaled ring has a band on the other side of N");
        calibrate(corner, divide, scale);
        check_failed("every band misses N");
    endtask

    task automatic stopped_ring_case();
        logic [31:0] hi;
        begin_case("ring stopped at VCALHI, tt ring, N = 14");
        use_table("tt");
        power_up(1.0);
        model.stop_above = (vmid() + vcalhi()) / 2.0;
        apb_write(DIVIDE, 14);
        wait_outcome(8.0 * US);
        read_register(COUNT_HI, hi);
        check(hi == 0, $sformatf("COUNT_HI %0d with the ring stopped", hi));
        check_failed("zero count");
    endtask

    // lock at tt for the cases that disturb a locked loop
    task automatic lock_up(input int divide);
        calibrate("tt", divide, 1.0);
        check(lock === 1'b1, "no lock to start from");
        #(1.0 * US);
    endtask

    task automatic reference_stop_case();
        logic [31:0] status;
        real returned;
        begin_case("REF stopped for 1 us in lock");
        lock_up(14);
        model.hold_reference(1.0 * US);
        while (model.ref_stopped_at < 0.0)
            #(NS);
        #(60.0 * NS);
        $display("  LOCK fell %0.1f ns and REF_LOST rose %0.1f ns after REF stopped",
                 (lock_fell - model.ref_stopped_at) / NS, (ref_lost_rose - model.ref_stopped_at) / NS);
        check(lock === 1'b0 && lock_fell >= model.ref_stopped_at && lock_fell - model.ref_stopped_at <= 50.0 * NS,
              $sformatf("LOCK fell %0.1f ns after REF stopped", (lock_fell - model.ref_stopped_at) / NS));
        check(ref_lost === 1'b1 && fb_edges_at_lost == 8, $sformatf("REF_LOST %b, rose on FB edge %0d after the last REF edge",
              ref_lost, fb_edges_at_lost));
        returned = model.ref_stopped_at + 1.0 * US;
        #(returned + 100.0 * NS - $realtime);
        read_register(STATUS, status);
        check(status[2] && !status[0], $sformatf("STATUS 0x%08h after REF returned", status));
        apb_write(STATUS, 32'h4);
        repeat (16) @(posedge ref_clk);
        read_register(STATUS, status);
        check(!status[2] && ref_lost === 1'b0, "REF_LOST not cleared by a write of 1");
        started = returned;
        lock_rose = -1.0;
        wait_outcome(6.0 * US);
        check(lock === 1'b1, "no lock after REF returned");
    endtask

    task automatic deleted_pulse_case();
        real deleted;
        begin_case("one REF pulse deleted in lock");
        lock_up(14);
        model.delete_reference_pulse();
        while (model.ref_skip != 0)
            #(NS);
        deleted = $realtime;
        #(2.0 * WINDOW + 40.0 * NS);
        $display("  LOCK fell %0.1f ns after the deleted pulse", (lock_fell - deleted) / NS);
        check(lock_fell >= deleted && lock_fell - deleted <= 2.0 * WINDOW,
              $sformatf("LOCK fell %0.1f ns after the deleted pulse", (lock_fell - deleted) / NS));
        check(ref_lost === 1'b0, "REF_LOST set by one missing pulse");
    endtask

    task automatic phase_case();
        int offset;
        real handed;
        begin_case("FB -2 to +2 ps from REF for 100 windows");
        lock_up(14);
        model.start_direct(-2.0, 4000.0);
        handed = $realtime;
        for (offset = -2; offset <= 2; offset++) begin
            #(20.0 * WINDOW);
            if (offset < 2)
                model.shift_direct(1.0);
        end
        check(lock === 1'b1 && lock_fell < handed, "LOCK dropped with FB within 2 ps of REF");
        check(dut.state == LOCKED, "calibration restarted");
        model.stop_direct();
    endtask

    task automatic reference_step_case(input real delay);
        real stepped;
        begin_case($sformatf("REF phase step of %0.0f ps in lock", delay));
        lock_up(14);
        model.step_reference(delay);
        stepped = $realtime;
        #(20.0 * WINDOW);
        check(lock === 1'b1 && lock_fell < stepped, "LOCK dropped after the step");
        check(dut.state == LOCKED, "calibration restarted");
    endtask

    task automatic slip_case();
        real slipped;
        begin_case("single FB slip in lock");
        lock_up(14);
        model.start_direct(0.0, 4000.0);
        #(2.0 * WINDOW);
        check(lock === 1'b1, "LOCK lost before the slip");
        model.drop_fb_edge();
        while (model.direct_drop != 0)
            #(NS);
        slipped = $realtime;
        #(2.0 * WINDOW + 40.0 * NS);
        $display("  LOCK fell %0.1f ns after the slip", (lock_fell - slipped) / NS);
        check(lock_fell >= slipped && lock_fell - slipped <= 2.0 * WINDOW,
              $sformatf("LOCK fell %0.1f ns after the slip", (lock_fell - slipped) / NS));
        model.stop_direct();
    endtask

    task automatic offset_case();
        real moved;
        begin_case("FB 1/64 fast in lock");
        lock_up(14);
        model.start_direct(0.0, 4000.0 * 64.0 / 65.0);
        moved = $realtime;
        #(2.0 * WINDOW + 40.0 * NS);
        $display("  LOCK fell %0.1f ns after the offset", (lock_fell - moved) / NS);
        check(lock_fell >= moved && lock_fell - moved <= 2.0 * WINDOW,
              $sformatf("LOCK fell %0.1f ns after the offset", (lock_fell - moved) / NS));
        model.stop_direct();
    endtask

    // a write of N in the given state restarts from the band search with the new N
    task automatic divide_write_case(input int state);
        localparam int FIRST = 19;
        localparam int SECOND = 12;
        begin_case($sformatf("write of N in state %0d", state));
        use_table("tt");
        power_up(state == FAIL ? 0.55 : 1.0);
        if (state == OFF) begin
            apb_write(CTRL, 32'h0);
            repeat (4) @(posedge ref_clk);
            check(dut.state == OFF && enable === 1'b0, "EN low does not stop the sequencer");
            apb_write(DIVIDE, SECOND);
            repeat (8) @(posedge ref_clk);
            check(dut.state == OFF && enable === 1'b0, "a write of N left the off state");
            clear_watch();
            started = $realtime;
            apb_write(CTRL, 32'h1);
        end else begin
            wait_state(state, 8.0 * US);
            check(dut.state == state, "state never reached");
            if (state == FAIL)
                model.ring_scale = 1.0;
            clear_watch();
            started = $realtime;
            apb_write(DIVIDE, SECOND);
            check(state_at_write == state, $sformatf("write landed in state %0d", state_at_write));
            repeat (3) @(posedge ref_clk);
            check(dut.state == START, "no restart after the write");
        end
        wait_outcome(8.0 * US);
        check(search_starts == 1 && search_divide == SECOND && trials > 0 && tried_band[0] == 8,
              $sformatf("band search started %0d times, N = %0d, first band %0d", search_starts, search_divide,
                        tried_band[0]));
        check_locked(SECOND, K_RESET);
    endtask

    task automatic start_bit_case();
        begin_case("START bit in lock");
        lock_up(14);
        clear_watch();
        started = $realtime;
        apb_write(CTRL, 32'h3);
        repeat (3) @(posedge ref_clk);
        check(dut.state == START, "no restart after START");
        wait_outcome(8.0 * US);
        check(search_starts == 1 && search_divide == 14, "band search not restarted with N = 14");
        check_locked(14, K_RESET);
    endtask

    // band 9 reads 64 - 1 or 64 + 1 counts at N = 14, with 8% between bands
    task automatic near_band_case(input int off);
        begin_case($sformatf("band count at 64 %s 1", off < 0 ? "-" : "+"));
        model.load_linear(0.7, 3.5 * (64.0 + off) / 64.0 * 1.08, 1.08, 3.0);
        power_up(1.0);
        apb_write(DIVIDE, 14);
        clear_watch();
        started = $realtime;
        wait_outcome(8.0 * US);
        check(band == 9, $sformatf("band %0d kept, band 9 reads %0.2f", band, band_count(9, 14)));
        check_locked(14, K_RESET);
    endtask

    // band 9 reads nearest 64 at N = 14, but 16N sits 4% of its trim span from one end, and the
    // neighbouring band towards 16N holds it at about 70%
    task automatic tie_case(input bit slow_end);
        int next;
        begin_case($sformatf("tie at N = 14, band 9 near its %s end", slow_end ? "slow" : "fast"));
        if (slow_end)
            model.load_bent(0.7, 3.92142, 1.09107, 3.0, 1.0);
        else
            model.load_bent(0.7, 3.70592, 1.08808, 1.0, 3.0);
        next = slow_end ? 10 : 8;
        $display("  band 9 at %0.3f of its span, band %0d at %0.3f", span_position(9, 14), next,
                 span_position(next, 14));
        check(nearest_band(14) == 9 && (slow_end ? span_position(9, 14) < 0.1 : span_position(9, 14) > 0.9) &&
              span_position(next, 14) > 0.2 && span_position(next, 14) < 0.8, "the table is not such a tie");
        power_up(1.0);
        apb_write(DIVIDE, 14);
        clear_watch();
        started = $realtime;
        wait_outcome(8.0 * US);
        check(band == next, $sformatf("band %0d in use, band %0d holds N", band, next));
        expected_step = next - 9;
        check_locked(14, K_RESET);
        expected_step = 0;
    endtask

    // the failure state with the band the trim ended in
    task automatic check_failed_in(input int expected_band, input int expected_steps, input string why);
        logic [31:0] status;
        check(band == expected_band && trim_steps == expected_steps,
              $sformatf("band %0d after %0d steps in the trim, not band %0d after %0d", band, trim_steps,
                        expected_band, expected_steps));
        read_register(STATUS, status);
        check(status[7:4] == expected_band, $sformatf("STATUS band %0d", status[7:4]));
        check_failed(why);
    endtask

    // band 9 fails at its slow end, and band 10 at its fast end
    task automatic second_miss_case();
        begin_case("tie at N = 14, band 9 near its slow end and band 10 near its fast end");
        model.load_bent(0.7, 4.06965, 1.13232, 3.0, 1.0);
        $display("  band 9 at %0.3f of its span, band 10 at %0.3f", span_position(9, 14), span_position(10, 14));
        check(nearest_band(14) == 9 && span_position(9, 14) < 0.1 && span_position(10, 14) > 0.9,
              "the table does not miss in both bands");
        power_up(1.0);
        apb_write(DIVIDE, 14);
        clear_watch();
        wait_outcome(8.0 * US);
        check(trim_first == 9, $sformatf("trim started in band %0d", trim_first));
        check_failed_in(10, 1, "second trim missed");
    endtask

    // 16N sits 5% of the span from the fast end of band 0, or from the slow end of band 15
    task automatic end_band_case(input bit slowest);
        int last;
        last = slowest ? 15 : 0;
        begin_case($sformatf("band %0d too %s, N = %0d", last, slowest ? "fast" : "slow", slowest ? 10 : 19));
        if (slowest)
            model.load_linear(0.7, 4.8029, 1.08, 3.0);
        else
            model.load_linear(0.7, 2.4029, 1.08, 3.0);
        $display("  band %0d at %0.3f of its span", last, span_position(last, slowest ? 10 : 19));
        check(nearest_band(slowest ? 10 : 19) == last &&
              (slowest ? span_position(last, 10) > 0.0 && span_position(last, 10) < 0.1
                       : span_position(last, 19) > 0.9 && span_position(last, 19) < 1.0),
              "the table does not end near the last band's end");
        power_up(1.0);
        if (slowest)
            apb_write(DIVIDE, 10);
        clear_watch();
        wait_outcome(8.0 * US);
        check_failed_in(last, 0, "no band beyond the last");
    endtask

    // straight-line ring of a given gain: the code must follow the loop equation
    task automatic gain_case(input real kvco, input int divide);
        real exact;
        begin_case($sformatf("Kvco %0.1f GHz/V, N = %0d", kvco, divide));
        model.load_linear(0.7, divide * 0.25 * 1.02, 1.08, kvco);
        power_up(1.0);
        if (divide != 19) begin
            apb_write(DIVIDE, divide);
            clear_watch();
            started = $realtime;
        end
        wait_outcome(8.0 * US);
        exact = K_RESET * divide / (kvco * 0.32 * 0.7 * 64.0);
        $display("  loop equation %0.2f", exact);
        check(magnitude(icode - clamp_code(exact)) <= 0.75 + 2.0 * exact / (kvco * 0.32 * 0.7 * 64.0 - 2.0),
              $sformatf("icode %0d, loop equation %0.2f", icode, exact));
        check_locked(divide, K_RESET);
    endtask

    task automatic register_case();
        logic [31:0] data;
        logic        error;
        begin_case("APB registers");
        use_table("tt");
        power_up(1.0);

        // reset values
        read_register(CTRL, data);
        check(data == 32'h1, $sformatf("CTRL reset 0x%08h", data));
        read_register(DIVIDE, data);
        check(data == 32'd19, $sformatf("DIVIDE reset 0x%08h", data));
        read_register(BAND_SET, data);
        check(data == 32'd8, $sformatf("BAND_SET reset 0x%08h", data));
        read_register(ICODE_SET, data);
        check(data == 32'd16, $sformatf("ICODE_SET reset 0x%08h", data));
        read_register(TRIM_K, data);
        check(data == 32'd946, $sformatf("TRIM_K reset 0x%08h", data));
        read_register(STATUS, data);
        check(data[2:0] == 3'b000 && data[18:16] == START, $sformatf("STATUS after reset 0x%08h", data));
        read_register(COUNT_LO, data);
        check(data == 32'd0, $sformatf("COUNT_LO reset 0x%08h", data));
        read_register(COUNT_HI, data);
        check(data == 32'd0, $sformatf("COUNT_HI reset 0x%08h", data));

        // read and write, unused bits read zero
        apb_write(BAND_SET, 32'hffff_fff5);
        read_register(BAND_SET, data);
        check(data == 32'h5, $sformatf("BAND_SET 0x%08h", data));
        apb_write(ICODE_SET, 32'hffff_ffea);
        read_register(ICODE_SET, data);
        check(data == 32'h2a, $sformatf("ICODE_SET 0x%08h", data));
        apb_write(TRIM_K, 32'hffff_f5a5);
        read_register(TRIM_K, data);
        check(data == 32'h5a5, $sformatf("TRIM_K 0x%08h", data));
        apb_write(TRIM_K, 32'd946);
        apb_write(DIVIDE, 32'hffff_ffee);
        read_register(DIVIDE, data);
        check(data == 32'he, $sformatf("DIVIDE 0x%08h", data));
        apb_write(CTRL, 32'hffff_fffd);
        read_register(CTRL, data);
        check(data == 32'hd, $sformatf("CTRL 0x%08h", data));
        check(band == 4'h5 && icode == 6'h2a, "overrides do not reach BAND and ICODE");
        apb_write(CTRL, 32'h3);
        read_register(CTRL, data);
        check(data == 32'h1, $sformatf("CTRL after START 0x%08h, START must read 0", data));
        apb_write(CTRL, 32'h0);
        read_register(CTRL, data);
        check(data == 32'h0 && enable === 1'b0, "EN not cleared");
        apb_write(CTRL, 32'h1);

        // read-only registers keep their value
        read_register(STATUS, data);
        apb_write(STATUS, 32'hffff_fffb);
        apb_write(COUNT_LO, 32'hffff_ffff);
        apb_write(COUNT_HI, 32'hffff_ffff);
        read_register(COUNT_LO, data);
        check(data == 32'd0, "COUNT_LO written");
        read_register(COUNT_HI, data);
        check(data == 32'd0, "COUNT_HI written");

        // errors for holes and unaligned addresses
        apb_read(8'h20, data, error);
        check(error === 1'b1 && data == 32'd0, "no pslverr at 0x20");
        apb_read(8'hfc, data, error);
        check(error === 1'b1, "no pslverr at 0xfc");
        apb_read(8'h05, data, error);
        check(error === 1'b1, "no pslverr at 0x05");

        // the counts once calibrated
        wait_outcome(8.0 * US);
        check(lock === 1'b1, "no lock after the register writes");
        read_register(COUNT_LO, data);
        check(data > 32'd0 && data == dut.count_lo, $sformatf("COUNT_LO 0x%08h", data));
        read_register(COUNT_HI, data);
        check(data > 32'd0 && data == dut.count_hi, $sformatf("COUNT_HI 0x%08h", data));
    endtask

    task automatic override_case();
        int visits;
        begin_case("BAND and ICODE overrides");
        use_table("tt");
        power_up(1.0);
        wait_outcome(8.0 * US);
        apb_write(BAND_SET, 3);
        apb_write(ICODE_SET, 30);
        clear_watch();
        started = $realtime;
        apb_write(CTRL, 32'hf);
        visits = 0;
        while (lock !== 1'b1 && $realtime < started + 8.0 * US) begin
            @(posedge ref_clk);
            if (dut.state == SEARCH || dut.state == TRIM)
                visits = visits + 1;
        end
        check(visits == 0, "search or trim ran with both overrides");
        check(lock === 1'b1 && band == 3 && icode == 30, $sformatf("band %0d, icode %0d", band, icode));

        clear_watch();
        started = $realtime;
        apb_write(CTRL, 32'h7);
        wait_outcome(8.0 * US);
        check(search_starts == 0 && band == 3, "band search ran with BAND_OVR");
        check(lock === 1'b1 && icode == dut.trim_icode && icode != 30, $sformatf("trim skipped, icode %0d", icode));
    endtask

    // with the pump at code 0 the loop never locks, and calibration must start again
    task automatic no_lock_case();
        real released;
        begin_case("no lock after release, pump code 0");
        use_table("tt");
        power_up(1.0);
        apb_write(BAND_SET, 4);
        apb_write(ICODE_SET, 0);
        apb_write(CTRL, 32'hf);
        wait_state(ACQUIRE, 2.0 * US);
        released = $realtime;
        check(dut.state == ACQUIRE, "loop never released");
        wait_state(START, 6.0 * US);
        $display("  restart %0.1f windows after release", ($realtime - released) / WINDOW);
        check(dut.state == START && lock_rose < 0.0, "no restart without lock");
        check($realtime - released <= 17.0 * WINDOW, "restart later than 16 windows");
    endtask

    // the loop never locks once released, so the third acquisition given up ends in the failure state
    task automatic never_lock_case();
        logic [31:0] status;
        begin_case("no lock in three acquisitions, band 4 and pump code 0 through the overrides, N = 14");
        use_table("tt");
        power_up(1.0);
        apb_write(BAND_SET, 4);
        apb_write(ICODE_SET, 0);
        apb_write(CTRL, 32'hd);
        apb_write(DIVIDE, 14);
        clear_watch();
        started = $realtime;
        wait_outcome(40.0 * US);
        $display("  CAL_FAIL %0.2f us after the write, after %0d acquisitions and %0d band searches",
                 ($realtime - started) / US, acquisitions, search_starts);
        check(cal_fail === 1'b1 && dut.state == FAIL, "no CAL_FAIL after acquisitions without lock");
        check(acquisitions == 3 && search_starts == 0, $sformatf("%0d acquisitions and %0d band searches",
              acquisitions, search_starts));
        expected_cause = 1'b1;
        check_failed("three acquisitions without lock");
        expected_cause = 1'b0;

        // START clears the count, so the next attempt is released and given up again
        clear_watch();
        apb_write(CTRL, 32'hf);
        wait_state(ACQUIRE, 4.0 * US);
        read_register(STATUS, status);
        check(dut.state == ACQUIRE && !status[3] && !status[1], $sformatf("STATUS 0x%08h after START", status));
        wait_state(START, 6.0 * US);
        check(dut.state == START && cal_fail === 1'b0, "first acquisition after START ended in the failure state");
    endtask

    // REF stops for 1 us in the given state, before any lock
    task automatic reference_stop_in_case(input int state);
        logic [31:0] status;
        real delay;
        begin_case($sformatf("REF stopped for 1 us in state %0d, tt ring, N = 14", state));
        use_table("tt");
        power_up(1.0);
        apb_write(DIVIDE, 14);
        clear_watch();
        wait_state(state, 8.0 * US);
        check(dut.state == state, "state never reached");
        repeat (20) @(posedge ref_clk);
        model.hold_reference(1.0 * US);
        while (model.ref_stopped_at < 0.0)
            #(NS);
        #(500.0 * NS);
        delay = ref_lost_rose - model.ref_stopped_at;
        $display("  REF_LOST rose %0.1f ns after REF stopped, on the FB edge %0d after the last REF edge",
                 delay / NS, fb_edges_at_lost);
        check(ref_lost === 1'b1 && ref_lost_rose >= model.ref_stopped_at && fb_edges_at_lost == 8,
              $sformatf("REF_LOST %b, rose on FB edge %0d", ref_lost, fb_edges_at_lost));
        check(enable === 1'b1 && lock === 1'b0 && cal_fail === 1'b0, "EN low, LOCK or CAL_FAIL set with REF stopped");
        #(model.ref_stopped_at + 1.0 * US - $realtime);
        clear_watch();
        started = $realtime;
        #(100.0 * NS);
        read_register(STATUS, status);
        check(status[2], $sformatf("STATUS 0x%08h after REF returned", status));
        apb_write(STATUS, 32'h4);
        wait_outcome(6.0 * US);
        check(search_starts == 1, $sformatf("%0d band searches after REF returned", search_starts));
        check_locked(14, K_RESET);
        check(ref_lost === 1'b0, "REF_LOST set again");
    endtask

    // FB runs at a fixed ratio to REF from reset release, through the search and the trim
    task automatic fb_ratio_case(input real ratio);
        real released;
        int  visits;
        begin_case($sformatf("FB at %0.2f x REF through calibration", ratio));
        use_table("tt");
        power_up(1.0);
        model.start_direct(0.0, 4000.0 / ratio);
        released = $realtime;
        visits = 0;
        while ($realtime < released + 4.0 * US) begin
            @(posedge ref_clk);
            if (dut.state == SEARCH || dut.state == TRIM)
                visits = visits + 1;
        end
        check(visits > 0 && enable === 1'b1, "no band search or trim ran");
        check(ref_lost === 1'b0 && ref_lost_rose < released, $sformatf("REF_LOST rose %0.1f ns after release",
              (ref_lost_rose - released) / NS));
        model.stop_direct();
    endtask

    // trim windows whose start falls at every eighth of an FB period, counts of known fraction
    task automatic trim_phase_case();
        localparam real EXACT_LO = 236.4;
        localparam real EXACT_HI = 210.7;
        int  step;
        int  lo_seen [0:1];
        int  hi_seen [0:1];
        int  lo;
        int  hi;
        real period_lo;
        real period_hi;
        begin_case("FB phase swept at the trim window start, N = 14");
        period_lo = 128.0 * 4000.0 / EXACT_LO;
        period_hi = 128.0 * 4000.0 / EXACT_HI;
        lo_seen = '{0, 0};
        hi_seen = '{0, 0};
        for (step = 0; step < 16; step++) begin
            use_table("tt");
            power_up(1.0);
            model.start_direct_trim(step * period_lo / 16.0, period_lo, period_hi);
            apb_write(DIVIDE, 14);
            apb_write(CTRL, 32'h5);
            wait_state(RELEASE, 4.0 * US);
            lo = dut.count_lo;
            hi = dut.count_hi;
            check(dut.state == RELEASE, $sformatf("trim did not pass at step %0d, counts %0d and %0d", step, lo, hi));
            check(lo == $floor(EXACT_LO) || lo == $ceil(EXACT_LO), $sformatf("COUNT_LO %0d at step %0d", lo, step));
            check(hi == $floor(EXACT_HI) || hi == $ceil(EXACT_HI), $sformatf("COUNT_HI %0d at step %0d", hi, step));
            if (lo == $floor(EXACT_LO)) lo_seen[0]++;
            if (lo == $ceil(EXACT_LO))  lo_seen[1]++;
            if (hi == $floor(EXACT_HI)) hi_seen[0]++;
            if (hi == $ceil(EXACT_HI))  hi_seen[1]++;
            wait_state(ACQUIRE, 200.0 * NS);
            check(icode == trim_code(lo, hi, 14, int'(K_RESET * 16.0)),
                  $sformatf("icode %0d from counts %0d and %0d", icode, lo, hi));
            model.stop_direct();
        end
        $display("  COUNT_LO %0d floor and %0d ceiling, COUNT_HI %0d and %0d", lo_seen[0], lo_seen[1],
                 hi_seen[0], hi_seen[1]);
        check(lo_seen[0] > 0 && lo_seen[1] > 0 && hi_seen[0] > 0 && hi_seen[1] > 0,
              "the sweep did not reach both the floor and the ceiling of each count");
    endtask

    initial begin
        rst_n   = 1'b0;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = 8'h00;
        pwdata  = 32'd0;
        previous_state = 0;
        if (!$value$plusargs("only=%d", only))
            only = 0;
        clear_watch();

        if (pick()) calibration_case("tt", 10);
        if (pick()) calibration_case("tt", 14);
        if (pick()) calibration_case("tt", 19);
        if (pick()) calibration_case("ss", 10);
        if (pick()) calibration_case("ss", 14);
        if (pick()) calibration_case("ss", 19);
        if (pick()) calibration_case("ff", 10);
        if (pick()) calibration_case("ff", 14);
        if (pick()) calibration_case("ff", 19);

        if (pick()) every_band_case("tt", 19, 0.55, 1'b1);
        if (pick()) every_band_case("ff", 10, 1.4, 1'b0);
        if (pick()) stopped_ring_case();

        if (pick()) reference_stop_case();
        if (pick()) deleted_pulse_case();
        if (pick()) phase_case();
        if (pick()) reference_step_case(400.0);
        if (pick()) reference_step_case(1500.0);
        if (pick()) slip_case();
        if (pick()) offset_case();

        if (pick()) divide_write_case(OFF);
        if (pick()) divide_write_case(START);
        if (pick()) divide_write_case(SEARCH);
        if (pick()) divide_write_case(TRIM);
        if (pick()) divide_write_case(RELEASE);
        if (pick()) divide_write_case(ACQUIRE);
        if (pick()) divide_write_case(LOCKED);
        if (pick()) divide_write_case(FAIL);
        if (pick()) start_bit_case();

        if (pick()) near_band_case(-1);
        if (pick()) near_band_case(1);

        if (pick()) tie_case(1'b1);
        if (pick()) tie_case(1'b0);
        if (pick()) second_miss_case();
        if (pick()) end_band_case(1'b0);
        if (pick()) end_band_case(1'b1);

        if (pick()) gain_case(1.5, 10);
        if (pick()) gain_case(1.5, 19);
        if (pick()) gain_case(5.0, 10);
        if (pick()) gain_case(5.0, 19);

        if (pick()) register_case();
        if (pick()) override_case();
        if (pick()) no_lock_case();
        if (pick()) never_lock_case();

        if (pick()) reference_stop_in_case(SEARCH);
        if (pick()) reference_stop_in_case(TRIM);
        if (pick()) reference_stop_in_case(ACQUIRE);
        if (pick()) fb_ratio_case(0.5);
        if (pick()) fb_ratio_case(3.0);
        if (pick()) trim_phase_case();

        $display("worst_lock_time_us = %0.3f", worst_lock_time / US);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
