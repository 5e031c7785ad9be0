// Two-dimensional training: delay code and one reference tap a sampler
`timescale 1ns/1ps

module train2d (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        frame_only,

    input  logic        ck_toggle_s,
    input  logic [7:0]  clock_timeout,
    input  logic [7:0]  win_cross,
    input  logic [7:0]  win_prbs,
    input  logic [2:0]  win_trim_log2,
    input  logic [7:0]  win_frame,
    input  logic [7:0]  code_now,
    input  logic [4:0]  v0_now,
    input  logic [4:0]  v1_now,

    output logic        pt_go,
    output logic [7:0]  pt_code,
    output logic [4:0]  pt_v0,
    output logic [4:0]  pt_v1,
    output logic [2:0]  pt_pattern,
    output logic [7:0]  pt_window,
    output logic [3:0]  pt_slip,
    input  logic        pt_done,
    input  logic        pt_timeout,
    input  logic [11:0] pt_err0,
    input  logic [11:0] pt_err1,
    input  logic [11:0] pt_ones0,
    input  logic [11:0] pt_ones1,
    input  logic [7:0]  pt_frame,

    output logic        busy,
    output logic        done,
    output logic        finish,
    output logic [2:0]  status,
    output logic [4:0]  step,
    output logic [63:0] cross0,
    output logic [63:0] cross1,
    output logic [3:0]  n_cross0,
    output logic [3:0]  n_cross1,
    output logic [7:0]  pitch,
    output logic [7:0]  eye_lo,
    output logic [7:0]  eye_hi,
    output logic [7:0]  edge_lo,
    output logic [7:0]  edge_hi,
    output logic [7:0]  edge0_lo,
    output logic [7:0]  edge0_hi,
    output logic [7:0]  edge1_lo,
    output logic [7:0]  edge1_hi,
    output logic [7:0]  trim_code0,
    output logic [7:0]  trim_code1,
    output logic [4:0]  vref0,
    output logic [4:0]  vref1,
    output logic [7:0]  centre,
    output logic [3:0]  slip_lock,
    output logic        locked,
    output logic [11:0] final_err0,
    output logic [11:0] final_err1
);
    localparam logic [2:0] ST_BUSY     = 3'd0;
    localparam logic [2:0] ST_TRAINED  = 3'd1;
    localparam logic [2:0] ST_NO_CLOCK = 3'd2;
    localparam logic [2:0] ST_NO_EYE   = 3'd3;
    localparam logic [2:0] ST_NO_TRIM  = 3'd4;
    localparam logic [2:0] ST_NO_LOCK  = 3'd5;

    localparam logic [2:0] PAT_PRBS7 = 3'd0;
    localparam logic [2:0] PAT_CLK10 = 3'd2;
    localparam logic [2:0] PAT_CLK01 = 3'd3;
    localparam logic [2:0] PAT_FRAME = 3'd4;

    localparam logic [4:0] T_IDLE     = 5'd0;
    localparam logic [4:0] T_CLOCK    = 5'd1;
    localparam logic [4:0] T_CROSS    = 5'd2;
    localparam logic [4:0] T_CROSS_W  = 5'd3;
    localparam logic [4:0] T_PITCH    = 5'd4;
    localparam logic [4:0] T_MERGE    = 5'd5;
    localparam logic [4:0] T_EYE      = 5'd6;
    localparam logic [4:0] T_EYE_W    = 5'd7;
    localparam logic [4:0] T_EYE_END  = 5'd8;
    localparam logic [4:0] T_TRIM_SEL = 5'd9;
    localparam logic [4:0] T_TRIM     = 5'd10;
    localparam logic [4:0] T_TRIM_W   = 5'd11;
    localparam logic [4:0] T_OPEN     = 5'd12;
    localparam logic [4:0] T_EDGE     = 5'd13;
    localparam logic [4:0] T_EDGE_W   = 5'd14;
    localparam logic [4:0] T_CENTRE   = 5'd15;
    localparam logic [4:0] T_FRAME    = 5'd16;
    localparam logic [4:0] T_FRAME_W  = 5'd17;
    localparam logic [4:0] T_FINAL    = 5'd18;
    localparam logic [4:0] T_FINAL_W  = 5'd19;
    localparam logic [4:0] T_DONE     = 5'd20;

    // Cycles that the derived values below take to follow a change of the
    // registers they come from (the longest chain is the trim's pick, 5
    // stages), one bit a cycle
    localparam logic [4:0] SETTLE      = 5'b11111;
    localparam logic [4:0] TAP_SETTLE  = 5'b00011;
    localparam logic [4:0] TRIM_SETTLE = 5'b00111;

    // A sampler's crossings closer than this are noise at one crossing, not
    // a UI apart: a UI is more than 32 codes on any line with under 8 UI of range
    localparam logic [7:0] PITCH_MIN = 8'd32;

    logic [4:0] state_now;
    logic [7:0] code;
    logic [7:0] timer;
    logic [3:0] toggles;
    logic       toggle_prev;
    logic       prev0, prev1;
    logic       refining;
    logic [7:0] done_code, coarse_to;
    logic [7:0] last0, last1;
    logic [7:0] widest;

    logic [3:0] i0, i1;
    logic [7:0] xa;
    logic [8:0] xb;
    logic       have_xa;
    logic       open_side, open_upper, other_left;

    logic       in_run;
    logic [7:0] run_lo;
    logic [7:0] best_lo, best_hi;
    logic [8:0] best_len;

    logic        sampler;
    logic [1:0]  attempt;
    logic        has_second;
    logic [7:0]  second_code;
    logic [7:0]  trim_code;
    logic        trim_pattern;
    logic [4:0]  tap;
    logic [15:0] sum;
    logic        high_at_0;

    logic       upper_window;
    logic [7:0] low_last, high_first, high_last;
    logic [8:0] lo0, lo1, hi0, hi1;
    logic       open0, open1;

    logic [4:0] settle_left;
    logic       point_in;
    logic       waiting;
    logic       ready;

    // Derived from the point's counts, one stage after pt_done
    logic        vote0, vote1;
    logic        bad0, bad1;
    logic [11:0] ones_own;
    logic        above_half, below_half;
    logic        framed;

    // Derived from the point's counts, stages 2 to 4 (trim)
    logic [8:0]  sum_low;
    logic [7:0]  sum_high;
    logic [15:0] sum_next;
    logic [4:0]  trimmed;

    // Derived from the training's own registers
    logic [8:0]  code_next;
    logic        code_zero, code_last;
    logic [7:0]  code_coarse, code_refine;
    logic        code_adjacent, code_at_target;
    logic [7:0]  slot0, slot1;
    logic        has_last0, has_last1;
    logic [4:0]  gap0_low, gap1_low;
    logic [3:0]  gap0_high, gap1_high;
    logic [7:0]  gap0, gap1;
    logic        wider0, wider1, gap0_first;
    logic [7:0]  head0, head1;
    logic        in0, in1, head0_first;
    logic        take0, more;
    logic [7:0]  next_x, next_dist;
    logic        next_same, next_wide;
    logic [4:0]  span_low;
    logic [4:0]  span_high;
    logic [8:0]  run_span, len_here;
    logic        tap_first, tap_last;
    logic [4:0]  tap_next;
    logic        longer;
    logic [7:0]  xb_less1;
    logic        eye_last;
    logic        eye_fits;
    logic [63:0] own_list;
    logic [3:0]  own_count;
    logic [7:0]  at_or_below, at_or_above;
    logic [7:0]  pick_below, pick_above;
    logic        found_below, found_above;
    logic [7:0]  below_xa, above_xb;
    logic        below_found, above_found;
    logic [7:0]  below_less1, above_less1, second_less1;
    logic [7:0]  xa_plus8, eye_lo_plus8, eye_lo_less8, eye_hi_less8;
    logic [8:0]  eye_hi_plus8;
    logic        low_room, low_span, high_room, high_span;
    logic [7:0]  low_first_w, low_last_w, high_first_w, high_last_w;
    logic [8:0]  high_first_less1;
    logic        low_last_hit, high_last_hit;
    logic        lo0_above, hi0_below;
    logic [8:0]  edge_lo_w, edge_hi_w;
    logic        no_common;
    logic        merge_end;
    logic        pitch_ok, any_cross, lower_first;
    logic [7:0]  first_x, last_x, end_floor;
    logic [8:0]  upper_len, after_first;
    logic [8:0]  mid_sum;

    logic [7:0]  start_here;
    logic [11:0] half_trim;
    logic [2:0]  trim_shift;

    // Take the entry of a list marked by a one-hot pick
    function automatic logic [7:0] pick_entry(input logic [63:0] list, input logic [7:0] pick);
        logic [7:0] value;
        value = 8'd0;
        for (int i = 0; i < 8; i++)
            value = value | (list[8*i +: 8] & {8{pick[i]}});
        return value;
    endfunction

    assign step       = state_now;
    assign ready      = !settle_left[0];
    assign start_here = in_run ? run_lo : code;
    assign waiting    = (state_now == T_CROSS_W) || (state_now == T_EYE_W) || (state_now == T_TRIM_W) ||
                        (state_now == T_EDGE_W) || (state_now == T_FRAME_W) || (state_now == T_FINAL_W);

    // Pipeline the decisions
    // Every value here is a register, so that no decision of the state
    // machine below goes through more than a few cells.  The state machine
    // reads them SETTLE cycles after each of its own moves, and one cycle
    // (up to TRIM_SETTLE on a trim) after each point's answer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vote0            <= 1'b0;
            vote1            <= 1'b0;
            bad0             <= 1'b0;
            bad1             <= 1'b0;
            ones_own         <= 12'd0;
            above_half       <= 1'b0;
            below_half       <= 1'b0;
            framed           <= 1'b0;
            sum_low          <= 9'd0;
            sum_high         <= 8'd0;
            sum_next         <= 16'd0;
            trimmed          <= 5'd0;
            code_next        <= 9'd0;
            code_zero        <= 1'b0;
            code_last        <= 1'b0;
            code_coarse      <= 8'd0;
            code_refine      <= 8'd0;
            code_adjacent    <= 1'b0;
            code_at_target   <= 1'b0;
            slot0            <= 8'd0;
            slot1            <= 8'd0;
            has_last0        <= 1'b0;
            has_last1        <= 1'b0;
            gap0_low         <= 5'd0;
            gap1_low         <= 5'd0;
            gap0_high        <= 4'd0;
            gap1_high        <= 4'd0;
            gap0             <= 8'd0;
            gap1             <= 8'd0;
            wider0           <= 1'b0;
            wider1           <= 1'b0;
            gap0_first       <= 1'b0;
            half_trim        <= 12'd0;
            trim_shift       <= 3'd0;
            head0            <= 8'd0;
            head1            <= 8'd0;
            in0              <= 1'b0;
            in1              <= 1'b0;
            head0_first      <= 1'b0;
            take0            <= 1'b0;
            more             <= 1'b0;
            next_x           <= 8'd0;
            next_dist        <= 8'd0;
            next_same        <= 1'b0;
            next_wide        <= 1'b0;
            span_low         <= 5'd0;
            span_high        <= 5'd0;
            run_span         <= 9'd0;
            tap_first        <= 1'b0;
            tap_next         <= 5'd0;
            tap_last         <= 1'b0;
            len_here         <= 9'd0;
            longer           <= 1'b0;
            xb_less1         <= 8'd0;
            eye_last         <= 1'b0;
            eye_fits         <= 1'b0;
            own_list         <= 64'd0;
            own_count        <= 4'd0;
            at_or_below      <= 8'd0;
            at_or_above      <= 8'd0;
            pick_below       <= 8'd0;
            pick_above       <= 8'd0;
            found_below      <= 1'b0;
            found_above      <= 1'b0;
            below_xa         <= 8'd0;
            above_xb         <= 8'd0;
            below_found      <= 1'b0;
            above_found      <= 1'b0;
            below_less1      <= 8'd0;
            above_less1      <= 8'd0;
            second_less1     <= 8'd0;
            xa_plus8         <= 8'd0;
            eye_lo_plus8     <= 8'd0;
            eye_lo_less8     <= 8'd0;
            eye_hi_less8     <= 8'd0;
            eye_hi_plus8     <= 9'd0;
            low_room         <= 1'b0;
            low_span         <= 1'b0;
            high_room        <= 1'b0;
            high_span        <= 1'b0;
            low_first_w      <= 8'd0;
            low_last_w       <= 8'd0;
            high_first_w     <= 8'd0;
            high_last_w      <= 8'd0;
            high_first_less1 <= 9'd0;
            low_last_hit     <= 1'b0;
            high_last_hit    <= 1'b0;
            lo0_above        <= 1'b0;
            hi0_below        <= 1'b0;
            merge_end        <= 1'b0;
            pitch_ok         <= 1'b0;
            any_cross        <= 1'b0;
            lower_first      <= 1'b0;
            first_x          <= 8'd0;
            last_x           <= 8'd0;
            end_floor        <= 8'd0;
            upper_len        <= 9'd0;
            after_first      <= 9'd0;
            edge_lo_w        <= 9'd0;
            edge_hi_w        <= 9'd0;
            no_common        <= 1'b0;
            mid_sum          <= 9'd0;
        end else begin
            // Trim settings from the register port, taken a cycle late
            half_trim  <= 12'd2 << win_trim_log2;
            trim_shift <= win_trim_log2 + 3'd3;

            // Point counts: majority of ones over 4 * window bits, errors, trim fraction
            vote0      <= pt_ones0 > {3'd0, win_cross, 1'b0};
            vote1      <= pt_ones1 > {3'd0, win_cross, 1'b0};
            bad0       <= pt_err0 != 12'd0;
            bad1       <= pt_err1 != 12'd0;
            ones_own   <= sampler ? pt_ones1 : pt_ones0;
            above_half <= ones_own > half_trim;
            below_half <= ones_own < half_trim;
            framed     <= pt_frame >= 8'd8;

            // Trim taps
            tap_first <= tap == 5'd0;
            tap_next  <= tap + 5'd1;
            tap_last  <= tap == 5'd31;

            // Trim sums over both patterns.  The half-ones code of each
            // pattern is sum / bits - 1/2, so their mean, rounded, is the
            // sum over both divided by 2 * bits.
            sum_low  <= {1'b0, sum[7:0]} + {1'b0, ones_own[7:0]};
            sum_high <= sum[15:8] + {4'd0, ones_own[11:8]};
            sum_next <= {sum_high + {7'd0, sum_low[8]}, sum_low[7:0]};
            trimmed  <= 5'(sum_next >> trim_shift);

            // Crossing scan: coarse steps of 4 codes (the last to 255), and
            // the codes after the last one scanned, one by one, where a
            // coarse point flipped
            code_next      <= {1'b0, code} + 9'd1;
            code_zero      <= code == 8'd0;
            code_last      <= code == 8'd255;
            code_coarse    <= (code >= 8'd252) ? 8'd255 : code + 8'd4;
            code_refine    <= done_code + 8'd1;
            code_adjacent  <= code == done_code + 8'd1;
            code_at_target <= code == coarse_to;
            slot0     <= (n_cross0 != 4'd8) ? 8'd1 << n_cross0[2:0] : 8'd0;
            slot1     <= (n_cross1 != 4'd8) ? 8'd1 << n_cross1[2:0] : 8'd0;

            // Gap from each sampler's last crossing to this code
            has_last0  <= n_cross0 != 4'd0;
            has_last1  <= n_cross1 != 4'd0;
            gap0_low   <= {1'b0, code[3:0]} - {1'b0, last0[3:0]};
            gap1_low   <= {1'b0, code[3:0]} - {1'b0, last1[3:0]};
            gap0_high  <= code[7:4] - last0[7:4];
            gap1_high  <= code[7:4] - last1[7:4];
            gap0       <= {gap0_high - {3'd0, gap0_low[4]}, gap0_low[3:0]};
            gap1       <= {gap1_high - {3'd0, gap1_low[4]}, gap1_low[3:0]};
            wider0     <= gap0 > widest;
            wider1     <= gap1 > widest;
            gap0_first <= gap0 >= gap1;

            // Next crossing of either sampler in code order
            head0       <= cross0[8*i0[2:0] +: 8];
            head1       <= cross1[8*i1[2:0] +: 8];
            in0         <= i0 < n_cross0;
            in1         <= i1 < n_cross1;
            head0_first <= head0 <= head1;
            take0       <= in0 && (!in1 || head0_first);
            more        <= in0 || in1;
            next_x      <= (in0 && (!in1 || head0_first)) ? head0 : head1;
            next_dist   <= next_x - xa;
            next_same   <= next_x == xa;
            next_wide   <= next_dist >= {1'b0, pitch[7:1]} && !next_same;
            merge_end   <= pitch == 8'd0 || !more;

            // Where no sampler crossed twice a UI apart: the first and the
            // last crossing of either, which end of the range beyond them is
            // longer, and the least UI in codes that a lone crossing leaves
            // (its sampler would have crossed again inside the range otherwise)
            pitch_ok    <= widest >= PITCH_MIN;
            any_cross   <= n_cross0 != 4'd0 || n_cross1 != 4'd0;
            first_x     <= (n_cross1 == 4'd0 || (n_cross0 != 4'd0 && cross0[7:0] <= cross1[7:0])) ?
                           cross0[7:0] : cross1[7:0];
            last_x      <= (n_cross1 == 4'd0 || (n_cross0 != 4'd0 && last0 >= last1)) ? last0 : last1;
            upper_len   <= 9'd256 - {1'b0, last_x};
            after_first <= 9'd256 - {1'b0, first_x};
            lower_first <= {1'b0, first_x} >= upper_len;
            end_floor   <= ({1'b0, last_x} >= after_first) ? last_x : after_first[7:0];

            // Eye run bookkeeping
            span_low  <= {1'b0, code[3:0]} - {1'b0, run_lo[3:0]};
            span_high <= {1'b0, code[7:4]} - {1'b0, run_lo[7:4]};
            run_span  <= {span_high - {4'd0, span_low[4]}, span_low[3:0]};
            len_here  <= in_run ? run_span + 9'd1 : 9'd1;
            longer    <= len_here > best_len;
            xb_less1  <= 8'(xb - 9'd1);
            eye_last  <= code == xb_less1;
            eye_fits  <= best_len != 9'd0 && best_len >= {2'b00, pitch[7:1]} && best_len <= {1'b0, pitch};

            // Own crossings on each side of the run.  The list ascends, so
            // the last entry <= xa and the first >= xb are picked one-hot.
            own_list  <= sampler ? cross1 : cross0;
            own_count <= sampler ? n_cross1 : n_cross0;
            for (int i = 0; i < 8; i++) begin
                at_or_below[i] <= i < own_count && own_list[8*i +: 8] <= xa;
                at_or_above[i] <= i < own_count && {1'b0, own_list[8*i +: 8]} >= xb;
            end
            for (int i = 0; i < 8; i++) begin
                pick_below[i] <= at_or_below[i] && (at_or_below >> (i + 1)) == 8'd0;
                pick_above[i] <= at_or_above[i] && (at_or_above << (8 - i)) == 8'd0;
            end
            found_below  <= at_or_below != 8'd0;
            found_above  <= at_or_above != 8'd0;
            below_xa     <= pick_entry(own_list, pick_below);
            above_xb     <= pick_entry(own_list, pick_above);
            below_found  <= found_below;
            above_found  <= found_above;
            below_less1  <= below_xa - 8'd1;
            above_less1  <= above_xb - 8'd1;
            second_less1 <= second_code - 8'd1;

            // Windows of +-8 codes about each edge, inside the crossings
            xa_plus8         <= xa + 8'd8;
            eye_lo_plus8     <= eye_lo + 8'd8;
            eye_lo_less8     <= eye_lo - 8'd8;
            eye_hi_less8     <= eye_hi - 8'd8;
            eye_hi_plus8     <= {1'b0, eye_hi} + 9'd8;
            low_room         <= eye_lo >= xa_plus8;
            low_span         <= eye_lo_plus8 < eye_hi;
            high_room        <= eye_hi >= eye_lo_plus8;
            high_span        <= eye_hi_plus8 < xb;
            low_first_w      <= low_room ? eye_lo_less8 : xa;
            low_last_w       <= low_span ? eye_lo_plus8 : eye_hi;
            high_first_w     <= high_room ? eye_hi_less8 : eye_lo;
            high_last_w      <= high_span ? eye_hi_plus8[7:0] : xb_less1;
            high_first_less1 <= {1'b0, high_first_w} - 9'd1;
            low_last_hit     <= code == low_last;
            high_last_hit    <= code == high_last;

            // Common edges of both samplers
            lo0_above <= lo0 > lo1;
            hi0_below <= hi0 < hi1;
            edge_lo_w <= lo0_above ? lo0 : lo1;
            edge_hi_w <= hi0_below ? hi0 : hi1;
            no_common <= edge_hi_w < edge_lo_w || edge_lo_w[8];
            mid_sum   <= edge_lo_w + edge_hi_w;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_now    <= T_IDLE;
            busy         <= 1'b0;
            done         <= 1'b0;
            finish       <= 1'b0;
            status       <= ST_BUSY;
            pt_go        <= 1'b0;
            pt_code      <= 8'd0;
            pt_v0        <= 5'd16;
            pt_v1        <= 5'd16;
            pt_pattern   <= PAT_CLK10;
            pt_window    <= 8'd4;
            pt_slip      <= 4'd0;
            cross0       <= 64'd0;
            cross1       <= 64'd0;
            n_cross0     <= 4'd0;
            n_cross1     <= 4'd0;
            pitch        <= 8'd0;
            eye_lo       <= 8'd0;
            eye_hi       <= 8'd0;
            edge_lo      <= 8'd0;
            edge_hi      <= 8'd0;
            edge0_lo     <= 8'd0;
            edge0_hi     <= 8'd0;
            edge1_lo     <= 8'd0;
            edge1_hi     <= 8'd0;
            trim_code0   <= 8'd0;
            trim_code1   <= 8'd0;
            vref0        <= 5'd16;
            vref1        <= 5'd16;
            centre       <= 8'd0;
            slip_lock    <= 4'd0;
            locked       <= 1'b0;
            final_err0   <= 12'd0;
            final_err1   <= 12'd0;
            code         <= 8'd0;
            timer        <= 8'd0;
            toggles      <= 4'd0;
            toggle_prev  <= 1'b0;
            prev0        <= 1'b0;
            prev1        <= 1'b0;
            refining     <= 1'b0;
            done_code    <= 8'd0;
            coarse_to    <= 8'd0;
            last0        <= 8'd0;
            last1        <= 8'd0;
            widest       <= 8'd0;
            i0           <= 4'd0;
            i1           <= 4'd0;
            xa           <= 8'd0;
            xb           <= 9'd0;
            have_xa      <= 1'b0;
            open_side    <= 1'b0;
            open_upper   <= 1'b0;
            other_left   <= 1'b0;
            in_run       <= 1'b0;
            run_lo       <= 8'd0;
            best_lo      <= 8'd0;
            best_hi      <= 8'd0;
            best_len     <= 9'd0;
            sampler      <= 1'b0;
            attempt      <= 2'd0;
            has_second   <= 1'b0;
            second_code  <= 8'd0;
            trim_code    <= 8'd0;
            trim_pattern <= 1'b0;
            tap          <= 5'd0;
            sum          <= 16'd0;
            high_at_0    <= 1'b0;
            upper_window <= 1'b0;
            low_last     <= 8'd0;
            high_first   <= 8'd0;
            high_last    <= 8'd0;
            lo0          <= 9'd0;
            lo1          <= 9'd0;
            hi0          <= 9'd0;
            hi1          <= 9'd0;
            open0        <= 1'b0;
            open1        <= 1'b0;
            settle_left  <= 5'd0;
            point_in     <= 1'b0;
        end else begin
            pt_go  <= 1'b0;
            finish <= 1'b0;

            // Count down the settling, and note each point's answer.  A trim
            // point needs its sum (stage 3), and the last point of a trim
            // its tap (stage 4).
            settle_left <= settle_left >> 1;
            if (pt_done && waiting) begin
                point_in <= 1'b1;
                if (state_now == T_TRIM_W)
                    settle_left <= (settle_left >> 1) | ((tap_last && trim_pattern) ? TRIM_SETTLE : TAP_SETTLE);
            end

            case (state_now)
                T_IDLE: ;

                // Wait for ck250 to toggle within its time-out (step 1)
                T_CLOCK: begin
                    timer       <= timer + 8'd1;
                    toggle_prev <= ck_toggle_s;
                    if (ck_toggle_s != toggle_prev)
                        toggles <= toggles + 4'd1;
                    if (toggles == 4'd8) begin
                        code        <= 8'd0;
                        settle_left <= SETTLE;
                        state_now   <= T_CROSS;
                    end else if (timer == clock_timeout) begin
                        status    <= ST_NO_CLOCK;
                        state_now <= T_DONE;
                    end
                end

                // Scan the codes with 1010, both taps at mid (step 2): 4 codes a
                // step, and every code where a step flipped
                T_CROSS: begin
                    pt_go      <= 1'b1;
                    pt_code    <= code;
                    pt_v0      <= 5'd16;
                    pt_v1      <= 5'd16;
                    pt_pattern <= PAT_CLK10;
                    pt_window  <= win_cross;
                    pt_slip    <= 4'd0;
                    state_now  <= T_CROSS_W;
                end

                T_CROSS_W: begin
                    if (point_in && ready) begin
                        point_in    <= 1'b0;
                        settle_left <= SETTLE;
                        if (!code_zero && !code_adjacent && (vote0 != prev0 || vote1 != prev1)) begin
                            // A coarse point flipped: scan the codes after the
                            // last one scanned, one by one, up to this code,
                            // which is then measured again and recorded
                            refining  <= 1'b1;
                            coarse_to <= code;
                            code      <= code_refine;
                            pt_go     <= 1'b1;
                            pt_code   <= code_refine;
                            pt_window <= win_cross;
                        end else begin
                            // Record each change, and keep the widest gap
                            // between one sampler's neighbouring crossings as
                            // the scan goes
                            if (!code_zero) begin
                                if (vote0 != prev0 && slot0 != 8'd0) begin
                                    for (int i = 0; i < 8; i++)
                                        if (slot0[i])
                                            cross0[8*i +: 8] <= code;
                                    n_cross0 <= n_cross0 + 4'd1;
                                    last0    <= code;
                                end
                                if (vote1 != prev1 && slot1 != 8'd0) begin
                                    for (int i = 0; i < 8; i++)
                                        if (slot1[i])
                                            cross1[8*i +: 8] <= code;
                                    n_cross1 <= n_cross1 + 4'd1;
                                    last1    <= code;
                                end
                                if (vote0 != prev0 && slot0 != 8'd0 && has_last0 && wider0 &&
                                    (!(vote1 != prev1 && slot1 != 8'd0 && has_last1 && wider1) || gap0_first))
                                    widest <= gap0;
                                else if (vote1 != prev1 && slot1 != 8'd0 && has_last1 && wider1)
                                    widest <= gap1;
                            end
                            prev0     <= vote0;
                            prev1     <= vote1;
                            done_code <= code;
                            if (code_at_target)
                                refining <= 1'b0;
                            if (code_last) begin
                                pitch     <= 8'd0;
                                state_now <= T_PITCH;
                            end else if (refining && !code_at_target) begin
                                code      <= code_next[7:0];
                                pt_go     <= 1'b1;
                                pt_code   <= code_next[7:0];
                                pt_window <= win_cross;
                            end else begin
                                code      <= code_coarse;
                                pt_go     <= 1'b1;
                                pt_code   <= code_coarse;
                                pt_window <= win_cross;
                            end
                        end
                    end else if (pt_timeout) begin
                        status    <= ST_NO_CLOCK;
                        state_now <= T_DONE;
                    end
                end

                // Take the widest gap between one sampler's crossings as the UI
                T_PITCH: begin
                    if (ready) begin
                        settle_left <= SETTLE;
                        pitch       <= pitch_ok ? widest : 8'd0;
                        i0          <= 4'd0;
                        i1          <= 4'd0;
                        have_xa     <= 1'b0;
                        state_now   <= T_MERGE;
                    end
                end

                // Walk the merged crossings and scan each gap of at least
                // half a UI with PRBS7 (step 3)
                T_MERGE: begin
                    if (ready) begin
                        settle_left <= SETTLE;
                        if (merge_end && pitch == 8'd0 && any_cross) begin
                            // No sampler crossed twice a UI apart, so the line's
                            // range is under two UI at this phase: scan the
                            // longer end of the range beyond the crossings, with
                            // the least UI that they leave as the pitch
                            pitch      <= end_floor;
                            open_side  <= 1'b1;
                            other_left <= 1'b1;
                            open_upper <= !lower_first;
                            state_now  <= T_OPEN;
                        end else if (merge_end) begin
                            status    <= ST_NO_EYE;
                            state_now <= T_DONE;
                        end else begin
                            if (take0)
                                i0 <= i0 + 4'd1;
                            else
                                i1 <= i1 + 4'd1;
                            if (!have_xa) begin
                                xa      <= next_x;
                                have_xa <= 1'b1;
                            end else if (next_wide) begin
                                xb        <= {1'b0, next_x};
                                code      <= xa;
                                in_run    <= 1'b0;
                                best_len  <= 9'd0;
                                state_now <= T_EYE;
                            end else begin
                                xa <= next_x;
                            end
                        end
                    end
                end

                // Scan one end of the range: codes 0 up to the first crossing,
                // or the last crossing up to 255
                T_OPEN: begin
                    if (ready) begin
                        settle_left <= SETTLE;
                        xa          <= open_upper ? last_x : 8'd0;
                        xb          <= open_upper ? 9'd256 : {1'b0, first_x};
                        code        <= open_upper ? last_x : 8'd0;
                        in_run      <= 1'b0;
                        best_len    <= 9'd0;
                        state_now   <= T_EYE;
                    end
                end

                T_EYE: begin
                    pt_go      <= 1'b1;
                    pt_code    <= code;
                    pt_v0      <= 5'd16;
                    pt_v1      <= 5'd16;
                    pt_pattern <= PAT_PRBS7;
                    pt_window  <= win_prbs;
                    pt_slip    <= 4'd0;
                    state_now  <= T_EYE_W;
                end

                T_EYE_W: begin
                    if (point_in && ready) begin
                        point_in    <= 1'b0;
                        settle_left <= SETTLE;
                        if (!bad0 && !bad1) begin
                            in_run <= 1'b1;
                            run_lo <= start_here;
                            if (longer) begin
                                best_lo  <= start_here;
                                best_hi  <= code;
                                best_len <= len_here;
                            end
                        end else begin
                            in_run <= 1'b0;
                        end
                        if (eye_last) begin
                            state_now <= T_EYE_END;
                        end else begin
                            code      <= code_next[7:0];
                            pt_go     <= 1'b1;
                            pt_code   <= code_next[7:0];
                            pt_window <= win_prbs;
                        end
                    end else if (pt_timeout) begin
                        status    <= ST_NO_CLOCK;
                        state_now <= T_DONE;
                    end
                end

                // Take a run between half a UI and a UI as the eye, else go on
                T_EYE_END: begin
                    if (ready) begin
                        settle_left <= SETTLE;
                        if (eye_fits) begin
                            eye_lo    <= best_lo;
                            eye_hi    <= best_hi;
                            sampler   <= 1'b0;
                            attempt   <= 2'd0;
                            state_now <= T_TRIM_SEL;
                        end else if (open_side && other_left) begin
                            // Then the other end
                            other_left <= 1'b0;
                            open_upper <= !open_upper;
                            state_now  <= T_OPEN;
                        end else if (open_side) begin
                            status    <= ST_NO_EYE;
                            state_now <= T_DONE;
                        end else begin
                            xa        <= xb[7:0];
                            state_now <= T_MERGE;
                        end
                    end
                end

                // Trim each sampler at its own crossing next to the run (step 4).
                // The code nearest the crossing is the first past it or the
                // last before it, so both are tried (attempt bit 0), then
                // the crossing on the other side of the run (attempt bit 1).
                T_TRIM_SEL: begin
                    if (ready) begin
                        settle_left  <= SETTLE;
                        trim_pattern <= 1'b0;
                        tap          <= 5'd0;
                        sum          <= 16'd0;
                        if (!attempt[1]) begin
                            if (below_found) begin
                                trim_code   <= attempt[0] ? below_less1 : below_xa;
                                has_second  <= above_found;
                                second_code <= above_xb;
                                state_now   <= T_TRIM;
                            end else if (above_found) begin
                                trim_code  <= attempt[0] ? above_less1 : above_xb;
                                has_second <= 1'b0;
                                state_now  <= T_TRIM;
                            end else begin
                                status    <= ST_NO_TRIM;
                                state_now <= T_DONE;
                            end
                        end else if (has_second) begin
                            trim_code <= attempt[0] ? second_less1 : second_code;
                            state_now <= T_TRIM;
                        end else begin
                            status    <= ST_NO_TRIM;
                            state_now <= T_DONE;
                        end
                    end
                end

                T_TRIM: begin
                    pt_go      <= 1'b1;
                    pt_code    <= trim_code;
                    pt_v0      <= sampler ? vref0 : tap;
                    pt_v1      <= sampler ? tap : vref1;
                    pt_pattern <= trim_pattern ? PAT_CLK01 : PAT_CLK10;
                    pt_window  <= 8'd1 << win_trim_log2;
                    pt_slip    <= 4'd0;
                    state_now  <= T_TRIM_W;
                end

                T_TRIM_W: begin
                    if (point_in && ready) begin
                        point_in    <= 1'b0;
                        settle_left <= SETTLE;
                        if (tap_first)
                            high_at_0 <= above_half;
                        if (!tap_last) begin
                            sum       <= sum_next;
                            tap       <= tap_next;
                            pt_go     <= 1'b1;
                            pt_v0     <= sampler ? vref0 : tap_next;
                            pt_v1     <= sampler ? tap_next : vref1;
                            pt_window <= 8'd1 << win_trim_log2;
                        end else if (!high_at_0 || !below_half) begin
                            // Try the next code, this pattern never flips here
                            if (attempt == 2'd3) begin
                                status    <= ST_NO_TRIM;
                                state_now <= T_DONE;
                            end else begin
                                attempt   <= attempt + 2'd1;
                                state_now <= T_TRIM_SEL;
                            end
                        end else if (!trim_pattern) begin
                            sum          <= sum_next;
                            trim_pattern <= 1'b1;
                            tap          <= 5'd0;
                            pt_go        <= 1'b1;
                            pt_v0        <= sampler ? vref0 : 5'd0;
                            pt_v1        <= sampler ? 5'd0 : vref1;
                            pt_pattern   <= PAT_CLK01;
                            pt_window    <= 8'd1 << win_trim_log2;
                        end else if (!sampler) begin
                            vref0      <= trimmed;
                            trim_code0 <= trim_code;
                            sampler    <= 1'b1;
                            attempt    <= 2'd0;
                            state_now  <= T_TRIM_SEL;
                        end else begin
                            vref1        <= trimmed;
                            trim_code1   <= trim_code;
                            low_last     <= low_last_w;
                            high_first   <= high_first_w;
                            high_last    <= high_last_w;
                            upper_window <= 1'b0;
                            code         <= low_first_w;
                            lo0          <= {1'b0, low_first_w};
                            lo1          <= {1'b0, low_first_w};
                            hi0          <= high_first_less1;
                            hi1          <= high_first_less1;
                            open0        <= 1'b1;
                            open1        <= 1'b1;
                            state_now    <= T_EDGE;
                        end
                    end else if (pt_timeout) begin
                        status    <= ST_NO_CLOCK;
                        state_now <= T_DONE;
                    end
                end

                // Find both edges again by PRBS7 with the trimmed taps (step 5)
                T_EDGE: begin
                    pt_go      <= 1'b1;
                    pt_code    <= code;
                    pt_v0      <= vref0;
                    pt_v1      <= vref1;
                    pt_pattern <= PAT_PRBS7;
                    pt_window  <= win_prbs;
                    pt_slip    <= 4'd0;
                    state_now  <= T_EDGE_W;
                end

                T_EDGE_W: begin
                    if (point_in && ready) begin
                        point_in    <= 1'b0;
                        settle_left <= SETTLE;
                        if (!upper_window) begin
                            if (bad0)
                                lo0 <= code_next;
                            if (bad1)
                                lo1 <= code_next;
                            if (low_last_hit) begin
                                upper_window <= 1'b1;
                                code         <= high_first;
                                pt_code      <= high_first;
                            end else begin
                                code    <= code_next[7:0];
                                pt_code <= code_next[7:0];
                            end
                            pt_go     <= 1'b1;
                            pt_window <= win_prbs;
                        end else begin
                            if (!bad0 && open0)
                                hi0 <= {1'b0, code};
                            if (bad0)
                                open0 <= 1'b0;
                            if (!bad1 && open1)
                                hi1 <= {1'b0, code};
                            if (bad1)
                                open1 <= 1'b0;
                            if (high_last_hit) begin
                                state_now <= T_CENTRE;
                            end else begin
                                code      <= code_next[7:0];
                                pt_go     <= 1'b1;
                                pt_code   <= code_next[7:0];
                                pt_window <= win_prbs;
                            end
                        end
                    end else if (pt_timeout) begin
                        status    <= ST_NO_CLOCK;
                        state_now <= T_DONE;
                    end
                end

                // Set the code with the largest lesser margin of S0 and S1,
                // which is the middle of the common run
                T_CENTRE: begin
                    if (ready) begin
                        settle_left <= SETTLE;
                        edge_lo     <= edge_lo_w[7:0];
                        edge_hi     <= edge_hi_w[7:0];
                        edge0_lo    <= lo0[7:0];
                        edge0_hi    <= hi0[7:0];
                        edge1_lo    <= lo1[7:0];
                        edge1_hi    <= hi1[7:0];
                        if (no_common) begin
                            status    <= ST_NO_EYE;
                            state_now <= T_DONE;
                        end else begin
                            centre    <= mid_sum[8:1];
                            code      <= mid_sum[8:1];
                            pt_slip   <= 4'd0;
                            state_now <= T_FRAME;
                        end
                    end
                end

                // Slip until the framing word comes back 8 times in a row (step 6)
                T_FRAME: begin
                    pt_go      <= 1'b1;
                    pt_code    <= code;
                    pt_v0      <= vref0;
                    pt_v1      <= vref1;
                    pt_pattern <= PAT_FRAME;
                    pt_window  <= win_frame;
                    state_now  <= T_FRAME_W;
                end

                T_FRAME_W: begin
                    if (point_in && ready) begin
                        point_in    <= 1'b0;
                        settle_left <= SETTLE;
                        if (framed) begin
                            locked    <= 1'b1;
                            slip_lock <= pt_slip;
                            state_now <= T_FINAL;
                        end else if (pt_slip == 4'd15) begin
                            status    <= ST_NO_LOCK;
                            state_now <= T_DONE;
                        end else begin
                            pt_slip   <= pt_slip + 4'd1;
                            pt_go     <= 1'b1;
                            pt_window <= win_frame;
                        end
                    end else if (pt_timeout) begin
                        status    <= ST_NO_CLOCK;
                        state_now <= T_DONE;
                    end
                end

                // Check PRBS7 in both checkers at the trained codes
                T_FINAL: begin
                    pt_go      <= 1'b1;
                    pt_code    <= code;
                    pt_v0      <= vref0;
                    pt_v1      <= vref1;
                    pt_pattern <= PAT_PRBS7;
                    pt_window  <= win_prbs;
                    state_now  <= T_FINAL_W;
                end

                T_FINAL_W: begin
                    if (point_in && ready) begin
                        point_in   <= 1'b0;
                        final_err0 <= pt_err0;
                        final_err1 <= pt_err1;
                        status     <= ST_TRAINED;
                        state_now  <= T_DONE;
                    end else if (pt_timeout) begin
                        status    <= ST_NO_CLOCK;
                        state_now <= T_DONE;
                    end
                end

                // Report once
                T_DONE: begin
                    if (busy) begin
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        finish <= 1'b1;
                    end
                end

                default: state_now <= T_IDLE;
            endcase

            // Commands last, so that they win over any step.  They only come
            // while the steps are idle or done.
            if (start) begin
                // Start at step 1 and clear every result of an earlier run
                busy        <= 1'b1;
                done        <= 1'b0;
                status      <= ST_BUSY;
                n_cross0    <= 4'd0;
                n_cross1    <= 4'd0;
                cross0      <= 64'd0;
                cross1      <= 64'd0;
                refining    <= 1'b0;
                done_code   <= 8'd0;
                coarse_to   <= 8'd0;
                pitch       <= 8'd0;
                widest      <= 8'd0;
                open_side   <= 1'b0;
                vref0       <= 5'd16;
                vref1       <= 5'd16;
                locked      <= 1'b0;
                timer       <= 8'd0;
                toggles     <= 4'd0;
                toggle_prev <= ck_toggle_s;
                point_in    <= 1'b0;
                settle_left <= SETTLE;
                state_now   <= T_CLOCK;
            end else if (frame_only) begin
                // Run step 6 alone at the codes in force
                busy        <= 1'b1;
                done        <= 1'b0;
                status      <= ST_BUSY;
                locked      <= 1'b0;
                code        <= code_now;
                vref0       <= v0_now;
                vref1       <= v1_now;
                pt_slip     <= 4'd0;
                point_in    <= 1'b0;
                settle_left <= SETTLE;
                state_now   <= T_FRAME;
            end
        end
    end
endmodule
