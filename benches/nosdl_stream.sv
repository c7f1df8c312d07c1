// ============================================================================
// nosdl_stream.sv    plays an access stream into the controller
// ============================================================================

`timescale 1ns / 1ps

// The controller takes a held request at the first edge while idle and
// then at every fourth edge, which is when beat is 0. The window opens at
// the first access and closes at the precharge phase after the last. DOUT
// is checked by each deck's post script, because a d_cosim input that
// switches between clock edges stalled ngspice's time step.
// STREAM is untyped in both modules, because Icarus cannot bind a string
// parameter that is passed on to an instance.
// A line holds the operation, the word and the data as hex digits, o_a_dddd
// for the macro and o_aa_dddd for the bank.
module nosdl_stream #(
    parameter        STREAM     = "",
    parameter int    AW         = 4,
    parameter int    ACCESSES   = 1,
    parameter bit    LATE_START = 1,   // 1: first request one clock after reset
    parameter bit    REPORT     = 0    // 1: print the window's edges
) (
    input  logic          clk,
    input  logic          rst_n,
    output logic          req,
    output logic          we,
    output logic [AW-1:0] addr,
    output logic [15:0]   wdata,
    output logic          window,
    output logic          done
);

    localparam int ADDRESS_DIGITS = (AW + 3) / 4;
    localparam int WIDTH          = 4 * (1 + ADDRESS_DIGITS + 4);

    logic [WIDTH-1:0] words [ACCESSES];
    logic [WIDTH-1:0] access;
    int               index;
    logic             started;
    logic [1:0]       beat;

    // ------------------------------------------------------------------------
    // Stream file
    // ------------------------------------------------------------------------

    // $readmemh carries on past a file that it cannot open or that holds
    // too few words, so the player stops on either here.
    initial begin
        int handle;

        handle = $fopen(STREAM, "r");
        if (handle == 0)
            $fatal(1, "nosdl_stream: cannot open '%s'", STREAM);
        $fclose(handle);

        $readmemh(STREAM, words);
        for (int k = 0; k < ACCESSES; k++)
            if ($isunknown(words[k]) || words[k][WIDTH-1:WIDTH-3] != 3'd0
                    || words[k][WIDTH-5:16] >= 2**AW
                    || !words[k][WIDTH-4] && words[k][15:0] != 16'd0)
                $fatal(1, "nosdl_stream: access %0d of %s is %h, not a %0d-bit address access",
                       k, STREAM, words[k], AW);
    end

    assign access = index < ACCESSES ? words[index] : '0;
    assign we     = access[WIDTH-4];
    assign addr   = access[16 +: AW];
    assign wdata  = access[15:0];

    // ------------------------------------------------------------------------
    // Sequence and energy window
    // ------------------------------------------------------------------------

    assign req = (LATE_START ? started : rst_n) && index < ACCESSES;

    always @(posedge clk) begin
        if (!rst_n) begin
            started <= 1'b0;
            beat    <= 2'd0;
            index   <= 0;
            window  <= 1'b0;
            done    <= 1'b0;
        end else if (LATE_START && !started) begin
            started <= 1'b1;
        end else if (!done) begin
            beat <= beat + 2'd1;
            if (beat == 2'd0) begin
                if (index == 0) begin
                    window <= 1'b1;
                    if (REPORT)
                        $display("window_start_ns = %0.3f", $realtime);
                end

                if (index == ACCESSES) begin
                    window <= 1'b0;
                    done   <= 1'b1;
                    if (REPORT)
                        $display("window_end_ns = %0.3f", $realtime);
                end

                index <= index + 1;
            end
        end
    end

endmodule
