// Boost calibrator for tupnbl. It steps the boost code up from 0, and at each
// code writes the replica detector cell to the complement of its state and then
// back, one replica write a cycle, checking RQ after each write. The first code
// at which both writes hold ends calibration at that code plus one, saturating
// at 7; if code 7 also fails, FAIL is raised and the code stays at 7.

module tupnbl_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CLEAR,
    input  logic       START,
    input  logic       RUN,
    input  logic       RQ,
    output logic       RDATA,
    output logic [2:0] CODE,
    output logic       FAIL,
    output logic       FINISH
);

    logic second;
    logic first_pass;
    logic write_held;

    // RQ is sampled on the falling edge that ends each replica write, by which
    // time the core has latched the detector as the wordline fell.
    assign write_held = (RQ == RDATA);
    assign FINISH = RUN && second && ((first_pass && write_held) || CODE == 3'd7);

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE       <= 3'd0;
            FAIL       <= 1'b0;
            RDATA      <= 1'b0;
            second     <= 1'b0;
            first_pass <= 1'b0;
        end else if (CLEAR) begin
            CODE       <= 3'd0;
            FAIL       <= 1'b0;
            RDATA      <= START ? !RQ : 1'b0;
            second     <= 1'b0;
            first_pass <= 1'b0;
        end else if (RUN) begin
            if (!second) begin
                first_pass <= write_held;
                RDATA      <= !RDATA;
                second     <= 1'b1;
            end else if (first_pass && write_held) begin
                if (CODE != 3'd7)
                    CODE <= CODE + 3'd1;
            end else if (CODE == 3'd7) begin
                FAIL <= 1'b1;
            end else begin
                CODE   <= CODE + 3'd1;
                RDATA  <= !RQ;
                second <= 1'b0;
            end
        end
    end

endmodule
