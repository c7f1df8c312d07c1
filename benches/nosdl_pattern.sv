// ============================================================================
// nosdl_pattern.sv    64-access checkerboard pattern source
// ============================================================================

`timescale 1ns / 1ps

module nosdl_pattern (
    input  logic        clk,
    input  logic        rst_n,
    output logic        req,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    output logic        window,
    output logic        done
);

    localparam int ACCESSES = 64;

    logic       started;
    logic [1:0] beat;
    logic [6:0] index;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // index[5:4] is the pass (write, read, inverse write, read) and
    // index[3:0] the word. Even words of the first two passes hold 16'hAAAA.
    function automatic logic [15:0] word_data(input logic [6:0] k);
        return (k[5] ^ k[0]) ? 16'h5555 : 16'hAAAA;
    endfunction

    assign req   = started && index < ACCESSES;
    assign we    = !index[4];
    assign addr  = index[3:0];
    assign wdata = word_data(index);

    // ------------------------------------------------------------------------
    // Sequence and energy window
    // ------------------------------------------------------------------------

    // The controller takes a held request at the first edge while idle and
    // then at every fourth edge, which is when beat is 0. The window opens
    // at the first access and closes at the precharge phase after the last.
    // DOUT is checked by the deck's post script, because a d_cosim input
    // that switches between clock edges stalled ngspice's time step.
    always @(posedge clk) begin
        if (!rst_n) begin
            started <= 1'b0;
            beat    <= 2'd0;
            index   <= 7'd0;
            window  <= 1'b0;
            done    <= 1'b0;
        end else if (!started) begin
            started <= 1'b1;
        end else if (!done) begin
            beat <= beat + 2'd1;
            if (beat == 2'd0) begin
                if (index == 7'd0) begin
                    window <= 1'b1;
                    $display("window_start_ns = %0.3f", $realtime);
                end

                if (index == ACCESSES) begin
                    window <= 1'b0;
                    done   <= 1'b1;
                    $display("window_end_ns = %0.3f", $realtime);
                end

                index <= index + 7'd1;
            end
        end
    end

endmodule
