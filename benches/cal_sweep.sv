// Calibration sweep: the controller around the model, one start-up for each part's replica need
`timescale 1ns / 1ps

module cal_sweep;

    localparam int MAX_PARTS = 100000;

    `include "ctrl_harness.svh"
    `include "model_core.svh"

    // cycles from the last power-up word to READY
    int  cycles;
    bit  counting;

    always @(posedge CLK) begin
        if (PUF_VALID === 1'b1) begin
            counting = 1;
            cycles = 0;
        end else if (counting) begin
            cycles++;
        end
    end

    initial begin
        string path, line;
        int    file, status, part, need_one, need_zero, limit;

        RST_N = 1'b0;
        soc_idle();

        if (!$value$plusargs("needs=%s", path))
            $fatal(1, "cal_sweep: no +needs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cal_sweep: cannot open %s", path);
        #0.1 supply = core.vdd_run;

        part = 0;
        while (!$feof(file) && part < MAX_PARTS) begin
            line = "";
            status = $fgets(line, file);
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%d %d", need_one, need_zero) != 2)
                $fatal(1, "cal_sweep: %s: cannot read the line '%s'", path, line);

            // reset with this part's replica, then run start-up to READY
            @(posedge CLK);
            #3 RST_N = 1'b0;
            core.replica_need[1] = need_one;
            core.replica_need[0] = need_zero;
            counting = 0;
            cycles = -1;
            repeat (3) @(posedge CLK);
            #3 RST_N = 1'b1;
            limit = 0;
            while (READY !== 1'b1 && limit < 1000) begin
                @(posedge CLK);
                #1 limit++;
            end
            if (READY !== 1'b1)
                $fatal(1, "cal_sweep: part %0d never reached READY", part);
            if ((^{CAL_CODE, CAL_FAIL}) === 1'bx)
                $fatal(1, "cal_sweep: part %0d ends with an unknown code or flag", part);
            $display("part %0d need %0d %0d code %0d fail %0d cycles %0d", part, need_one, need_zero,
                     CAL_CODE, CAL_FAIL, cycles);
            part++;
        end
        $fclose(file);
        $display("parts = %0d", part);
        $finish;
    end

endmodule
