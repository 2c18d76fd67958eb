// ----------------------------------------------------------------------------
// ctrl_tb.sv           Directed sequence test of pll_ctrl
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module ctrl_tb;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk_ref   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       reg_we    = 1'b0;
    logic [2:0] reg_addr  = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       fbi       = 1'b0;
    logic       fbq       = 1'b0;
    logic       late      = 1'b1;
    logic       early     = 1'b0;
    logic       en;
    logic       rst_div;
    logic [3:0] band;
    logic       mode;
    logic [5:0] kp;
    logic [4:0] ki;
    logic [1:0] preset_p;
    logic [1:0] preset_i;
    logic       lock;
    logic       loss_of_lock;
    logic       cal_fail;

    pll_ctrl dut (.*);

    always #4000 clk_ref = ~clk_ref;

    // ------------------------------------------------------------------------
    // Oscillator and loop
    // ------------------------------------------------------------------------
    // Bands are evenly spaced from band_top_hz down. With the presets applied
    // the frequency follows vtune_p; once released, the loop pulls it to
    // 4.000 GHz in acquire_ps, within the integral span of each band.
    real     band_top_hz   = 4.35e9;
    real     band_step_hz  = 55.0e6;
    real     kvp_hz_per_v  = 235.0e6;
    real     acquire_ps    = 1.5e6;
    real     offset_hz     = 0.0;
    bit      disturb       = 1'b0;
    realtime released_at   = 0;

    localparam real TARGET_HZ   = 4.0e9;
    localparam real SPAN_HZ     = 125.0e6;
    localparam real TRIM_V      = 0.4;
    localparam real COUNT_PER_HZ = 4.0 / 32.0 * 1.024e-6;   // one 128-cycle window

    function automatic real band_hz(input int code);
        return band_top_hz - code * band_step_hz;
    endfunction

    function automatic real pull_hz(input int code);
        real reach;
        reach = TARGET_HZ - band_hz(code);
        if (reach > SPAN_HZ)
            reach = SPAN_HZ;
        if (reach < -SPAN_HZ)
            reach = -SPAN_HZ;
        return reach;
    endfunction

    function automatic bit released();
        return preset_p == 2'b00 && preset_i == 2'b00;
    endfunction

    function automatic bit settled();
        return released() && $realtime - released_at >= acquire_ps
               && pull_hz(band) == TARGET_HZ - band_hz(band) && !disturb;
    endfunction

    function automatic real vco_hz();
        real progress;
        if (!released())
            return band_hz(band) + kvp_hz_per_v * (preset_p == 2'b01 ? -TRIM_V
                                                 : preset_p == 2'b11 ?  TRIM_V : 0.0);
        progress = ($realtime - released_at) / acquire_ps;
        if (progress > 1.0)
            progress = 1.0;
        return band_hz(band) + pull_hz(band) * progress + offset_hz;
    endfunction

    always @(preset_p or preset_i)
        if (released())
            released_at = $realtime;

    // Johnson divide-by-four, one step a quarter of the feedback period
    initial forever begin
        if (rst_div) begin
            fbi = 1'b0;
            fbq = 1'b0;
            @(negedge rst_div);
        end else begin
            #(8.0e12 / vco_hz());
            if (rst_div) begin
                fbi = 1'b0;
                fbq = 1'b0;
            end else
                case ({fbi, fbq})
                    2'b00:   fbi = 1'b1;
                    2'b10:   fbq = 1'b1;
                    2'b11:   fbi = 1'b0;
                    default: fbq = 1'b0;
                endcase
        end
    end

    // window flags, set by the detector 1 ns after each reference edge
    always @(posedge clk_ref) begin
        #1000;
        late  = !settled();
        early = !settled() && vco_hz() > TARGET_HZ;
    end

    // ------------------------------------------------------------------------
    // Register access
    // ------------------------------------------------------------------------
    task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk_ref);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic check(input string name, input string what, input bit good, input string detail);
        checks++;
        if (good)
            $display("PASS %-12s %-22s %s", name, what, detail);
        else begin
            failures++;
            $display("FAIL %-12s %-22s %s", name, what, detail);
        end
    endtask

    function automatic int nearest_band();
        int  best;
        real best_distance;
        best          = 0;
        best_distance = 1.0e9;
        for (int code = 0; code < 16; code++)
            if ((band_hz(code) * COUNT_PER_HZ - 512.0) ** 2 < best_distance) begin
                best          = code;
                best_distance = (band_hz(code) * COUNT_PER_HZ - 512.0) ** 2;
            end
        return best;
    endfunction

    function automatic int round_kp(input int step_count);
        return (64 * 31 + step_count) / (2 * step_count);
    endfunction

    // Restart from reset, then wait for lock, calibration failure or 20 us
    task automatic start(output realtime lock_time, output logic [3:0] state_seen,
                         output logic [4:0] ki_acquire);
        logic [7:0] status;
        realtime    released_time;
        disturb   = 1'b0;
        offset_hz = 0.0;
        rst_n     = 1'b0;
        repeat (4) @(posedge clk_ref);
        #100;
        rst_n = 1'b1;
        released_time = $realtime;
        ki_acquire = 5'd0;
        while (!lock && !cal_fail && $realtime - released_time < 20.0e6) begin
            @(posedge clk_ref);
            if (released() && !lock)
                ki_acquire = ki;
        end
        lock_time = $realtime - released_time;
        read_reg(3'd4, status);
        state_seen = {1'b0, status[6:4]};
    endtask

    task automatic calibrate(input string name, input real top_hz, input real step_hz,
                             input real gain_hz_per_v);
        realtime    lock_time;
        logic [3:0] state_seen;
        logic [4:0] ki_acquire;
        real        low_true;
        real        high_true;
        real        step_true;
        int         kp_low;
        int         kp_high;
        int         ki_expected;
        band_top_hz  = top_hz;
        band_step_hz = step_hz;
        kvp_hz_per_v = gain_hz_per_v;
        start(lock_time, state_seen, ki_acquire);

        // each window reads its true count rounded either way
        low_true    = (band_hz(band) - TRIM_V * kvp_hz_per_v) * COUNT_PER_HZ;
        high_true   = (band_hz(band) + TRIM_V * kvp_hz_per_v) * COUNT_PER_HZ;
        step_true   = high_true - low_true;
        kp_low      = round_kp(int'($ceil(high_true - 1.0e-6)) - int'($floor(low_true + 1.0e-6)));
        kp_high     = round_kp(int'($floor(high_true + 1.0e-6)) - int'($ceil(low_true - 1.0e-6)));
        ki_expected = kp > 6'd61 ? 31 : (kp + 1) / 2;

        check(name, "locked", lock && !cal_fail && state_seen == 4'd5,
              $sformatf("lock %0d cal_fail %0d state %0d after %0.2f us", lock, cal_fail,
                        state_seen, lock_time / 1.0e6));
        check(name, "band", band == nearest_band(),
              $sformatf("band %0d, nearest %0d (%0.1f counts)", band, nearest_band(),
                        band_hz(nearest_band()) * COUNT_PER_HZ));
        check(name, "kp", kp >= kp_low && kp <= kp_high,
              $sformatf("kp %0d, expected %0d to %0d (dn %0.2f counts)", kp, kp_low, kp_high,
                        step_true));
        check(name, "ki", ki == ki_expected,
              $sformatf("ki %0d, expected %0d", ki, ki_expected));
        check(name, "ki while acquiring", ki_acquire == (2 * ki_expected > 31 ? 31 : 2 * ki_expected),
              $sformatf("ki %0d", ki_acquire));
        check(name, "lock time", lock_time < 12.0e6,
              $sformatf("%0.2f us with a %0.1f us acquisition (logic only)", lock_time / 1.0e6,
                        acquire_ps / 1.0e6));
    endtask

    task automatic fail_case(input string name, input real top_hz, input real step_hz,
                             input real gain_hz_per_v, input real acquire, input int kp_held);
        realtime    lock_time;
        logic [3:0] state_seen;
        logic [4:0] ki_acquire;
        band_top_hz  = top_hz;
        band_step_hz = step_hz;
        kvp_hz_per_v = gain_hz_per_v;
        acquire_ps   = acquire;
        start(lock_time, state_seen, ki_acquire);
        check(name, "cal_fail", cal_fail && !lock && state_seen == 4'd6,
              $sformatf("lock %0d cal_fail %0d state %0d after %0.2f us", lock, cal_fail,
                        state_seen, lock_time / 1.0e6));
        if (kp_held >= 0)
            check(name, "kp held", kp == 6'(kp_held), $sformatf("kp %0d, expected %0d", kp, kp_held));
        acquire_ps = 1.5e6;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        logic [7:0] data;
        realtime    lost_at;

        // 4 GHz inside band 6, nearer the fast side
        calibrate("nominal", 4.35e9, 55.0e6, 235.0e6);

        // 4 GHz between bands 6 and 7, nearer 7, which the search reads last
        calibrate("band_edge", 4.3665e9, 55.0e6, 181.0e6);

        // every trial reads slow, so band 0 is read in the fifth window
        calibrate("band_zero", 4.015e9, 55.0e6, 260.0e6);

        // no band reaches 512 - 5, trim step of zero, loop too slow for 4 us

        // Band 6 sits at exactly 512 counts and the trim counts are whole,
        // so dn is exact: 16 gives Kp 62 and Ki 31, 124 gives Kp 8 and Ki 4,
        // and 15 gives Kp 66, which fails and is held at 63.
        calibrate("kp_62", 4.33e9, 55.0e6, 156.25e6);
        calibrate("kp_8", 4.33e9, 55.0e6, 1210.9375e6);
        fail_case("kp_66", 4.33390625e9, 55.0e6, 146.484375e6, 1.5e6, 63);

        fail_case("too_slow", 3.95e9, 55.0e6, 235.0e6, 1.5e6, -1);
        fail_case("no_gain", 4.35e9, 55.0e6, 0.0, 1.5e6, 32);
        fail_case("timeout", 4.35e9, 55.0e6, 235.0e6, 4.5e6, -1);

        // acquisition a little under the 4 us timeout still locks
        acquire_ps = 3.0e6;
        calibrate("slow_zero", 4.35e9, 55.0e6, 235.0e6);
        acquire_ps = 1.5e6;

        // flags in lock, then automatic relock
        calibrate("relock", 4.35e9, 55.0e6, 235.0e6);
        disturb = 1'b1;
        repeat (20) @(posedge clk_ref);
        disturb = 1'b0;
        check("relock", "loss_of_lock", loss_of_lock && !lock,
              $sformatf("loss_of_lock %0d lock %0d", loss_of_lock, lock));
        lost_at = $realtime;
        while (!lock && $realtime - lost_at < 20.0e6)
            @(posedge clk_ref);
        check("relock", "lock again", lock && loss_of_lock,
              $sformatf("lock %0d after %0.2f us", lock, ($realtime - lost_at) / 1.0e6));
        write_reg(3'd0, 8'h15);
        repeat (4) @(posedge clk_ref);
        check("relock", "clear_loss", lock && !loss_of_lock,
              $sformatf("lock %0d loss_of_lock %0d", lock, loss_of_lock));

        // frequency off by 6.4 counts in 256 with clean flags
        offset_hz = 100.0e6;
        lost_at   = $realtime;
        while (lock && $realtime - lost_at < 2.0e6)
            @(posedge clk_ref);
        check("freq_check", "loss_of_lock", !lock,
              $sformatf("lock %0d after %0.3f us", lock, ($realtime - lost_at) / 1.0e6));
        offset_hz = 0.0;

        // band override, no search
        rst_n = 1'b0;
        repeat (2) @(posedge clk_ref);
        rst_n = 1'b1;
        write_reg(3'd0, 8'h00);
        write_reg(3'd1, 8'h87);
        write_reg(3'd0, 8'h05);
        lost_at = $realtime;
        while (!lock && $realtime - lost_at < 20.0e6)
            @(posedge clk_ref);
        read_reg(3'd1, data);
        check("override", "band", lock && band == 4'd7 && data == 8'h87,
              $sformatf("lock %0d band %0d register %02h after %0.2f us", lock, band, data,
                        ($realtime - lost_at) / 1.0e6));

        // mode change restarts calibration from BIAS
        write_reg(3'd0, 8'h07);
        repeat (4) @(posedge clk_ref);
        read_reg(3'd4, data);
        check("mode_change", "restart", mode && !lock && data[6:4] == 3'd1,
              $sformatf("mode %0d lock %0d state %0d", mode, lock, data[6:4]));
        lost_at = $realtime;
        while (!lock && $realtime - lost_at < 20.0e6)
            @(posedge clk_ref);
        check("mode_change", "lock", lock && mode,
              $sformatf("lock %0d mode %0d after %0.2f us", lock, mode, ($realtime - lost_at) / 1.0e6));

        $display("ctrl_tb checks = %0d", checks);
        $display("ctrl_tb failures = %0d", failures);
        $finish(0);
    end

endmodule
