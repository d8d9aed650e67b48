// Behavioural stand-in for tupnbl_core in the controller's quick tests
`timescale 1ns / 1ps

module core_stub (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic        RD,
    input  logic        WR,
    input  logic        CLR,
    input  logic        RWR,
    input  logic        RDATA,
    input  logic [2:0]  CODE,
    input  logic [15:0] DIN,
    input  logic        RAMP_EN,
    input  logic        HDR_N,
    input  logic        VCLAMP,
    output logic [15:0] Q,
    output logic        RQ,

    // set by the testbench
    input  logic [3:0]  set_code,
    input  logic [3:0]  reset_code,
    input  logic        replica_powerup,
    input  logic [15:0] seed
);

    logic [15:0] cells [0:15];
    logic        replica;
    logic [15:0] cleared;
    logic        powered;
    int          ramp_cycles;
    int          writes;
    int          replica_writes;

    function automatic logic [15:0] powerup_word(input logic [15:0] s, input int row);
        return (s * 16'd40503) ^ (16'h1f35 * 16'(row + 1)) ^ 16'(row << 11);
    endfunction

    initial begin
        Q = 16'h0000;
        RQ = 1'b0;
        replica = 1'bx;
        cleared = 16'h0000;
        powered = 1'b1;
        ramp_cycles = 0;
        writes = 0;
        replica_writes = 0;
        for (int row = 0; row < 16; row++)
            cells[row] = 16'hxxxx;
    end

    // Array supply. Contents are lost while the array is clamped with the header
    // off, and the power-up pattern appears only if every row was cleared there
    // and the feeder ran long enough.
    always @(posedge CLK) begin
        if (HDR_N === 1'b1 && VCLAMP === 1'b1) begin
            powered = 1'b0;
            ramp_cycles = 0;
            replica = 1'bx;
            for (int row = 0; row < 16; row++)
                if (!cleared[row])
                    cells[row] = 16'hxxxx;
        end else if (HDR_N === 1'b1 && RAMP_EN === 1'b1) begin
            ramp_cycles++;
        end else if (HDR_N === 1'b0 && !powered) begin
            powered = 1'b1;
            for (int row = 0; row < 16; row++)
                cells[row] = (&cleared && ramp_cycles >= 100) ? powerup_word(seed, row) : 16'hxxxx;
            replica = (&cleared && ramp_cycles >= 100) ? replica_powerup : 1'bx;
            cleared = 16'h0000;
        end
    end

    // one access per CLK high phase, from the controls latched at CLK rise
    logic [3:0]  row;
    logic [15:0] data;
    logic [2:0]  code;
    logic        rdata, rd, wr, clr, rwr;
    int          supply_faults;

    initial supply_faults = 0;

    always @(posedge CLK) begin
        {row, data, code, rdata} = {A, DIN, CODE, RDATA};
        {rd, wr, clr, rwr} = {RD, WR, CLR, RWR};
        if ((VCLAMP === 1'b1 && HDR_N === 1'b0) || (RAMP_EN === 1'b1 && (HDR_N === 1'b0 || VCLAMP === 1'b1)))
            supply_faults++;

        // a clear access opens every row at once
        if (clr === 1'b1) begin
            for (int r = 0; r < 16; r++)
                cells[r] = 16'h0000;
            if (VCLAMP === 1'b1)
                cleared = 16'hffff;
        end
        if (wr === 1'b1) begin
            cells[row] = data;
            writes++;
        end
        if (rwr === 1'b1) begin
            replica_writes++;
            if (rdata === 1'b1 && {1'b0, code} >= set_code)
                replica = 1'b1;
            if (rdata === 1'b0 && {1'b0, code} >= reset_code)
                replica = 1'b0;
        end
        if (rd === 1'b1)
            #1.5 Q = cells[row];
        if (rd === 1'b1 || wr === 1'b1 || clr === 1'b1 || rwr === 1'b1)
            #1.5 RQ = replica;
    end

endmodule
