// ---------------------------------------------------------------------------
// model_stub_x.sv  stand-in model whose pg is unknown
// ---------------------------------------------------------------------------
// Deliberate test input: the testbench must refuse an X on pg.
`timescale 1ns / 1ps

module fk_harvester #(
    parameter        TABLES  = "tables.txt",
    parameter real   STEP_NS = 10.0
) (
    input  real  p_avail_dbm,
    input  real  freq_hz,
    input  real  i_load,
    output real  vout,
    output logic pg
);
    real v_rail;

    function automatic real held_current(input real v);
        return v;
    endfunction

    initial begin
        vout = 0.9;
        pg   = 1'bx;
    end
endmodule
