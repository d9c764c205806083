`timescale 1ps/1fs

module loop_model (
    output logic       ref_clk,
    output logic       fb_clk,
    input  logic [4:0] div_n,
    input  logic [3:0] band,
    input  logic [5:0] icode,
    input  logic       force_vctrl,
    input  logic [1:0] vsel,
    input  logic       pfd_rst_n,
    input  logic       enable
);

    localparam real REF_PERIOD = 4000.0;
    localparam real MAX_STEP   = 500.0;
    localparam real TOLERANCE  = 1.0e-3;
    localparam real NEVER      = 1.0e18;

    // ladder ratios of VDD for VSEL 00, 01, 10
    localparam real VMID_RATIO   = 0.43;
    localparam real VCALLO_RATIO = 0.27;
    localparam real VCALHI_RATIO = 0.59;

    // forcing path 1 kOhm into 26 pF
    localparam real FORCE_TAU = 26000.0;

    localparam real R1        = 4.0e3;
    localparam real C1        = 25.0e-12;
    localparam real ICP_UNIT  = 2.5e-6;
    localparam int  MAX_POINTS = 8;

    // ring table
    real    ring_vdd;
    integer ring_points;
    real    ring_vctrl [0:MAX_POINTS-1];
    real    ring_ghz [0:16*MAX_POINTS-1];

    // case settings
    real ring_scale;
    real stop_above;

    // reference controls
    real    ref_hold_until;
    integer ref_skip;
    real    ref_step;
    real    ref_stopped_at;

    // FB straight from a schedule in place of the ring
    bit     direct;
    real    direct_period;
    real    direct_period_lo;
    real    direct_period_hi;
    bit     direct_by_vsel;
    real    direct_rise;
    real    direct_fall;
    integer direct_drop;

    // loop state
    real    vctrl;
    real    vctrl_ring;
    integer pfd;
    real    ring_phase;
    real    fb_threshold;
    real    fb_divide;
    real    ref_next;

    task automatic load_tt;
        `include "tt.svh"
    endtask

    task automatic load_ss;
        `include "ss.svh"
    endtask

    task automatic load_ff;
        `include "ff.svh"
    endtask

    // bands a fixed ratio apart, straight lines of one slope, centred on band 8 at VMID
    task automatic load_linear(input real vdd, input real band8_ghz, input real step, input real kvco_ghz_per_v);
        load_bent(vdd, band8_ghz, step, kvco_ghz_per_v, kvco_ghz_per_v);
    endtask

    // the same with one slope below VMID and another above it
    task automatic load_bent(input real vdd, input real band8_ghz, input real step, input real fast_slope,
                             input real slow_slope);
        integer b;
        ring_vdd      = vdd;
        ring_points   = 3;
        ring_vctrl[0] = 0.15;
        ring_vctrl[1] = VMID_RATIO * vdd;
        ring_vctrl[2] = vdd - 0.25;
        for (b = 0; b < 16; b++) begin
            ring_ghz[b*MAX_POINTS]     = band8_ghz * step ** (8 - b) + fast_slope * (ring_vctrl[1] - ring_vctrl[0]);
            ring_ghz[b*MAX_POINTS + 1] = band8_ghz * step ** (8 - b);
            ring_ghz[b*MAX_POINTS + 2] = band8_ghz * step ** (8 - b) - slow_slope * (ring_vctrl[2] - ring_vctrl[1]);
        end
    endtask

    function automatic real table_ghz(input integer b, input real v);
        integer i;
        i = 0;
        while (i < ring_points - 2 && v > ring_vctrl[i+1])
            i++;
        return ring_ghz[b*MAX_POINTS + i] + (ring_ghz[b*MAX_POINTS + i + 1] - ring_ghz[b*MAX_POINTS + i]) *
               (v - ring_vctrl[i]) / (ring_vctrl[i+1] - ring_vctrl[i]);
    endfunction

    // what the ring runs at in this case, in GHz
    function automatic real ring_at(input integer b, input real v);
        real ghz;
        if (v > stop_above)
            return 0.0;
        ghz = ring_scale * table_ghz(b, v);
        return ghz > 0.0 ? ghz : 0.0;
    endfunction

    function automatic real forced_level(input logic [1:0] select);
        case (select)
            2'b01:   return VCALLO_RATIO * ring_vdd;
            2'b10:   return VCALHI_RATIO * ring_vdd;
            default: return VMID_RATIO * ring_vdd;
        endcase
    endfunction

    function automatic real pump_current();
        return icode * ICP_UNIT * ring_vdd / 0.7;
    endfunction

    task automatic restart(input real scale);
        ring_scale     = scale;
        stop_above     = 1.0e3;
        ref_hold_until = 0.0;
        ref_skip       = 0;
        ref_step       = 0.0;
        ref_stopped_at = -1.0;
        direct         = 1'b0;
        direct_by_vsel = 1'b0;
        direct_drop    = 0;
        vctrl          = 0.0;
        pfd            = 0;
        ring_phase     = 0.0;
        fb_threshold   = 1.0;
        fb_divide      = 2.0;
        fb_clk         = 1'b0;
    endtask

    // stop REF from its next rising edge for the given time
    task automatic hold_reference(input real duration);
        ref_hold_until = ref_next + (ref_clk ? REF_PERIOD / 2.0 : 0.0) + duration;
    endtask

    task automatic delete_reference_pulse();
        ref_skip = 1;
    endtask

    // move every later REF edge by the given time
    task automatic step_reference(input real delay);
        ref_step = delay;
    endtask

    // hand FB to a schedule whose rising edges sit offset from REF's
    task automatic start_direct(input real offset, input real period);
        direct_period = period;
        direct_rise   = (ref_clk ? ref_next + REF_PERIOD / 2.0 : ref_next) + offset;
        direct_fall   = fb_clk ? $realtime + TOLERANCE : NEVER;
        direct        = 1'b1;
    endtask

    // the same with the period following VSEL, as a ring would at VCALLO and VCALHI
    task automatic start_direct_trim(input real offset, input real period_lo, input real period_hi);
        direct_period_lo = period_lo;
        direct_period_hi = period_hi;
        direct_by_vsel   = 1'b1;
        start_direct(offset, period_lo);
    endtask

    task automatic shift_direct(input real offset);
        direct_rise = direct_rise + offset;
    endtask

    task automatic drop_fb_edge();
        direct_drop = 1;
    endtask

    task automatic stop_direct();
        direct         = 1'b0;
        direct_by_vsel = 1'b0;
        ring_phase     = 0.0;
        fb_threshold   = fb_clk ? fb_divide / 2.0 : fb_divide;
    endtask

    // one event loop makes both clocks, so their order does not depend on the simulator
    initial begin : world
        real now;
        real step;
        real ghz;
        real rate;
        real until_fb;
        real icp;

        ref_clk       = 1'b0;
        ref_next      = REF_PERIOD / 2.0;
        restart(1.0);
        load_tt();

        forever begin
            now = $realtime;

            // control voltage and ring rate over the next step
            icp = pump_current();
            if (force_vctrl || !pfd_rst_n)
                pfd = 0;
            vctrl_ring = vctrl - (pfd > 0 ? icp * R1 : 0.0) + (pfd < 0 ? icp * R1 : 0.0);
            ghz  = enable ? ring_at(band, vctrl_ring) : 0.0;
            rate = ghz * 1.0e-3;

            step = MAX_STEP;
            if (ref_next - now < step)
                step = ref_next - now;
            if (direct) begin
                if (direct_rise - now < step)
                    step = direct_rise - now;
                if (direct_fall - now < step)
                    step = direct_fall - now;
            end else if (rate > 0.0) begin
                until_fb = (fb_threshold - ring_phase) / rate;
                if (until_fb < step)
                    step = until_fb;
            end
            if (step < 0.0)
                step = 0.0;
            #(step);

            ring_phase = ring_phase + rate * step;
            if (force_vctrl)
                vctrl = forced_level(vsel) + (vctrl - forced_level(vsel)) * $exp(-step / FORCE_TAU);
            else if (pfd != 0)
                vctrl = vctrl - pfd * icp * step * 1.0e-12 / C1;
            if (vctrl < 0.0)
                vctrl = 0.0;
            if (vctrl > ring_vdd)
                vctrl = ring_vdd;
            now = $realtime;

            // divider output
            if (!direct && rate > 0.0 && ring_phase >= fb_threshold - TOLERANCE * rate) begin
                if (fb_clk) begin
                    fb_clk       = 1'b0;
                    fb_threshold = fb_divide;
                end else begin
                    fb_clk       = 1'b1;
                    ring_phase   = ring_phase - fb_divide;
                    fb_divide    = div_n < 2 ? 2.0 : div_n;
                    fb_threshold = fb_divide / 2.0;
                    fb_edge();
                end
            end
            if (direct && now >= direct_fall - TOLERANCE) begin
                fb_clk      = 1'b0;
                direct_fall = NEVER;
            end
            if (direct && now >= direct_rise - TOLERANCE) begin
                if (direct_drop > 0)
                    direct_drop = direct_drop - 1;
                else begin
                    fb_clk      = 1'b1;
                    direct_fall = direct_rise + direct_period / 2.0;
                    fb_edge();
                end
                if (direct_by_vsel)
                    direct_period = vsel == 2'b10 ? direct_period_hi : direct_period_lo;
                direct_rise = direct_rise + direct_period;
            end

            // reference
            if (now >= ref_next - TOLERANCE) begin
                if (ref_clk) begin
                    ref_clk  = 1'b0;
                    ref_next = ref_next + REF_PERIOD / 2.0 + ref_step;
                    ref_step = 0.0;
                end else if (ref_skip > 0) begin
                    ref_skip = ref_skip - 1;
                    ref_next = ref_next + REF_PERIOD;
                end else if (ref_next < ref_hold_until - TOLERANCE) begin
                    if (ref_stopped_at < 0.0)
                        ref_stopped_at = ref_next;
                    ref_next = ref_next + REF_PERIOD;
                end else begin
                    ref_clk       = 1'b1;
                    ref_next      = ref_next + REF_PERIOD / 2.0;
                    ref_edge();
                end
            end
        end
    end

    // three-state detector, where the first edge starts a pulse and the other ends it
    task automatic ref_edge();
        if (!force_vctrl && pfd_rst_n)
            pfd = pfd < 0 ? 0 : 1;
    endtask

    task automatic fb_edge();
        if (!force_vctrl && pfd_rst_n)
            pfd = pfd > 0 ? 0 : -1;
    endtask

endmodule
