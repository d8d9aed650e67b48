// Real-number model of tupnbl_core, with the core's pins. It latches its inputs at CLK rise and runs
// one access in the high phase: a read puts the addressed row on Q a wordline delay and a read access
// later, and a write holds where the cell flips inside the write pulse at the present boost code. The
// array supply follows the header's controls cycle by cycle, and a cleared array that ramps powers up
// with each cell at the sign of its own fixed-seed offset. Every time and level is read from a
// parameter file that the model bench writes from block runs at one corner (a name and a value a line).
`timescale 1ns / 1ps

module tupnbl_model #(
    parameter string PARAMETERS = "model/tupnbl_tt.txt"
) (
    input  real         VDD,
    input  real         VSS,
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic        RD,
    input  logic        WR,
    input  logic        CLR,
    input  logic        RWR,
    input  logic        RDATA,
    input  logic [2:0]  CODE,
    input  logic [15:0] DIN,
    output logic [15:0] Q,
    output logic        RQ,
    input  logic        RAMP_EN,
    input  logic        HDR_N,
    input  logic        VCLAMP
);

    localparam int UNITS = 7;

    // parameters, each with the model bench's deck that sets it; the boost deck is the boost bench,
    // whose own sources release the clamp 1.1 ns after WE, so its NEG is deeper than through the
    // core's timing block
    real vdd_run;             // supply of the runs
    real wl_delay_ns;         // read: CLK rise to wordline rise
    real wl_turn_on_ns;       // read: wordline rise to the start of the cell's steady current, extrapolated
    real read_slope_mv_ns;    // read: weak cell's current over its bit-line capacitance, split of 40 to 120 mV
    real sense_split_mv;      // read: bit-line split at SAE, the sense threshold
    real sense_delay_ns;      // read: SAE to the weak column's Q
    real write_pulse_ns;      // read: wordline width in a write
    real bank_unit_ff;        // the kit generator's smallest MIM, one bank unit
    real neg_load_ff;         // boost: bit-line and fixed load on NEG beside the seven units, from the step a code
    real contention_mv;       // boost: NEG's offset from the flipping cell's charge
    real write_ns [0:7];      // boost: wordline rise to the cell's flip at each code, polarity alternating
    real ramp_tau_ns;         // ramp: time constant of the feeder's approach
    real ramp_top;            // ramp: share of VDD that the feeder approaches
    real powerup_bias_sigma;  // the puf bench's share of ones at tt, as a shift of every cell's offset
    int  powerup_seed;        // fixed seed of the offsets

    // boost level, NEG as the divider of the selected plates against everything else on NEG
    function automatic real neg_level(input logic [2:0] code);
        real total_ff;
        total_ff = neg_load_ff + UNITS * bank_unit_ff;
        return -(VDD - VSS) * code * bank_unit_ff / total_ff + contention_mv / 1000.0;
    endfunction

    // read access from wordline rise: the access device turns on, the split reaches the sense
    // threshold, then the latch resolves
    function automatic real read_access_ns();
        return wl_turn_on_ns + sense_split_mv / read_slope_mv_ns + sense_delay_ns;
    endfunction

    function automatic bit write_holds(input logic [2:0] code);
        return write_ns[code] < write_pulse_ns;
    endfunction

    // parameter file
    function automatic bit take(input string name, input real value);
        if (name == "vdd")                     vdd_run = value;
        else if (name == "wl_delay_ns")        wl_delay_ns = value;
        else if (name == "wl_turn_on_ns")      wl_turn_on_ns = value;
        else if (name == "read_slope_mv_ns")   read_slope_mv_ns = value;
        else if (name == "sense_split_mv")     sense_split_mv = value;
        else if (name == "sense_delay_ns")     sense_delay_ns = value;
        else if (name == "write_pulse_ns")     write_pulse_ns = value;
        else if (name == "bank_unit_ff")       bank_unit_ff = value;
        else if (name == "neg_load_ff")        neg_load_ff = value;
        else if (name == "contention_mv")      contention_mv = value;
        else if (name == "ramp_tau_ns")        ramp_tau_ns = value;
        else if (name == "ramp_top")           ramp_top = value;
        else if (name == "powerup_bias_sigma") powerup_bias_sigma = value;
        else if (name == "powerup_seed")       powerup_seed = int'(value);
        else begin
            for (int code = 0; code < 8; code++)
                if (name == $sformatf("write_ns_%0d", code)) begin
                    write_ns[code] = value;
                    return 1;
                end
            return 0;
        end
        return 1;
    endfunction

    task automatic load(input string path);
        int    file, taken, status;
        string line, name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tupnbl_model: cannot open %s", path);
        taken = 0;
        while (!$feof(file)) begin
            line = "";
            status = $fgets(line, file);
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "tupnbl_model: %s: cannot read the line '%s'", path, line);
            if (!take(name, value))
                $fatal(1, "tupnbl_model: %s: unknown parameter %s", path, name);
            taken++;
        end
        $fclose(file);
        if (taken != 22)
            $fatal(1, "tupnbl_model: %s holds %0d parameters, not 22", path, taken);
        if (read_slope_mv_ns <= 0.0 || write_pulse_ns <= 0.0 || ramp_tau_ns <= 0.0 || neg_load_ff <= 0.0)
            $fatal(1, "tupnbl_model: %s: a slope, pulse, time constant or load is not positive", path);
    endtask

    // array
    logic [15:0] cells [0:15];
    logic        replica;
    real         offset [0:256];
    real         vdda;
    bit          powered;
    bit          cleared;
    bit          ramped;
    realtime     last_rise;

    // lowest code at which the replica detector takes a one and a zero; 8 never writes
    int          replica_need [0:1];

    // records for the benches
    real         bitline_low;
    int          writes;
    int          replica_writes;
    int          supply_faults;

    function automatic logic powerup_bit(input int index);
        return offset[index] + powerup_bias_sigma > 0.0;
    endfunction

    function automatic logic [15:0] powerup_word(input int row);
        logic [15:0] word;
        for (int column = 0; column < 16; column++)
            word[column] = powerup_bit(16 * row + column);
        return word;
    endfunction

    initial begin
        string path;
        int    seed;

        path = PARAMETERS;
        void'($value$plusargs("parameters=%s", path));
        load(path);
        seed = powerup_seed;
        for (int index = 0; index <= 256; index++)
            offset[index] = $dist_normal(seed, 0, 1000000) / 1.0e6;
        for (int value = 0; value < 2; value++) begin
            replica_need[value] = 8;
            for (int code = 7; code >= 0; code--)
                if (write_holds(code))
                    replica_need[value] = code;
        end

        Q = 16'h0000;
        RQ = 1'b0;
        replica = 1'bx;
        for (int row = 0; row < 16; row++)
            cells[row] = 16'hxxxx;
        vdda = 0.0;
        powered = 0;
        cleared = 0;
        ramped = 0;
        last_rise = 0;
        bitline_low = 0.0;
        writes = 0;
        replica_writes = 0;
        supply_faults = 0;
    end

    // Array supply over the cycle that starts. The clamp empties VDDA within a cycle, and the cells
    // lose their state with it; a cleared array that the feeder brings up past half the supply then
    // takes its power-up state, while one that the main header brings up is unknown.
    task automatic supply(input real period);
        real previous;

        previous = vdda;
        if ((VCLAMP === 1'b1 && HDR_N !== 1'b1) || (RAMP_EN === 1'b1 && (HDR_N !== 1'b1 || VCLAMP === 1'b1)))
            supply_faults++;

        if (HDR_N === 1'b0) begin
            vdda = VDD;
        end else if (VCLAMP === 1'b1) begin
            vdda = 0.0;
        end else if (RAMP_EN === 1'b1) begin
            vdda = vdda + (ramp_top * VDD - vdda) * (1.0 - $exp(-period / ramp_tau_ns));
            ramped = 1;
        end

        if (vdda < 0.1 * VDD && powered) begin
            powered = 0;
            replica = 1'bx;
            for (int row = 0; row < 16; row++)
                cells[row] = 16'hxxxx;
        end
        if (!powered && previous < 0.5 * VDD && vdda >= 0.5 * VDD) begin
            powered = 1;
            for (int row = 0; row < 16; row++)
                cells[row] = (cleared && ramped) ? powerup_word(row) : 16'hxxxx;
            replica = (cleared && ramped) ? powerup_bit(256) : 1'bx;
            cleared = 0;
            ramped = 0;
        end
    endtask

    // one access a CLK high phase
    always @(posedge CLK) begin
        logic [3:0]  row;
        logic [15:0] data;
        logic [2:0]  code;
        logic        rdata;
        real         period;

        period = (last_rise > 0) ? $realtime - last_rise : 20.0;
        last_rise = $realtime;
        supply(period);
        {row, data, code, rdata} = {A, DIN, CODE, RDATA};

        // a clear access opens every row onto grounded bit-lines
        if (CLR === 1'b1) begin
            for (int r = 0; r < 16; r++)
                cells[r] = 16'hxxxx;
            replica = 1'bx;
            if (vdda < 0.1 * VDD)
                cleared = 1;
        end

        if (WR === 1'b1) begin
            writes++;
            bitline_low = (neg_level(code) < bitline_low) ? neg_level(code) : bitline_low;
            if (!powered || (^{row, code} === 1'bx))
                cells[row] = 16'hxxxx;
            else if (write_holds(code))
                cells[row] = data;
        end

        if (RWR === 1'b1) begin
            replica_writes++;
            bitline_low = (neg_level(code) < bitline_low) ? neg_level(code) : bitline_low;
            if (!powered || (^{code, rdata} === 1'bx))
                replica = 1'bx;
            else if (code >= replica_need[rdata])
                replica = rdata;
        end

        if (RD === 1'b1)
            Q <= #(wl_delay_ns + read_access_ns()) (powered && (^row !== 1'bx)) ? cells[row] : 16'hxxxx;

        // the detector's latch closes as the wordline falls
        if (RD === 1'b1 || WR === 1'b1 || CLR === 1'b1 || RWR === 1'b1)
            RQ <= #(wl_delay_ns + write_pulse_ns) replica;
    end

endmodule
