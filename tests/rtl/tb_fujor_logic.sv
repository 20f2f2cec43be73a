// ----------------------------------------------------------------------------
// tb_fujor_logic.sv    Directed cases of fujor_logic with a ring model
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Waits for a level for at most LIMIT reference cycles and sets AT to the
// time it was seen, or to -1.
`define WAIT_FOR(SIGNAL, LEVEL, LIMIT, AT)                    \
    begin                                                     \
        AT = -1;                                              \
        for (int cycle = 0; cycle < (LIMIT) && AT < 0; cycle++) begin \
            @(posedge ref_clk);                               \
            #1;                                               \
            if ((SIGNAL) === (LEVEL))                         \
                AT = $time;                                   \
        end                                                   \
    end

module tb_fujor_logic;

    localparam int  REF_PERIOD    = 4000;
    localparam int  TRIAL_CYCLES  = 72;
    localparam int  WINDOW_CYCLES = 64;
    localparam int  LOCK_BUDGET   = 2560000;
    localparam real FAST_HZ       = 7.1625e9;
    localparam real STEP_HZ       = 200.0e6;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n;
    logic       reg_write = 1'b0;
    logic [3:0] reg_address = '0;
    logic [7:0] reg_data_in = '0;
    logic [7:0] reg_data_out;
    logic       bias_en, ring_en, hold;
    logic [4:0] band, modulus;
    logic       locked, loss_of_lock, cal_fail, searching, output_en;
    logic       hi = 1'b0, lo = 1'b0;
    logic [6:0] trim;

    real        ring_hz [32];
    string      test_case = "search";
    string      ring_file;
    string      divider_mode = "ideal";
    int         jitter_ps = 560;
    int         offset_ps = 0;
    int         L = 14;
    int         K = 128;
    int         dither = 1;
    int         expect_band = -1;
    int         expect_windows = 7;
    int         write_at = 3 * TRIAL_CYCLES + 30;
    int         hold_windows = 80;
    string      glitch = "missing";
    int         checks = 0;
    int         failures = 0;

    bit         skip_edge = 1'b0;
    bit         extra_edge = 1'b0;
    logic [31:0] jitter_state = 32'd1;
    int         unknown_samples = 0;
    int         search_modulus_errors = 0;
    int         searching_cycles = 0;
    int         search_starts = 0;
    int         startup_bands = 0;
    int         lock_count = 0;
    longint     bias_time = -1, ring_time = -1, search_time = -1;
    longint     release_time = -1;

    bit         forced = 1'b0;
    int         output_errors = 0;
    longint     output_error_time = -1;

    logic [32:0] outputs;

    fujor_logic dut (.*);

    assign outputs = {trim, reg_data_out, bias_en, ring_en, hold, band, modulus, locked, loss_of_lock, cal_fail,
                      searching, output_en};

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    task automatic report(input string name, input bit passed, input string detail);
        checks++;
        if (!passed)
            failures++;
        $display("%s %s %s", passed ? "PASS" : "FAIL", name, detail);
    endtask

    // ------------------------------------------------------------------------
    // Ring and divider
    // ------------------------------------------------------------------------
    // In ring mode the divider output follows the band table at the modulus
    // in force, read at each rising edge as the real divider loads it. In
    // ideal mode, from release on, the divider gives one edge per reference
    // cycle with a pseudo-random excursion of up to jitter_ps about the
    // reference rising edge plus offset_ps. skip_edge drops the next edge and
    // extra_edge adds one 1.5 ns after it.

    task automatic load_ring(input string path);
        int    file, code, found;
        real   frequency;
        string line;
        bit    seen [32];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open ring table %s", path);
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            found = $sscanf(line, "%d %f", code, frequency);
            if (found != 2 || code < 0 || code > 31 || frequency <= 0.0)
                $fatal(1, "bad ring table line: %s", line);
            ring_hz[code] = frequency;
            seen[code] = 1'b1;
        end
        $fclose(file);
        foreach (seen[i])
            if (!seen[i])
                $fatal(1, "ring table %s has no band %0d", path, i);
    endtask

    initial begin : divider
        real    period;
        longint edge_time;
        longint base;
        int     index;
        int     excursion;
        forever begin
            if (ring_en !== 1'b1) begin
                div_clk = 1'b0;
                @(ring_en);
            end else if (divider_mode == "ideal" && hold === 1'b0) begin
                @(posedge ref_clk);
                base = $time;
                index = 1;
                while (hold === 1'b0) begin
                    jitter_state = jitter_state * 32'd1664525 + 32'd1013904223;
                    excursion = jitter_ps == 0 ? 0 : int'(jitter_state[31:16] % (2 * jitter_ps + 1)) - jitter_ps;
                    edge_time = base + index * REF_PERIOD + offset_ps + excursion;
                    #(edge_time - $time);
                    if (skip_edge)
                        skip_edge = 1'b0;
                    else
                        div_clk = 1'b1;
                    #1000 div_clk = 1'b0;
                    if (extra_edge) begin
                        #500 div_clk = 1'b1;
                        #500 div_clk = 1'b0;
                        extra_edge = 1'b0;
                    end
                    index++;
                end
            end else begin
                if ($isunknown(modulus) || $isunknown(band))
                    period = 8.0e12 / ring_hz[0];
                else
                    period = 1.0e12 * modulus / ring_hz[band];
                div_clk = 1'b1;
                #(period / 2) div_clk = 1'b0;
                #(period / 2);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    always @(posedge ref_clk) begin
        if (rst_n === 1'b1 && (^outputs) === 1'bx)
            unknown_samples++;

        // before the first search the ring must sit in its slowest band
        if (search_starts == 0 && searching !== 1'b1 && band !== 5'd31 && test_case != "override")
            startup_bands++;

        searching_cycles = searching === 1'b1 ? searching_cycles + 1 : 0;
        if (searching_cycles > 4 && (modulus !== 5'd8 || hold !== 1'b1))
            search_modulus_errors++;
    end

    // Unforced, output_en must equal locked at every reference cycle from
    // reset, so it never rises before lock and falls with it.
    always @(posedge ref_clk) begin
        #1;
        if (!forced && output_en !== locked) begin
            output_errors++;
            if (output_error_time < 0)
                output_error_time = $time;
        end
    end

    always @(posedge bias_en)   if (bias_time < 0) bias_time = $time;
    always @(posedge ring_en)   if (ring_time < 0) ring_time = $time;
    always @(posedge searching) begin
        search_starts++;
        if (search_time < 0) search_time = $time;
    end
    always @(negedge hold)      release_time = $time;
    always @(posedge locked)    lock_count++;

    // ------------------------------------------------------------------------
    // Trim steps
    // ------------------------------------------------------------------------
    // Every change of the code while hold is low is logged by its reference
    // cycle, so that a case can read the direction and spacing of the steps.

    longint     ref_cycles = 0;
    longint     lock_cycle = -1;
    longint     step_cycles [$];
    int         step_codes [$];
    int         trim_jumps = 0;
    logic [6:0] trim_last = 7'd64;

    always @(posedge ref_clk) begin
        ref_cycles++;
        #1;
        if (locked === 1'b1 && lock_cycle < 0)
            lock_cycle = ref_cycles;
        if (trim !== trim_last) begin
            if (hold === 1'b0) begin
                step_cycles.push_back(ref_cycles);
                step_codes.push_back(trim);
                if (trim - trim_last != 1 && trim_last - trim != 1)
                    trim_jumps++;
            end
            trim_last = trim;
        end
    end

    // cycles between successive logged steps, from index first on
    function automatic string gaps(input int first);
        string text = "";
        for (int i = first + 1; i < step_cycles.size(); i++)
            text = {text, $sformatf(" %0d", step_cycles[i] - step_cycles[i - 1])};
        return text;
    endfunction

    function automatic bit gaps_are(input int first, input int last, input longint gap);
        for (int i = first + 1; i <= last; i++)
            if (i >= step_cycles.size() || step_cycles[i] - step_cycles[i - 1] != gap)
                return 1'b0;
        return 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Ratio seen by the modulator
    // ------------------------------------------------------------------------
    // Every word that the modulator takes must be a whole ratio that was
    // applied, never a mixture of an old and a new field.

    logic [13:0] ratio_seen = {5'd14, 8'd128, 1'b1};
    logic [13:0] ratio_applied [$] = '{{5'd14, 8'd128, 1'b1}};
    int          ratio_changes = 0;
    int          ratio_strays = 0;
    int          pending_loads = 0;

    always @(posedge dut.handshake.pending) pending_loads++;

    always @(posedge div_clk) begin
        bit known;
        #50;
        if ({dut.mash.L, dut.mash.K, dut.mash.dither_en} !== ratio_seen) begin
            ratio_seen = {dut.mash.L, dut.mash.K, dut.mash.dither_en};
            ratio_changes++;
            known = 1'b0;
            foreach (ratio_applied[i])
                if (ratio_applied[i] === ratio_seen)
                    known = 1'b1;
            if (!known)
                ratio_strays++;
        end
    end

    // ------------------------------------------------------------------------
    // Bus cycles
    // ------------------------------------------------------------------------

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_write   = 1'b1;
        reg_address = address;
        reg_data_in = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_address = address;
        #1 data = reg_data_out;
    endtask

    task automatic apply_ratio(input int integer_part, input int fraction, input int dither_on);
        write(4'd0, 8'(integer_part));
        write(4'd1, 8'(fraction));
        write(4'd2, {7'h40, 1'(dither_on)});
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic check_search(input string name, input longint started);
        longint done;
        `WAIT_FOR(searching, 1'b0, 10 * TRIAL_CYCLES, done)
        report({name, "_band"}, done > 0 && band == expect_band,
               $sformatf("kept band %0d, expected %0d, at L = %0d, K = %0d", band, expect_band, L, K));
        report({name, "_time"}, done > 0 && (done - started) / REF_PERIOD == expect_windows * TRIAL_CYCLES,
               $sformatf("%0d cycles from the start of the search, %0d expected", (done - started) / REF_PERIOD,
                         expect_windows * TRIAL_CYCLES));
    endtask

    task automatic check_lock(input string name, input int windows_held);
        longint at;
        `WAIT_FOR(locked, 1'b1, LOCK_BUDGET / REF_PERIOD + 2 * TRIAL_CYCLES, at)
        report({name, "_declared"}, at > 0 && release_time > 0 && at - release_time <= LOCK_BUDGET,
               $sformatf("lock %0d ns after release", at > 0 ? (at - release_time) / 1000 : -1));
        wait_cycles(windows_held * WINDOW_CYCLES);
        report({name, "_held"}, locked === 1'b1 && lock_count == 1 && !loss_of_lock && !cal_fail,
               $sformatf("locked %0d over %0d windows, %0d lock events, loss_of_lock %0d",
                         locked, windows_held, lock_count, loss_of_lock));
    endtask

    initial begin
        longint     at, written, lost;
        logic [7:0] value;
        int         band_before;
        int         modulus_low, modulus_high, modulus_sum, modulus_cycles;

        // ----------------------------------------------------------------
        // Settings
        // ----------------------------------------------------------------

        void'($value$plusargs("CASE=%s", test_case));
        void'($value$plusargs("DIVIDER=%s", divider_mode));
        void'($value$plusargs("JITTER=%d", jitter_ps));
        void'($value$plusargs("OFFSET=%d", offset_ps));
        void'($value$plusargs("L=%d", L));
        void'($value$plusargs("K=%d", K));
        void'($value$plusargs("DITHER=%d", dither));
        void'($value$plusargs("EXPECT_BAND=%d", expect_band));
        void'($value$plusargs("EXPECT_WINDOWS=%d", expect_windows));
        void'($value$plusargs("WRITE_AT=%d", write_at));
        void'($value$plusargs("HOLD_WINDOWS=%d", hold_windows));
        void'($value$plusargs("GLITCH=%s", glitch));
        if ($value$plusargs("RING=%s", ring_file))
            load_ring(ring_file);
        else
            foreach (ring_hz[i]) ring_hz[i] = FAST_HZ - STEP_HZ * i;

        // ----------------------------------------------------------------
        // Reset and ratio
        // ----------------------------------------------------------------

        #1 rst_n = 1'b0;
        #(4 * REF_PERIOD);
        @(negedge ref_clk);
        rst_n = 1'b1;

        // the reset synchroniser holds the registers for two more cycles
        wait_cycles(3);
        if (L != 14 || K != 128 || dither != 1)
            apply_ratio(L, K, dither);

        // ----------------------------------------------------------------
        // Start-up and search
        // ----------------------------------------------------------------

        if (test_case == "search") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            report("startup", bias_time > 0 && ring_time - bias_time == 200000
                              && search_time - bias_time == 300000 && startup_bands == 0,
                   $sformatf("ring %0d ns and search %0d ns after bias, %0d start-up cycles outside band 31",
                             (ring_time - bias_time) / 1000, (search_time - bias_time) / 1000, startup_bands));
            check_search("search", at);
            report("search_modulus", search_modulus_errors == 0,
                   $sformatf("%0d search cycles without modulus 8 and hold", search_modulus_errors));
        end else if (test_case == "write_restart") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            wait_cycles(write_at);
            band_before = band;
            write(4'd1, 8'(K));
            written = $time;
            wait_cycles(2);
            report("restart_begins", band == 16 && searching && search_starts == 1,
                   $sformatf("band %0d before the write and %0d after it, %0d cycles into the search",
                             band_before, band, write_at));
            check_search("restart", written - REF_PERIOD);
        end else if (test_case == "lock") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            check_search("search", at);
            check_lock("lock", hold_windows);
            modulus_low = 31;
            modulus_high = 0;
            modulus_sum = 0;
            modulus_cycles = 0;
            repeat (2048) begin
                @(posedge div_clk);
                #100;
                modulus_low  = modulus < modulus_low ? modulus : modulus_low;
                modulus_high = modulus > modulus_high ? modulus : modulus_high;
                modulus_sum += modulus;
                modulus_cycles++;
            end
            report("closed_modulus", modulus_low >= L - 3 && modulus_high <= L + 4
                                     && (K != 0 || (modulus_low == L && modulus_high == L))
                                     && modulus_sum * 256 >= modulus_cycles * (256 * L + K) - 256 * 4
                                     && modulus_sum * 256 <= modulus_cycles * (256 * L + K) + 256 * 4,
                   $sformatf("moduli %0d to %0d, mean %0.4f over %0d cycles, ratio %0.4f", modulus_low,
                             modulus_high, real'(modulus_sum) / modulus_cycles, modulus_cycles,
                             L + K / 256.0));
        end else if (test_case == "missing_edge") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            check_search("search", at);
            check_lock("lock", 8);
            @(posedge ref_clk);
            #(REF_PERIOD / 4);
            if (glitch == "extra") begin
                extra_edge = 1'b1;
                wait (!extra_edge);
            end else begin
                skip_edge = 1'b1;
                wait (!skip_edge);
            end
            lost = $time;
            `WAIT_FOR(locked, 1'b0, 8, at)
            report("loss_detected", at > 0 && at - lost <= 4 * REF_PERIOD && loss_of_lock && hold,
                   $sformatf("locked fell %0d ns after the %s edge, loss_of_lock %0d, hold %0d",
                             at > 0 ? (at - lost) / 1000 : -1, glitch, loss_of_lock, hold));
            report("loss_output_cleared", at > 0 && !output_en,
                   $sformatf("output_en %0d in the cycle that locked fell", output_en));
            `WAIT_FOR(searching, 1'b1, 8, at)
            report("research", at > 0 && search_starts == 2, $sformatf("search %0d started",
                                                                       search_starts));
            check_search("research", at - REF_PERIOD);
            `WAIT_FOR(locked, 1'b1, LOCK_BUDGET / REF_PERIOD, at)
            read(4'd4, value);
            report("relock_sticky", at > 0 && value[1:0] == 2'b11,
                   $sformatf("status %02h after the second lock", value));
            write(4'd4, 8'h02);
            read(4'd4, value);
            report("sticky_cleared", value[1:0] == 2'b01 && !loss_of_lock,
                   $sformatf("status %02h after writing 1 to bit 1", value));
        end else if (test_case == "cal_fail") begin
            `WAIT_FOR(cal_fail, 1'b1, 4000, at)
            report("cal_fail", at > 0 && lock_count == 0 && search_starts == 3,
                   $sformatf("cal_fail at %0d ns after %0d searches, %0d lock events", at / 1000,
                             search_starts, lock_count));
            report("cal_fail_band", band == expect_band, $sformatf("band %0d kept, %0d expected", band,
                                                                    expect_band));
            wait_cycles(1000);
            report("safe_state", cal_fail && hold && !searching && !locked && bias_en && ring_en && !output_en
                                 && modulus == 5'd8 && band == expect_band && search_starts == 3,
                   $sformatf("cal_fail %0d hold %0d searching %0d locked %0d output_en %0d modulus %0d band %0d",
                             cal_fail, hold, searching, locked, output_en, modulus, band));
            apply_ratio(L, K, dither);
            `WAIT_FOR(searching, 1'b1, 4, at)
            report("apply_leaves_fail", at > 0 && !cal_fail, $sformatf("search restarted, cal_fail %0d",
                                                                       cal_fail));
        end else if (test_case == "apply_twice") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            wait_cycles(100);

            // the second apply, with dither on, lands while the first is
            // still crossing and must follow it whole
            ratio_applied.push_back({5'd15, 8'd3, 1'b0});
            ratio_applied.push_back({5'd15, 8'd3, 1'b1});
            apply_ratio(15, 3, 0);
            write(4'd2, 8'h81);
            L = 15;
            K = 3;
            dither = 1;

            // an apply restarts the search one cycle after its write
            check_search("second", $time + REF_PERIOD / 2);
            report("second_transfer", dut.mash.L == 5'd15 && dut.mash.K == 8'd3 && dut.mash.dither_en
                                      && ratio_strays == 0 && ratio_changes == 2 && pending_loads == 1,
                   $sformatf("modulator at %0d + %0d/256 dither %0d, %0d changes, %0d not applied, %0d held back",
                             dut.mash.L, dut.mash.K, dut.mash.dither_en, ratio_changes, ratio_strays,
                             pending_loads));
        end else if (test_case == "acquire_break") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            check_search("search", at);
            `WAIT_FOR(hold, 1'b0, 20, at)
            wait_cycles(2 * WINDOW_CYCLES + 10);
            skip_edge = 1'b1;
            wait (!skip_edge);
            wait_cycles(8);
            report("break_ignored", !loss_of_lock && !hold && !searching && lock_count == 0,
                   $sformatf("loss_of_lock %0d hold %0d searching %0d after a missing edge before lock",
                             loss_of_lock, hold, searching));
            check_lock("lock", 8);
        end else if (test_case == "override") begin
            write(4'd3, 8'd7);
            write(4'd2, 8'h83);
            `WAIT_FOR(hold, 1'b0, 200, at)
            read(4'd5, value);
            report("override_band", at > 0 && band == 5'd7 && value == 8'd7 && search_starts == 0,
                   $sformatf("hold fell with band %0d (register %0d), %0d searches", band, value,
                             search_starts));
            check_lock("override_lock", 8);
        end else if (test_case == "apply") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            check_search("search", at);
            check_lock("lock", 4);

            // a refused ratio leaves the loop alone
            apply_ratio(16, 1, 0);
            wait_cycles(4 * WINDOW_CYCLES);
            read(4'd4, value);
            report("refused_kept", value[4] && locked && !hold && lock_count == 1 && search_starts == 1
                                   && dut.mash.L == 5'(L) && dut.mash.K == 8'(K)
                                   && dut.mash.dither_en == 1'(dither),
                   $sformatf("status %02h, hold %0d, modulator at %0d + %0d/256 dither %0d",
                             value, hold, dut.mash.L, dut.mash.K, dut.mash.dither_en));

            // an accepted one searches again and reaches the modulator whole
            ratio_applied.push_back({5'd15, 8'd3, 1'b0});
            apply_ratio(15, 3, 0);
            `WAIT_FOR(searching, 1'b1, 4, at)
            report("apply_research", at > 0 && !locked && hold && !output_en,
                   $sformatf("locked %0d hold %0d output_en %0d", locked, hold, output_en));
            L = 15;
            K = 3;
            dither = 0;
            expect_band = 17;
            check_search("apply", at);
            report("apply_transfer", dut.mash.L == 5'd15 && dut.mash.K == 8'd3 && !dut.mash.dither_en
                                     && ratio_changes == 1 && ratio_strays == 0,
                   $sformatf("modulator at %0d + %0d/256 dither %0d, %0d changes, %0d not applied",
                             dut.mash.L, dut.mash.K, dut.mash.dither_en, ratio_changes, ratio_strays));
            release_time = -1;
            `WAIT_FOR(hold, 1'b0, 20, at)
            lock_count = 0;
            check_lock("relock", 4);
        end else if (test_case == "output_force") begin
            `WAIT_FOR(searching, 1'b1, 200, at)
            wait_cycles(20);

            // forced on in the search, then both bits, where off wins
            forced = 1'b1;
            write(4'd6, 8'h01);
            @(posedge ref_clk) #1;
            report("force_on_search", output_en && searching && !locked,
                   $sformatf("output_en %0d searching %0d locked %0d with force_on", output_en, searching, locked));
            write(4'd6, 8'h03);
            @(posedge ref_clk) #1;
            report("force_off_wins", !output_en, $sformatf("output_en %0d with both forces", output_en));

            // forced off through lock, then released to follow it
            write(4'd6, 8'h02);
            `WAIT_FOR(locked, 1'b1, LOCK_BUDGET / REF_PERIOD + 8 * TRIAL_CYCLES, at)
            wait_cycles(2 * WINDOW_CYCLES);
            report("force_off_locked", at > 0 && locked && !output_en,
                   $sformatf("locked %0d output_en %0d with force_off", locked, output_en));
            write(4'd6, 8'h00);
            @(posedge ref_clk) #1;
            read(4'd6, value);
            report("force_released", locked && output_en && value == 8'h00,
                   $sformatf("locked %0d output_en %0d, output control reads %02h", locked, output_en, value));
            wait_cycles(2);
            forced = 1'b0;

            // an apply with force_on keeps the output up through the search
            forced = 1'b1;
            write(4'd6, 8'h01);
            apply_ratio(15, 3, 0);
            `WAIT_FOR(searching, 1'b1, 4, at)
            report("force_on_apply", at > 0 && !locked && output_en,
                   $sformatf("locked %0d output_en %0d in the search after an apply", locked, output_en));
            write(4'd6, 8'h00);
            wait_cycles(2);
            forced = 1'b0;
            `WAIT_FOR(locked, 1'b1, LOCK_BUDGET / REF_PERIOD + 8 * TRIAL_CYCLES, at)
            read(4'd4, value);
            report("status_output", at > 0 && output_en && value[5] && value[0],
                   $sformatf("output_en %0d, status %02h after the relock", output_en, value));
        end else if (test_case == "tracking") begin
            // hi held: the first step waits a slow interval from lock, the
            // first four steps are slow, then the interval drops
            `WAIT_FOR(searching, 1'b1, 200, at)
            check_search("search", at);
            hi = 1'b1;
            check_lock("lock", 1);
            wait_cycles(4 * 4096 + 4 * 1280 + 100 - WINDOW_CYCLES);
            report("track_up", step_codes.size() == 8 && step_codes[0] == 65 && step_codes[7] == 72
                               && trim_jumps == 0,
                   $sformatf("%0d steps to code %0d with hi, %0d jumps", step_codes.size(),
                             step_codes.size() ? step_codes[$] : 64, trim_jumps));
            report("track_first", step_codes.size() > 0 && step_cycles[0] - lock_cycle == 4096,
                   $sformatf("first step %0d cycles after lock with hi held",
                             step_codes.size() ? step_cycles[0] - lock_cycle : -1));
            report("track_slow_fast", gaps_are(0, 3, 4096) && gaps_are(3, 7, 1280),
                   $sformatf("gaps%s", gaps(0)));

            // a break of hi returns to the slow interval, and a flag held for
            // less than 256 cycles is no request
            hi = 1'b0;
            wait_cycles(300);
            hi = 1'b1;
            wait_cycles(200);
            hi = 1'b0;
            wait_cycles(5000);
            report("track_persist", step_codes.size() == 8,
                   $sformatf("%0d steps after hi was held for 200 cycles, 8 expected", step_codes.size()));
            lo = 1'b1;
            wait_cycles(4096 + 1280 + 300);
            report("track_down", step_codes.size() == 10 && step_codes[8] == 71 && step_codes[9] == 70
                                 && step_cycles[9] - step_cycles[8] == 4096,
                   $sformatf("codes %0d and %0d with lo, %0d cycles apart", step_codes[8], step_codes[9],
                             step_cycles[9] - step_cycles[8]));

            // both flags at once, and tracking off, leave the code alone
            hi = 1'b1;
            wait_cycles(2 * 4096);
            report("track_both", step_codes.size() == 10, $sformatf("%0d steps with hi and lo", step_codes.size()));
            lo = 1'b0;
            write(4'd7, 8'h00);
            wait_cycles(2 * 4096);
            read(4'd7, value);
            report("track_disabled", step_codes.size() == 10 && trim == 70 && value == 8'h00,
                   $sformatf("%0d steps, trim %0d with tracking off, register %02h", step_codes.size(), trim, value));

            // the override sets the code at once, and tracking resumes from it
            write(4'd8, 8'd125);
            write(4'd7, 8'h03);
            wait_cycles(2);
            read(4'd9, value);
            report("track_override", trim == 125 && value == 8'd125 && locked,
                   $sformatf("trim %0d, trim_in_use %0d under the override", trim, value));
            write(4'd7, 8'h01);
            wait_cycles(3 * 4096 + 200);
            read(4'd4, value);
            report("track_end", trim == 127 && value[6] && step_codes[$] == 127 && trim_jumps == 1,
                   $sformatf("trim %0d, status %02h with hi held from 125, %0d jumps", trim, value, trim_jumps));
            write(4'd4, 8'h40);
            read(4'd4, value);
            report("track_end_clear", !value[6], $sformatf("status %02h after writing 1 to bit 6", value));

            // a loss of lock returns the code to mid-scale for the search
            @(posedge ref_clk);
            #(REF_PERIOD / 4);
            skip_edge = 1'b1;
            `WAIT_FOR(hold, 1'b1, 200, at)
            wait_cycles(1);
            #1;
            report("track_restart", at > 0 && trim == 64 && !locked,
                   $sformatf("trim %0d one cycle after hold rose", trim));
            `WAIT_FOR(locked, 1'b1, LOCK_BUDGET / REF_PERIOD + 8 * TRIAL_CYCLES, at)
            report("track_relock", at > 0 && trim == 64, $sformatf("trim %0d at the relock", trim));
        end else begin
            $fatal(1, "unknown case %s", test_case);
        end

        report("no_unknown", unknown_samples == 0, $sformatf("%0d reference cycles with an unknown output",
                                                              unknown_samples));
        report("output_follows_lock", output_errors == 0,
               $sformatf("%0d unforced reference cycles with output_en unlike locked, first at %0d ns",
                         output_errors, output_error_time / 1000));
        $display("tb_fujor_logic: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
