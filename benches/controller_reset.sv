// ============================================================================
// controller_reset.sv    unknown outputs of the access controller after reset
// ============================================================================

`timescale 1ns / 1ps

// Every flop starts unknown, and reset arrives 1 ns in, before the first
// rising edge. A and DIN clear at that edge because their reset is
// synchronous, so the outputs are checked from it on. The request inputs
// other than req stay unknown whenever no request is made.

module controller_reset #(
    parameter int AW = 4
);

    localparam realtime HALF_PERIOD = 2.5;
    localparam int      SHOWN       = 20;

    logic          clk = 1'b0;
    logic          rst_n;
    logic          req;
    logic          we;
    logic [AW-1:0] addr;
    logic [15:0]   wdata;

    logic [AW-1:0] A;
    logic          PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN;
    logic [15:0]   DIN;

    bit checking = 0;
    int unknown  = 0;
    int checks   = 0;
    int accesses = 0;

    nosdl_ctrl #(.AW(AW)) ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .we     (we),
        .addr   (addr),
        .wdata  (wdata),
        .A      (A),
        .PRE_N  (PRE_N),
        .RWLEN  (RWLEN),
        .SE     (SE),
        .WSEN   (WSEN),
        .WWLEN  (WWLEN),
        .WDEN   (WDEN),
        .DIN    (DIN)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic port(input string name, input logic [15:0] value);
        // the reduction is x for any x or z bit
        if ((^value) === 1'bx) begin
            unknown++;
            if (unknown <= SHOWN)
                $display("UNKNOWN at %0.3f ns: %s = %b", $realtime, name, value);
        end
    endtask

    task automatic check();
        checks++;
        port("A",     A);
        port("PRE_N", PRE_N);
        port("RWLEN", RWLEN);
        port("SE",    SE);
        port("WSEN",  WSEN);
        port("WWLEN", WWLEN);
        port("WDEN",  WDEN);
        port("DIN",   DIN);
    endtask

    // Shortly after every edge, and at every change of an output
    always @(clk)
        if (checking) begin
            #0.1;
            check();
        end

    always @(A, PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN, DIN)
        if (checking)
            check();

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic next_cycle();
        @(posedge clk);
        #1.0;
    endtask

    task automatic unknown_request();
        we    = 'x;
        addr  = 'x;
        wdata = 'x;
    endtask

    task automatic access(input bit write, input logic [AW-1:0] address,
                          input logic [15:0] data);
        req   = 1'b1;
        we    = write;
        addr  = address;
        wdata = data;
        next_cycle();
        req = 1'b0;
        unknown_request();
        repeat (3)
            next_cycle();
        accesses++;
    endtask

    task automatic accesses_after_reset();
        repeat (2)
            next_cycle();
        access(1'b0, AW'(3), 16'hxxxx);
        access(1'b1, AW'(5), 16'h8001);
        access(1'b1, AW'(6), 16'h7ffe);
        access(1'b0, AW'(5), 16'hxxxx);
        repeat (3)
            next_cycle();
        access(1'b0, AW'(6), 16'hxxxx);
    endtask

    initial begin
        rst_n = 1'bx;
        req   = 1'bx;
        unknown_request();

        // power-up reset
        #1.0;
        rst_n = 1'b0;
        @(posedge clk);
        checking = 1;
        #1.0;
        repeat (2)
            next_cycle();
        req = 1'b0;
        next_cycle();
        #1.0;
        rst_n = 1'b1;
        accesses_after_reset();

        // reset in the middle of a write, with the request inputs unknown
        req   = 1'b1;
        we    = 1'b1;
        addr  = AW'(9);
        wdata = 16'hc3c3;
        next_cycle();
        next_cycle();
        rst_n = 1'b0;
        req   = 1'bx;
        unknown_request();
        repeat (2)
            next_cycle();
        req = 1'b0;
        next_cycle();
        rst_n = 1'b1;
        accesses_after_reset();

        if (checks < 100)
            $fatal(1, "controller_reset: only %0d checks were made", checks);

        $display("controller_reset: AW = %0d, %0d accesses, %0d checks", AW, accesses, checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #10_000;
        $fatal(1, "controller_reset: the sequence did not finish");
    end

endmodule
