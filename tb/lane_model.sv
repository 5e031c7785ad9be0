// Behavioural bit-level lane (bench only, never synthesised)
`timescale 1ps/1ps

module lane_model (
    output reg        clk250,
    output reg        cw,
    input      [7:0]  d,
    input             en_b,
    input             en_rx,
    input             deser_rst,
    input      [7:0]  dl,
    input      [4:0]  s0c,
    input      [4:0]  s1c,
    output reg [7:0]  q,
    output reg        ck250
);
    // Sampling time (ns) of the oldest decision in the byte on q
    real    q_oldest_ns;
    real    group_oldest;

    localparam integer UI = 500;
    localparam integer GRID = 8192;
    localparam integer PIPE_BITS = 32;
    localparam integer MIN_GAP = 39;
    localparam real    VREF_TAU = 8000.0;
    localparam integer GAUSS = 4096;
    localparam integer MID_TAP = 16;

    real    s0_ps [0:255];
    real    s1_ps [0:255];
    real    lvl_mv [0:7999];
    real    vref_mv [0:31];
    real    off0_mv, off1_mv, noise_mv, jitter_ps, xtalk_mv;
    integer seed;
    real    shift_ps;

    integer latency;
    reg     runt, no_strobe, frame_corrupt, closed, comb, clean;
    integer stuck_bit, stuck_value;
    real    stop_ps;
    reg     strobe_cut;
    integer drift_ps;

    reg     grid [0:GRID-1];

    // Delay line and deserialiser
    real    last_exit;
    integer slot;
    reg [7:0] group;

    // Taps with the ladder's settling
    real    v0_from, v0_to, v1_from, v1_to;
    real    v0_since, v1_since;

    integer edges_s0, edges_s1, runts, decisions_flipped;
    integer comb_count;

    integer fd, i, n, r;
    string  folder;
    string  path;

    // Read one table of reals (a short or missing table stops the run)
    task read_table(input string name, input integer which, input integer lines, output integer got);
        integer f, k, status;
        real    x;
        begin
            path = {folder, "/", name};
            f = $fopen(path, "r");
            if (f == 0)
                $fatal(1, "lane_model: cannot open %0s", path);
            got = 0;
            for (k = 0; k < lines; k = k + 1) begin
                status = $fscanf(f, "%f", x);
                if (status != 1)
                    $fatal(1, "lane_model: %0s has %0d numbers, needs %0d", path, k, lines);
                case (which)
                    0: s0_ps[k] = x;
                    1: s1_ps[k] = x;
                    2: lvl_mv[k] = x;
                    default: vref_mv[k] = x;
                endcase
                got = got + 1;
            end
            $fclose(f);
        end
    endtask

    // Tasks are static and the decision is written out in one of them,
    // because Icarus allocates an automatic frame on every call and a call
    // costs more than the lane's arithmetic.  Noise, jitter and crosstalk come
    // from a table of $dist_normal draws (seeded from params.txt), picked by a
    // 32-bit xorshift of the same seed.
    real    gauss [0:GAUSS-1];
    reg [31:0] rng;

    // Decide one strobe edge leaving the delay line at t (ps).  Edges never
    // pass each other, so a shorter code bunches them MIN_GAP apart.  The
    // decision is taken at entry, because the data grid is written PIPE_BITS
    // ahead, and only the deserialiser's outputs wait for t.  A tap counts as
    // settled 20 time constants after its last change.
    task edge_out(input real t, input integer kind, input integer is_runt, input integer code);
        reg     bit_value;
        real    after, when, level, threshold;
        integer m, p, history;
        begin
            if (t < last_exit + MIN_GAP)
                t = last_exit + MIN_GAP;
            last_exit = t;
            after = t - $realtime;
            if (after > (PIPE_BITS - 2) * UI)
                $fatal(1, "lane_model: a decision %0.0f ps after its edge entered; PIPE_BITS is too small", after);

            if (is_runt) begin
                bit_value = $random(seed);
            end else begin
                when = t;
                if (!clean) begin
                    rng  = rng ^ (rng << 13);
                    rng  = rng ^ (rng >> 17);
                    rng  = rng ^ (rng << 5);
                    when = when + jitter_ps * gauss[rng[11:0]];
                end
                m = $rtoi(when / UI);
                p = $rtoi(when - m * UI);
                if (p < 0) p = 0;
                if (p > UI - 1) p = UI - 1;
                history = {grid[(m - 2) & (GRID - 1)], grid[(m - 1) & (GRID - 1)],
                           grid[m & (GRID - 1)], grid[(m + 1) & (GRID - 1)]};
                level = lvl_mv[history * UI + p];
                if (!clean)
                    level = level + noise_mv * gauss[rng[23:12]] + xtalk_mv * (rng[31:24] / 127.5 - 1.0);
                if (closed)
                    level = vref_mv[MID_TAP] + 400.0 * gauss[rng[23:12]];
                if (kind == 0)
                    threshold = off0_mv + ((t - v0_since > 20.0 * VREF_TAU) ? v0_to :
                                v0_to + (v0_from - v0_to) * $exp(-(t - v0_since) / VREF_TAU));
                else
                    threshold = off1_mv + ((t - v1_since > 20.0 * VREF_TAU) ? v1_to :
                                v1_to + (v1_from - v1_to) * $exp(-(t - v1_since) / VREF_TAU));
                bit_value = level > threshold;
                if (comb && (code % 4 == 1 || code % 4 == 2)) begin
                    comb_count = comb_count + 1;
                    if (comb_count % (3 + code % 5) == 0) begin
                        bit_value = ~bit_value;
                        decisions_flipped = decisions_flipped + 1;
                    end
                end
            end

            // Tag each byte with its oldest decision's sampling time
            if (deser_rst) begin
                slot  = 3;
                ck250 <= 1'b0;
            end else if (kind == 0) begin
                edges_s0 = edges_s0 + 1;
                slot = (slot + 1) % 4;
                if (slot == 0) begin
                    ck250       <= #(after) 1'b0;
                    q           <= #(after + 80.0) stuck(group);
                    q_oldest_ns <= #(after + 80.0) group_oldest / 1000.0;
                    group_oldest = t;
                end else if (slot == 2) begin
                    ck250 <= #(after) 1'b1;
                end
                group[2 * slot] = bit_value;
                if (t < group_oldest)
                    group_oldest = t;
            end else begin
                edges_s1 = edges_s1 + 1;
                group[2 * slot + 1] = bit_value;
                if (t < group_oldest)
                    group_oldest = t;
            end
        end
    endtask

    // Load the tables and the stress options (doc/logic.md)
    initial begin
        if (!$value$plusargs("tables=%s", folder))
            $fatal(1, "lane_model: +tables=DIR is required");
        read_table("s0_ps.txt", 0, 256, n);
        read_table("s1_ps.txt", 1, 256, n);
        read_table("lvl_mv.txt", 2, 8000, n);
        read_table("vref_mv.txt", 3, 32, n);
        path = {folder, "/params.txt"};
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "lane_model: cannot open %0s", path);
        r = $fscanf(fd, "%f %f %f %f %f %d", off0_mv, off1_mv, noise_mv, jitter_ps, xtalk_mv, seed);
        if (r != 6)
            $fatal(1, "lane_model: %0s has %0d of its 6 values", path, r);
        $fclose(fd);

        if (!$value$plusargs("latency=%d", latency)) latency = 0;
        runt          = $test$plusargs("runt");
        no_strobe     = $test$plusargs("no_strobe");
        frame_corrupt = $test$plusargs("frame_corrupt");
        closed        = $test$plusargs("closed");
        comb          = $test$plusargs("comb");
        clean         = $test$plusargs("clean");
        if ($value$plusargs("off0_uv=%d", i)) off0_mv = i / 1000.0;
        if ($value$plusargs("off1_uv=%d", i)) off1_mv = i / 1000.0;
        if (!$value$plusargs("stuck_q=%d", stuck_bit)) stuck_bit = -1;
        if (!$value$plusargs("stuck_value=%d", stuck_value)) stuck_value = 0;
        if ($value$plusargs("strobe_stop_ns=%d", i)) stop_ps = i * 1000.0;
        else stop_ps = 1.0e18;

        // Add whole strobe periods so that every decision follows its entry
        shift_ps = 0.0;
        for (i = 0; i < 256; i = i + 1) begin
            while (s0_ps[i] + shift_ps < 1000.0 || s1_ps[i] + shift_ps < 1500.0)
                shift_ps = shift_ps + 1000.0;
        end

        for (i = 0; i < GRID; i = i + 1)
            grid[i] = 1'b0;
        for (i = 0; i < GAUSS; i = i + 1)
            gauss[i] = $dist_normal(seed, 0, 1000000) / 1000000.0;
        rng = 32'h9E3779B9 ^ seed;
        if (rng == 32'd0)
            rng = 32'h1;
        last_exit = 0.0;
        slot = 3; group = 8'h00;
        edges_s0 = 0; edges_s1 = 0; runts = 0; decisions_flipped = 0; comb_count = 0;
        v0_to = vref_mv[MID_TAP]; v0_from = v0_to; v0_since = -1.0e9;
        v1_to = vref_mv[MID_TAP]; v1_from = v1_to; v1_since = -1.0e9;
        q = 8'h00;
        q_oldest_ns = 0.0;
        group_oldest = 0.0;
        strobe_cut = 1'b0;
        drift_ps = 0;
        ck250 = 1'b0;
    end

    // TX clocks: c4, and cw (the /8 word clock, which tx_clkgen makes from
    // c4: it rises at every second rise of c4, 200 ps later, as in the
    // Liberty view at ss)
    initial begin
        clk250 = 1'b0;
        forever #2000 clk250 = ~clk250;
    end

    initial begin
        cw = 1'b0;
        #2200;
        forever begin
            cw = 1'b1;
            #4000 cw = 1'b0;
            #4000;
        end
    end

    // Serialise d, d0 first (bit m of the data grid occupies [500 m, 500 m + 500) ps)
    always @(posedge clk250) begin : serialise
        integer base, k;
        reg [7:0] byte_out;
        byte_out = d;
        if (frame_corrupt && d == 8'hFF)
            byte_out[3] = 1'b0;
        base = $rtoi($realtime) / UI + PIPE_BITS + latency;
        for (k = 0; k < 8; k = k + 1)
            grid[(base + k) & (GRID - 1)] = byte_out[k];
    end

    // Move each tap towards its new code
    always @(s0c) begin
        v0_from  = (($realtime - v0_since) > 20.0 * VREF_TAU) ? v0_to :
                   v0_to + (v0_from - v0_to) * $exp(-($realtime - v0_since) / VREF_TAU);
        v0_to    = vref_mv[s0c];
        v0_since = $realtime;
    end
    always @(s1c) begin
        v1_from  = (($realtime - v1_since) > 20.0 * VREF_TAU) ? v1_to :
                   v1_to + (v1_from - v1_to) * $exp(-($realtime - v1_since) / VREF_TAU);
        v1_to    = vref_mv[s1c];
        v1_since = $realtime;
    end

    // Enter a strobe edge every 500 ps.  S0's edge k at k * 1000 ps decides at
    // k * 1000 + s0_ps[code], S1's 500 ps later at k * 1000 + s1_ps[code].
    // The code is read 1 ps after the edge, clear of the logic's own update.
    // The bench may stop the strobe and restart it with strobe_cut, and
    // move every instant by drift_ps as a drift of the strobe path would.
    initial begin : strobe
        integer k;
        k = 0;
        #1;
        forever begin
            if (en_rx && !no_strobe && !strobe_cut && $realtime < stop_ps) begin
                if (k % 2 == 0)
                    edge_out((k / 2) * 1000.0 + s0_ps[dl] + shift_ps + drift_ps, 0, 0, dl);
                else
                    edge_out((k / 2) * 1000.0 + s1_ps[dl] + shift_ps + drift_ps, 1, 0, dl);
            end
            k = k + 1;
            #(UI);
        end
    end

    // Add one runt pulse (an S0/S1 pair, one more divider count) at a code change
    always @(dl) begin
        if (runt && en_rx && !no_strobe && last_exit > $realtime) begin
            edge_out(last_exit + MIN_GAP, 0, 1, dl);
            edge_out(last_exit + MIN_GAP, 1, 1, dl);
            runts = runts + 1;
        end
    end

    function [7:0] stuck(input [7:0] word);
        stuck = word;
        if (stuck_bit >= 0 && stuck_bit < 8)
            stuck[stuck_bit] = stuck_value[0];
    endfunction
endmodule
