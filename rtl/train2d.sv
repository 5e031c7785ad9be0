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
    localparam logic [4:0] T_EDGE     = 5'd13;
    localparam logic [4:0] T_EDGE_W   = 5'd14;
    localparam logic [4:0] T_CENTRE   = 5'd15;
    localparam logic [4:0] T_FRAME    = 5'd16;
    localparam logic [4:0] T_FRAME_W  = 5'd17;
    localparam logic [4:0] T_FINAL    = 5'd18;
    localparam logic [4:0] T_FINAL_W  = 5'd19;
    localparam logic [4:0] T_DONE     = 5'd20;

    logic [4:0] state_now;
    logic [7:0] code;
    logic [7:0] timer;
    logic [3:0] toggles;
    logic       toggle_prev;
    logic       prev0, prev1;
    logic [2:0] index;

    logic [3:0] i0, i1;
    logic [7:0] xa, xb;
    logic       have_xa;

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
    logic [15:0] sum, sum_first;
    logic        high_at_0;

    logic       upper_window;
    logic [7:0] low_last, high_first, high_last;
    logic [8:0] lo0, lo1, hi0, hi1;
    logic       open0, open1;

    // Wires
    logic [7:0]  gap0, gap1;
    logic [7:0]  head0, head1;
    logic        take0, more;
    logic [7:0]  next_x;
    logic        vote0, vote1;
    logic        clean;
    logic [7:0]  start_here;
    logic [8:0]  len_here;
    logic [63:0] own_list;
    logic [3:0]  own_count;
    logic [8:0]  below_xa, above_xb;
    logic [11:0] ones_own;
    logic [11:0] half_trim;
    logic [15:0] sum_total;
    logic [4:0]  trimmed;
    logic [8:0]  edge_lo_w, edge_hi_w;
    logic [7:0]  low_first_w, low_last_w, high_first_w, high_last_w;

    // Find the largest entry <= limit of an ascending list (bit 8 set if found)
    function automatic logic [8:0] last_at_or_below(input logic [63:0] list, input logic [3:0] count,
                                                    input logic [7:0] limit);
        logic [8:0] found;
        found = 9'd0;
        for (int i = 0; i < 8; i++)
            if (i < count && list[8*i +: 8] <= limit)
                found = {1'b1, list[8*i +: 8]};
        return found;
    endfunction

    // Find the smallest entry >= limit of an ascending list (bit 8 set if found)
    function automatic logic [8:0] first_at_or_above(input logic [63:0] list, input logic [3:0] count,
                                                     input logic [7:0] limit);
        logic [8:0] found;
        found = 9'd0;
        for (int i = 7; i >= 0; i--)
            if (i < count && list[8*i +: 8] >= limit)
                found = {1'b1, list[8*i +: 8]};
        return found;
    endfunction

    // Gaps between neighbouring crossings of one sampler
    assign gap0 = ({1'b0, index} + 4'd1 < n_cross0) ?
                  cross0[8*(index+3'd1) +: 8] - cross0[8*index +: 8] : 8'd0;
    assign gap1 = ({1'b0, index} + 4'd1 < n_cross1) ?
                  cross1[8*(index+3'd1) +: 8] - cross1[8*index +: 8] : 8'd0;

    // Next crossing of either sampler in code order
    assign head0  = cross0[8*i0[2:0] +: 8];
    assign head1  = cross1[8*i1[2:0] +: 8];
    assign take0  = (i0 < n_cross0) && ((i1 >= n_cross1) || (head0 <= head1));
    assign more   = (i0 < n_cross0) || (i1 < n_cross1);
    assign next_x = take0 ? head0 : head1;

    // Majority of ones over 4 * window bits
    assign vote0 = pt_ones0 > {3'd0, win_cross, 1'b0};
    assign vote1 = pt_ones1 > {3'd0, win_cross, 1'b0};

    // Eye run bookkeeping
    assign clean      = (pt_err0 == 12'd0) && (pt_err1 == 12'd0);
    assign start_here = in_run ? run_lo : code;
    assign len_here   = {1'b0, code} - {1'b0, start_here} + 9'd1;

    // Own crossings on each side of the run, fraction of ones
    assign own_list  = sampler ? cross1 : cross0;
    assign own_count = sampler ? n_cross1 : n_cross0;
    assign below_xa  = last_at_or_below(own_list, own_count, xa);
    assign above_xb  = first_at_or_above(own_list, own_count, xb);
    assign ones_own  = sampler ? pt_ones1 : pt_ones0;
    assign half_trim = 12'd2 << win_trim_log2;
    assign sum_total = sum_first + sum + {4'd0, ones_own};
    // The half-ones code of each pattern is sum / bits - 1/2, so their mean,
    // rounded, is (sum_a + sum_b) / (2 * bits).
    assign trimmed   = 5'(sum_total >> (win_trim_log2 + 3'd3));

    // Common edges of both samplers
    assign edge_lo_w = (lo0 > lo1) ? lo0 : lo1;
    assign edge_hi_w = (hi0 < hi1) ? hi0 : hi1;

    // Windows of +-8 codes about each edge, inside the crossings
    assign low_first_w  = (eye_lo >= xa + 8'd8) ? eye_lo - 8'd8 : xa;
    assign low_last_w   = (eye_lo + 8'd8 < eye_hi) ? eye_lo + 8'd8 : eye_hi;
    assign high_first_w = (eye_hi >= eye_lo + 8'd8) ? eye_hi - 8'd8 : eye_lo;
    assign high_last_w  = ({1'b0, eye_hi} + 9'd8 < {1'b0, xb}) ? eye_hi + 8'd8 : xb - 8'd1;

    assign step = state_now;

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
            index        <= 3'd0;
            i0           <= 4'd0;
            i1           <= 4'd0;
            xa           <= 8'd0;
            xb           <= 8'd0;
            have_xa      <= 1'b0;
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
            sum_first    <= 16'd0;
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
        end else begin
            pt_go  <= 1'b0;
            finish <= 1'b0;

            if (start) begin
                // Start at step 1 and clear every result of an earlier run
                busy        <= 1'b1;
                done        <= 1'b0;
                status      <= ST_BUSY;
                n_cross0    <= 4'd0;
                n_cross1    <= 4'd0;
                cross0      <= 64'd0;
                cross1      <= 64'd0;
                pitch       <= 8'd0;
                vref0       <= 5'd16;
                vref1       <= 5'd16;
                locked      <= 1'b0;
                timer       <= 8'd0;
                toggles     <= 4'd0;
                toggle_prev <= ck_toggle_s;
                state_now   <= T_CLOCK;
            end else if (frame_only) begin
                // Run step 6 alone at the codes in force
                busy      <= 1'b1;
                done      <= 1'b0;
                status    <= ST_BUSY;
                locked    <= 1'b0;
                code      <= code_now;
                vref0     <= v0_now;
                vref1     <= v1_now;
                pt_slip   <= 4'd0;
                state_now <= T_FRAME;
            end else begin
                case (state_now)
                    T_IDLE: ;

                    // Wait for ck250 to toggle within its time-out (step 1)
                    T_CLOCK: begin
                        timer       <= timer + 8'd1;
                        toggle_prev <= ck_toggle_s;
                        if (ck_toggle_s != toggle_prev)
                            toggles <= toggles + 4'd1;
                        if (toggles == 4'd8) begin
                            code      <= 8'd0;
                            state_now <= T_CROSS;
                        end else if (timer == clock_timeout) begin
                            status    <= ST_NO_CLOCK;
                            state_now <= T_DONE;
                        end
                    end

                    // Scan every code with 1010, both taps at mid (step 2)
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
                        if (pt_timeout) begin
                            status    <= ST_NO_CLOCK;
                            state_now <= T_DONE;
                        end else if (pt_done) begin
                            if (code != 8'd0) begin
                                if (vote0 != prev0 && n_cross0 != 4'd8) begin
                                    cross0[8*n_cross0[2:0] +: 8] <= code;
                                    n_cross0 <= n_cross0 + 4'd1;
                                end
                                if (vote1 != prev1 && n_cross1 != 4'd8) begin
                                    cross1[8*n_cross1[2:0] +: 8] <= code;
                                    n_cross1 <= n_cross1 + 4'd1;
                                end
                            end
                            prev0 <= vote0;
                            prev1 <= vote1;
                            if (code == 8'd255) begin
                                index     <= 3'd0;
                                pitch     <= 8'd0;
                                state_now <= T_PITCH;
                            end else begin
                                code      <= code + 8'd1;
                                state_now <= T_CROSS;
                            end
                        end
                    end

                    // Take the widest gap between one sampler's crossings as the UI
                    T_PITCH: begin
                        if (gap0 > pitch && gap0 >= gap1)
                            pitch <= gap0;
                        else if (gap1 > pitch)
                            pitch <= gap1;
                        index <= index + 3'd1;
                        if (index == 3'd6) begin
                            i0        <= 4'd0;
                            i1        <= 4'd0;
                            have_xa   <= 1'b0;
                            state_now <= T_MERGE;
                        end
                    end

                    // Walk the merged crossings and scan each gap of at least
                    // half a UI with PRBS7 (step 3)
                    T_MERGE: begin
                        if (pitch == 8'd0 || !more) begin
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
                            end else if (next_x - xa >= {1'b0, pitch[7:1]} && next_x != xa) begin
                                xb        <= next_x;
                                code      <= xa;
                                in_run    <= 1'b0;
                                best_len  <= 9'd0;
                                state_now <= T_EYE;
                            end else begin
                                xa <= next_x;
                            end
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
                        if (pt_timeout) begin
                            status    <= ST_NO_CLOCK;
                            state_now <= T_DONE;
                        end else if (pt_done) begin
                            if (clean) begin
                                in_run <= 1'b1;
                                run_lo <= start_here;
                                if (len_here > best_len) begin
                                    best_lo  <= start_here;
                                    best_hi  <= code;
                                    best_len <= len_here;
                                end
                            end else begin
                                in_run <= 1'b0;
                            end
                            if (code == xb - 8'd1) begin
                                state_now <= T_EYE_END;
                            end else begin
                                code      <= code + 8'd1;
                                state_now <= T_EYE;
                            end
                        end
                    end

                    // Take a run between half a UI and a UI as the eye, else go on
                    T_EYE_END: begin
                        if (best_len != 9'd0 && best_len >= {2'b00, pitch[7:1]} && best_len <= {1'b0, pitch}) begin
                            eye_lo    <= best_lo;
                            eye_hi    <= best_hi;
                            sampler   <= 1'b0;
                            attempt   <= 2'd0;
                            state_now <= T_TRIM_SEL;
                        end else begin
                            xa        <= xb;
                            state_now <= T_MERGE;
                        end
                    end

                    // Trim each sampler at its own crossing next to the run (step 4).
                    // The code nearest the crossing is the first past it or the
                    // last before it, so both are tried (attempt bit 0), then
                    // the crossing on the other side of the run (attempt bit 1).
                    T_TRIM_SEL: begin
                        trim_pattern <= 1'b0;
                        tap          <= 5'd0;
                        sum          <= 16'd0;
                        sum_first    <= 16'd0;
                        if (!attempt[1]) begin
                            if (below_xa[8]) begin
                                trim_code   <= below_xa[7:0] - {7'd0, attempt[0]};
                                has_second  <= above_xb[8];
                                second_code <= above_xb[7:0];
                                state_now   <= T_TRIM;
                            end else if (above_xb[8]) begin
                                trim_code   <= above_xb[7:0] - {7'd0, attempt[0]};
                                has_second  <= 1'b0;
                                state_now   <= T_TRIM;
                            end else begin
                                status    <= ST_NO_TRIM;
                                state_now <= T_DONE;
                            end
                        end else if (has_second) begin
                            trim_code <= second_code - {7'd0, attempt[0]};
                            state_now <= T_TRIM;
                        end else begin
                            status    <= ST_NO_TRIM;
                            state_now <= T_DONE;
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
                        if (pt_timeout) begin
                            status    <= ST_NO_CLOCK;
                            state_now <= T_DONE;
                        end else if (pt_done) begin
                            if (tap == 5'd0)
                                high_at_0 <= ones_own > half_trim;
                            if (tap != 5'd31) begin
                                sum       <= sum + {4'd0, ones_own};
                                tap       <= tap + 5'd1;
                                state_now <= T_TRIM;
                            end else if (!high_at_0 || !(ones_own < half_trim)) begin
                                // Try the next code, this pattern never flips here
                                if (attempt == 2'd3) begin
                                    status    <= ST_NO_TRIM;
                                    state_now <= T_DONE;
                                end else begin
                                    attempt   <= attempt + 2'd1;
                                    state_now <= T_TRIM_SEL;
                                end
                            end else if (!trim_pattern) begin
                                sum_first    <= sum + {4'd0, ones_own};
                                sum          <= 16'd0;
                                trim_pattern <= 1'b1;
                                tap          <= 5'd0;
                                state_now    <= T_TRIM;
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
                                hi0          <= {1'b0, high_first_w} - 9'd1;
                                hi1          <= {1'b0, high_first_w} - 9'd1;
                                open0        <= 1'b1;
                                open1        <= 1'b1;
                                state_now    <= T_EDGE;
                            end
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
                        if (pt_timeout) begin
                            status    <= ST_NO_CLOCK;
                            state_now <= T_DONE;
                        end else if (pt_done) begin
                            if (!upper_window) begin
                                if (pt_err0 != 12'd0)
                                    lo0 <= {1'b0, code} + 9'd1;
                                if (pt_err1 != 12'd0)
                                    lo1 <= {1'b0, code} + 9'd1;
                                if (code == low_last) begin
                                    upper_window <= 1'b1;
                                    code         <= high_first;
                                end else begin
                                    code <= code + 8'd1;
                                end
                                state_now <= T_EDGE;
                            end else begin
                                if (pt_err0 == 12'd0 && open0)
                                    hi0 <= {1'b0, code};
                                if (pt_err0 != 12'd0)
                                    open0 <= 1'b0;
                                if (pt_err1 == 12'd0 && open1)
                                    hi1 <= {1'b0, code};
                                if (pt_err1 != 12'd0)
                                    open1 <= 1'b0;
                                if (code == high_last) begin
                                    state_now <= T_CENTRE;
                                end else begin
                                    code      <= code + 8'd1;
                                    state_now <= T_EDGE;
                                end
                            end
                        end
                    end

                    // Set the code with the largest lesser margin of S0 and S1,
                    // which is the middle of the common run
                    T_CENTRE: begin
                        edge_lo  <= edge_lo_w[7:0];
                        edge_hi  <= edge_hi_w[7:0];
                        edge0_lo <= lo0[7:0];
                        edge0_hi <= hi0[7:0];
                        edge1_lo <= lo1[7:0];
                        edge1_hi <= hi1[7:0];
                        if (edge_hi_w < edge_lo_w || edge_lo_w[8]) begin
                            status    <= ST_NO_EYE;
                            state_now <= T_DONE;
                        end else begin
                            centre    <= 8'((edge_lo_w + edge_hi_w) >> 1);
                            code      <= 8'((edge_lo_w + edge_hi_w) >> 1);
                            pt_slip   <= 4'd0;
                            state_now <= T_FRAME;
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
                        if (pt_timeout) begin
                            status    <= ST_NO_CLOCK;
                            state_now <= T_DONE;
                        end else if (pt_done) begin
                            if (pt_frame >= 8'd8) begin
                                locked    <= 1'b1;
                                slip_lock <= pt_slip;
                                state_now <= T_FINAL;
                            end else if (pt_slip == 4'd15) begin
                                status    <= ST_NO_LOCK;
                                state_now <= T_DONE;
                            end else begin
                                pt_slip   <= pt_slip + 4'd1;
                                state_now <= T_FRAME;
                            end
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
                        if (pt_timeout) begin
                            status    <= ST_NO_CLOCK;
                            state_now <= T_DONE;
                        end else if (pt_done) begin
                            final_err0 <= pt_err0;
                            final_err1 <= pt_err1;
                            status     <= ST_TRAINED;
                            state_now  <= T_DONE;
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
            end
        end
    end
endmodule
