// ---------------------------------------------------------------------------
// fk_harvester.sv  real-number model of the Fukar harvester
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module fk_harvester #(
    parameter        TABLES  = "tables.txt",  // written by the model bench
    parameter real   STEP_NS = 10.0           // time step of the rail's integration
) (
    input  real  p_avail_dbm,
    input  real  freq_hz,
    input  real  i_load,
    output real  vout,
    output logic pg
);

    localparam int  MAXA = 128;
    localparam int  MAXV = 16;
    localparam int  MAXQ = 512;
    localparam real PI   = 3.14159265358979;

    // ------------------------------------------------------------- tables
    real v_rise, v_fall;                 // PG thresholds
    real l_match, q_match, c_match;      // series L and its Q, shunt cmim
    real r_source;                       // differential source resistance
    int  n_amp, n_rail, n_ip, n_bank;
    localparam int AMP = 0, RAIL = MAXQ, IP = 2 * MAXQ, BANK = 3 * MAXQ;
    real grids    [4 * MAXQ];            // Vin (differential peak) at AMP, VOUT at RAIL, the ip and bank rails
    real gain     [MAXA];                // G(Vin): no-load VOUT = G Vin
    real rout     [MAXA];                // Rout(Vin)
    real g_in     [MAXA * MAXV];         // pins' conductance at (Vin, VOUT)
    real c_in     [MAXA * MAXV];         // pins' capacitance at (Vin, VOUT)
    real ip_amp   [MAXQ];                // the IP's own rail current against VOUT (grids at IP)
    real bank_c   [MAXQ];                // F, all the capacitance on VOUT against VOUT (grids at BANK)

    function automatic void fail(input string what);
        $fatal(1, "fk_harvester: table %s: %s", TABLES, what);
    endfunction

    function automatic real read_real(input int fd, input string what);
        real x;
        if ($fscanf(fd, "%g", x) != 1) fail({"no number for ", what});
        if (x != x) fail({"not a number for ", what});
        return x;
    endfunction

    function automatic void expect_key(input int fd, input string key);
        string word;
        if ($fscanf(fd, "%s", word) != 1 || word != key) fail({"expected ", key, ", read '", word, "'"});
    endfunction

    function automatic int read_count(input int fd, input string key, input int most);
        real n;
        expect_key(fd, key);
        n = read_real(fd, key);
        if (n < 2 || n > most || n != $floor(n)) fail({"bad count of ", key});
        return int'(n);
    endfunction

    initial begin : read_tables
        int fd;
        fd = $fopen(TABLES, "r");
        if (fd == 0) fail("cannot be opened");
        expect_key(fd, "fukar_model_tables");
        expect_key(fd, "pg_rise_v"); v_rise   = read_real(fd, "pg_rise_v");
        expect_key(fd, "pg_fall_v"); v_fall   = read_real(fd, "pg_fall_v");
        expect_key(fd, "match_l_h"); l_match  = read_real(fd, "match_l_h");
        expect_key(fd, "match_q");   q_match  = read_real(fd, "match_q");
        expect_key(fd, "match_c_f"); c_match  = read_real(fd, "match_c_f");
        expect_key(fd, "source_ohm"); r_source = read_real(fd, "source_ohm");
        if (l_match <= 0 || q_match <= 0 || c_match < 0 || r_source <= 0)
            fail("match and source must be positive");
        if (!(v_fall < v_rise)) fail("PG must fall below its rise");

        n_amp = read_count(fd, "amp", MAXA);
        for (int i = 0; i < n_amp; i++) grids[AMP + i] = read_real(fd, "amp");
        n_rail = read_count(fd, "rail", MAXV);
        for (int j = 0; j < n_rail; j++) grids[RAIL + j] = read_real(fd, "rail");
        expect_key(fd, "gain");
        for (int i = 0; i < n_amp; i++) gain[i] = read_real(fd, "gain");
        expect_key(fd, "rout");
        for (int i = 0; i < n_amp; i++) rout[i] = read_real(fd, "rout");
        expect_key(fd, "g_in");
        for (int k = 0; k < n_amp * n_rail; k++) g_in[k] = read_real(fd, "g_in");
        expect_key(fd, "c_in");
        for (int k = 0; k < n_amp * n_rail; k++) c_in[k] = read_real(fd, "c_in");
        n_ip = read_count(fd, "ip", MAXQ);
        for (int k = 0; k < n_ip; k++) begin
            grids[IP + k] = read_real(fd, "ip rail");
            ip_amp[k]  = read_real(fd, "ip current");
        end
        n_bank = read_count(fd, "bank", MAXQ);
        for (int k = 0; k < n_bank; k++) begin
            grids[BANK + k] = read_real(fd, "bank rail");
            bank_c[k]    = read_real(fd, "bank capacitance");
        end
        expect_key(fd, "end");
        $fclose(fd);

        for (int i = 1; i < n_amp; i++)  if (grids[AMP + i] <= grids[AMP + i - 1])   fail("amp must rise");
        for (int j = 1; j < n_rail; j++) if (grids[RAIL + j] <= grids[RAIL + j - 1]) fail("rail must rise");
        for (int k = 1; k < n_ip; k++)   if (grids[IP + k] <= grids[IP + k - 1])     fail("ip rails must rise");
        for (int k = 1; k < n_bank; k++) if (grids[BANK + k] <= grids[BANK + k - 1]) fail("bank rails must rise");
        for (int k = 0; k < n_bank; k++) if (bank_c[k] <= 0) fail("the bank's capacitance must be positive");
        for (int i = 0; i < n_amp; i++)  if (rout[i] <= 0) fail("rout must be positive");
    end

    // ------------------------------------------------------------- interpolation
    // position p of x on a rising grid of n nodes at grids[base ...]: between nodes floor(p) and floor(p)+1,
    // held flat beyond its ends
    function automatic real locate(input real x, input int base, input int n);
        int k;
        if (x <= grids[base])         return 0.0;
        if (x >= grids[base + n - 1]) return real'(n - 1) - 1e-9;
        k = 0;
        while (grids[base + k + 1] < x) k++;
        return real'(k) + (x - grids[base + k]) / (grids[base + k + 1] - grids[base + k]);
    endfunction

    function automatic real lerp(input real y0, input real y1, input real w);
        return y0 + w * (y1 - y0);
    endfunction

    // G (resistance = 0) or Rout (resistance = 1) at Vin
    function automatic real rectifier_at(input real a, input bit resistance);
        real p, w;
        int  k;
        p = locate(a, AMP, n_amp);
        k = $rtoi(p);
        w = p - $floor(p);
        return resistance ? lerp(rout[k], rout[k + 1], w) : lerp(gain[k], gain[k + 1], w);
    endfunction

    // bilinear in (Vin, VOUT) of g_in (capacitance = 0) or c_in (capacitance = 1)
    function automatic real pins_at(input real a, input real v, input bit capacitance);
        int k00, k10; real pa, pv, wa, wv;
        pa  = locate(a, AMP, n_amp);
        pv  = locate(v, RAIL, n_rail);
        wa  = pa - $floor(pa);
        wv  = pv - $floor(pv);
        k00 = $rtoi(pa) * n_rail + $rtoi(pv);
        k10 = k00 + n_rail;
        if (capacitance)
            return lerp(lerp(c_in[k00], c_in[k00+1], wv), lerp(c_in[k10], c_in[k10+1], wv), wa);
        return lerp(lerp(g_in[k00], g_in[k00+1], wv), lerp(g_in[k10], g_in[k10+1], wv), wa);
    endfunction

    function automatic real ip_current(input real v);
        real p;
        p = locate(v, IP, n_ip);
        return lerp(ip_amp[$rtoi(p)], ip_amp[$rtoi(p) + 1], p - $floor(p));
    endfunction

    function automatic real bank_capacitance(input real v);
        real p;
        p = locate(v, BANK, n_bank);
        return lerp(bank_c[$rtoi(p)], bank_c[$rtoi(p) + 1], p - $floor(p));
    endfunction

    // ------------------------------------------------------------- source and match
    // open-circuit differential peak of a source with P available into r_source
    function automatic real source_peak(input real dbm);
        if (dbm < -90.0) return 0.0;
        return $sqrt(8.0 * r_source * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // |1 + Zs Yp|: Zs the source, L and its loss; Yp the cmim and the pins at (Vin, VOUT)
    function automatic real match_loss(input real a, input real v, input real f);
        real w, rs, xs, g, b;
        w  = 2.0 * PI * f;
        rs = r_source + w * l_match / q_match;
        xs = w * l_match;
        g  = pins_at(a, v, 1'b0);
        b  = w * (c_match + pins_at(a, v, 1'b1));
        return $sqrt((1.0 + rs * g - xs * b) ** 2 + (rs * b + xs * g) ** 2);
    endfunction

    // Vin where the match's output, loaded by the pins at Vin, equals Vin: the iteration of the power-extraction
    // model on h(Vin) = Vin |1 + Zs Yp(Vin)| - Vs = 0, by secant steps started from the last solution; bisection
    // where they do not settle
    real vin_last = 0.0;

    function automatic real mismatch(input real a, input real vs, input real v, input real f);
        return a * match_loss(a, v, f) - vs;
    endfunction

    function automatic real pin_amplitude(input real vs, input real v, input real f);
        real a0, a1, h0, h1, a, lo, hi;
        if (vs <= 0.0) return 0.0;
        a0 = (vin_last > 0.0) ? vin_last : vs / match_loss(0.0, v, f);
        a1 = 1.001 * a0;
        h0 = mismatch(a0, vs, v, f);
        h1 = mismatch(a1, vs, v, f);
        for (int n = 0; n < 30; n++) begin
            if (h1 == h0) break;
            a  = a1 - h1 * (a1 - a0) / (h1 - h0);
            if (a <= 0.0 || a > 100.0 * vs) break;
            a0 = a1; h0 = h1;
            a1 = a;  h1 = mismatch(a1, vs, v, f);
            if (a1 - a0 < 1e-7 && a0 - a1 < 1e-7) begin
                vin_last = a1;
                return a1;
            end
        end
        lo = 0.0;
        hi = 100.0 * vs;
        repeat (48) begin
            a = 0.5 * (lo + hi);
            if (mismatch(a, vs, v, f) > 0.0) hi = a;
            else lo = a;
        end
        vin_last = a;
        return a;
    endfunction

    // ------------------------------------------------------------- rail current
    function automatic real rectifier_current(input real a, input real v);
        real i;
        i = (rectifier_at(a, 1'b0) * a - v) / rectifier_at(a, 1'b1);
        return (a > 0.0 && i > 0.0) ? i : 0.0;
    endfunction

    // net current onto the bank with the rail at v
    function automatic real net_current(input real v, input real dbm, input real f, input real load);
        return rectifier_current(pin_amplitude(source_peak(dbm), v, f), v) - ip_current(v) - load;
    endfunction

    // surplus into a source holding the rail at v (the benches' held-rail figures)
    function automatic real held_current(input real v);
        return net_current(v, p_avail_dbm, freq_hz, i_load);
    endfunction

    // ------------------------------------------------------------- storage and power-good
    // backward Euler on C(V) dV/dt = I(V), I linearised at V, C taken at V
    real v_rail;
    initial begin
        v_rail = 0.0;
        vout = 0.0;
        pg   = 1'b0;
    end

    always #(STEP_NS) begin : integrate
        real dt, i0, g;
        dt = STEP_NS * 1e-9;
        i0 = net_current(v_rail, p_avail_dbm, freq_hz, i_load);
        g  = (net_current(v_rail + 1e-4, p_avail_dbm, freq_hz, i_load) - i0) / 1e-4;
        if (g > 0.0) g = 0.0;
        v_rail = v_rail + dt * i0 / (bank_capacitance(v_rail) - dt * g);
        if (v_rail < 0.0) v_rail = 0.0;
        vout = v_rail;
        if (!pg && v_rail >= v_rise) pg = 1'b1;
        else if (pg && v_rail < v_fall) pg = 1'b0;
    end

endmodule
