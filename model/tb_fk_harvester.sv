// ---------------------------------------------------------------------------
// tb_fk_harvester.sv  drives the model: steady rail, starts, gaps, held rails
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_fk_harvester;

    parameter        TABLES  = "tables.txt";
    parameter real   STEP_NS = 10.0;

    real  p_avail_dbm, freq_hz, i_load, vout;
    logic pg;

    fk_harvester #(.TABLES(TABLES), .STEP_NS(STEP_NS)) dut (
        .p_avail_dbm (p_avail_dbm),
        .freq_hz     (freq_hz),
        .i_load      (i_load),
        .vout        (vout),
        .pg          (pg)
    );

    // ------------------------------------------------------------- run settings
    real dbm, freq, load, run_us, gap_at_us, gap_us, trace_ns, held_v, v_gap, vmin;
    bit  load_on_pg, preset;
    string trace;
    int fd;

    function automatic real plus_real(input string name, input real fallback);
        real x;
        if ($value$plusargs({name, "=%g"}, x)) return x;
        return fallback;
    endfunction

    // no X or Z may leave the model
    task automatic check_known();
        if ($isunknown(pg)) $fatal(1, "tb: pg is %b at %0t ns", pg, $time);
        if (vout != vout) $fatal(1, "tb: vout is not a number at %0t ns", $time);
    endtask

    initial begin
        dbm       = plus_real("dbm", -15.0);
        freq      = plus_real("freq", 915e6);
        load      = plus_real("iload", 4e-6);
        run_us    = plus_real("run_us", 100.0);
        gap_at_us = plus_real("gap_at_us", -1.0);
        gap_us    = plus_real("gap_us", 0.0);
        trace_ns  = plus_real("trace_ns", 100.0);
        held_v    = plus_real("held_v", -1.0);
        v_gap     = plus_real("v_gap", -1.0);
        load_on_pg = plus_real("load_on_pg", 0.0) > 0.5;
        p_avail_dbm = dbm;
        freq_hz     = freq;
        i_load      = load;
        #1;

        // held rail: the surplus current and the efficiency at each power of the list
        if (held_v >= 0.0) begin : held
            real lo, hi, step, p, i;
            lo   = plus_real("held_from_dbm", dbm);
            hi   = plus_real("held_to_dbm", dbm);
            step = plus_real("held_step_db", 1.0);
            for (p = lo; p <= hi + 1e-9; p = p + step) begin
                p_avail_dbm = p;
                #1;
                i = dut.held_current(held_v);
                $display("held %.2f dBm %.4f V: %.6g A, efficiency %.4f %%", p, held_v, i,
                         100.0 * held_v * i / (1e-3 * 10.0 ** (p / 10.0)));
            end
            $finish;
        end

        if ($value$plusargs("trace=%s", trace)) begin
            fd = $fopen(trace, "w");
            if (fd == 0) $fatal(1, "tb: cannot write %s", trace);
            $fdisplay(fd, "# t_us vout_v pg");
        end
        // the rail may be preset where the gap starts, as the gap bench holds it until then
        vmin = 1e9;
        preset = 1'b0;
        while ($realtime < run_us * 1e3) begin
            if (gap_at_us >= 0.0 && $realtime >= gap_at_us * 1e3 && !preset && v_gap >= 0.0) begin
                dut.v_rail = v_gap;
                preset = 1'b1;
            end
            p_avail_dbm = (gap_at_us >= 0.0 && $realtime >= gap_at_us * 1e3 && $realtime < (gap_at_us + gap_us) * 1e3)
                          ? -200.0 : dbm;
            i_load = (load_on_pg && !pg) ? 0.0 : load;
            #(trace_ns);
            check_known();
            if (gap_at_us >= 0.0 && $realtime > gap_at_us * 1e3 && $realtime <= (gap_at_us + gap_us) * 1e3 + trace_ns
                && vout < vmin) vmin = vout;
            if (fd != 0) $fdisplay(fd, "%.4f %.6f %0d", $realtime / 1e3, vout, pg);
        end
        if (gap_at_us >= 0.0) $display("vmin_v = %.6f", vmin);
        if (fd != 0) $fclose(fd);
        $display("vout_v = %.6f", vout);
        $display("pg = %0d", pg);
        $finish;
    end

endmodule
