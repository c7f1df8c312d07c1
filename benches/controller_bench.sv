// ============================================================================
// controller_bench.sv    self-checking testbench of the access controller
// ============================================================================

`timescale 1ns / 1ps

// ============================================================================
// Macro model
// ============================================================================
// The inputs are sampled 1 ps after each change, so that enables that fall
// on the same clock edge count as simultaneous whatever order the simulator
// runs them in. A word that a write leaves half done becomes unknown. With
// AW = 6 the model is the bank, whose SE is the sense window over RWLEN.

module nosdl_macro_model #(
    parameter int AW = 4
) (
    input  logic [AW-1:0] A,
    input  logic        PRE_N,
    input  logic        RWLEN,
    input  logic        SE,
    input  logic        WSEN,
    input  logic        WWLEN,
    input  logic        WDEN,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

    localparam realtime PHASE        = 5.0;
    localparam realtime TOLERANCE    = 0.01;
    localparam bit      SENSE_WINDOW = AW > 4;

    logic [15:0] word [2**AW];

    int hazards   = 0;
    int malformed = 0;
    int bad_reads = 0;

    logic [AW-1:0] was_a;
    logic        was_pre_n, was_rwlen, was_se, was_wsen, was_wwlen, was_wden;

    realtime     wwlen_rise_time, wwlen_fall_time, rwlen_rise_time;
    logic [AW-1:0] write_row, read_row;
    logic [15:0] write_data;
    bit          write_broken, write_pending;
    bit          read_ok, read_ready;

    initial begin
        DOUT          = 'x;
        write_pending = 0;
        read_ready    = 0;
        {was_pre_n, was_rwlen, was_se, was_wsen, was_wwlen, was_wden} = '0;
    end

    task automatic spoil(input logic [AW-1:0] row);
        word[row] = 'x;
    endtask

    task automatic evaluate();
        realtime now;
        now = $realtime;

        // Address moved under an enabled wordline
        if (A !== was_a && (was_rwlen || was_wwlen || RWLEN || WWLEN)) begin
            hazards++;
            read_ok = 0;
            if (was_wwlen || WWLEN) begin
                spoil(was_a);
                spoil(A);
                write_broken = 1;
            end
        end

        // Write: WSEN before WWLEN, WDEN across all of it, two phases
        if (WWLEN && !was_wwlen) begin
            wwlen_rise_time = now;
            write_row       = A;
            write_data      = DIN;
            write_broken    = !(was_wsen && WSEN && was_wden && WDEN && PRE_N);
            write_pending   = 0;
        end else if (WWLEN && was_wwlen) begin
            if (!WSEN || !WDEN || !PRE_N || DIN !== write_data)
                write_broken = 1;
        end else if (!WWLEN && was_wwlen) begin
            if (!was_wsen || !was_wden || !was_pre_n || !WSEN
                    || now - wwlen_rise_time < 2 * PHASE - TOLERANCE)
                write_broken = 1;
            if (write_broken) begin
                spoil(write_row);
                malformed++;
            end else begin
                write_pending   = 1;
                wwlen_fall_time = now;
            end
        end

        // The flip completes while the tail is still off
        if (!WSEN && was_wsen && write_pending) begin
            if (now - wwlen_fall_time >= PHASE - TOLERANCE) begin
                word[write_row] = write_data;
            end else begin
                spoil(write_row);
                malformed++;
            end
            write_pending = 0;
        end

        // Read: precharge off, RWLEN for a phase, then SE
        if (!SENSE_WINDOW) begin
            if (!PRE_N)
                read_ready = 0;
            if (RWLEN && !was_rwlen) begin
                rwlen_rise_time = now;
                read_row        = A;
                read_ok         = PRE_N && !WDEN && !WWLEN;
                read_ready      = 0;
            end else if (RWLEN && was_rwlen) begin
                if (!PRE_N || WDEN || WWLEN)
                    read_ok = 0;
            end else if (!RWLEN && was_rwlen) begin
                read_ready = read_ok && now - rwlen_rise_time >= PHASE - TOLERANCE;
            end

            // Data only on SE
            if (SE && !was_se) begin
                if (read_ready && PRE_N && !RWLEN && !WDEN && !WWLEN) begin
                    DOUT = word[read_row];
                end else begin
                    DOUT = 'x;
                    bad_reads++;
                end
                read_ready = 0;
            end
        end else begin
            // Bank read: RWLEN and the sense window rise together, RWLEN
            // falls in the middle of P2 and the window at its end, and the
            // data is held from the window's fall
            if (RWLEN && !was_rwlen) begin
                rwlen_rise_time = now;
                read_row        = A;
                read_ok         = PRE_N && SE && !was_se && !WDEN && !WWLEN;
                read_ready      = 0;
            end else if (RWLEN && was_rwlen) begin
                if (!PRE_N || !SE || WDEN || WWLEN)
                    read_ok = 0;
            end else if (!RWLEN && was_rwlen) begin
                read_ready = read_ok && SE && now - rwlen_rise_time >= 1.5 * PHASE - TOLERANCE;
                if (!read_ready)
                    malformed++;
            end
            if (SE && !was_se && !RWLEN)
                bad_reads++;
            if (!SE && was_se) begin
                if (read_ready && was_pre_n && !RWLEN && now - rwlen_rise_time >= 2 * PHASE - TOLERANCE) begin
                    DOUT = word[read_row];
                end else begin
                    DOUT = 'x;
                    malformed++;
                end
                read_ready = 0;
            end
        end

        was_a     = A;
        was_pre_n = PRE_N;
        was_rwlen = RWLEN;
        was_se    = SE;
        was_wsen  = WSEN;
        was_wwlen = WWLEN;
        was_wden  = WDEN;
    endtask

    initial forever begin
        @(A, PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN, DIN);
        #0.001;
        // Icarus 13 gives $isunknown of a concatenation as 1, so use the
        // reduction instead
        if ((^{PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN}) === 1'bx) begin
            {was_pre_n, was_rwlen, was_se, was_wsen, was_wwlen, was_wden} = '0;
            was_a = A;
        end else begin
            evaluate();
        end
    end

endmodule

// ============================================================================
// Testbench
// ============================================================================

module controller_bench #(
    parameter int AW = 4
);

    localparam realtime HALF_PERIOD = 2.5;
    localparam int      SHOWN       = 40;
    localparam int      RANDOM_RUNS = 400;
    localparam int      WORDS       = 2**AW;

    // Phase table. Each row is one signal, two half phases a column, over
    // read P0 to P3, write P0 to P3 and idle. WSEN rises in the middle of
    // write P0. The bank holds its sense window over P1 and P2 and RWLEN to
    // the middle of P2.
    //                                   read P0..P3   write P0..P3  idle
    localparam logic [17:0] PRE_N_TABLE = 18'b00_11_11_00__11_11_11_00__00;
    localparam logic [17:0] RWLEN_TABLE = AW > 4 ? 18'b00_11_10_00__00_00_00_00__00
                                                 : 18'b00_11_00_00__00_00_00_00__00;
    localparam logic [17:0] SE_TABLE    = AW > 4 ? 18'b00_11_11_00__00_00_00_00__00
                                                 : 18'b00_00_11_00__00_00_00_00__00;
    localparam logic [17:0] WSEN_TABLE  = 18'b00_00_00_00__01_11_11_11__00;
    localparam logic [17:0] WDEN_TABLE  = 18'b00_00_00_00__11_11_11_00__00;
    localparam logic [17:0] WWLEN_TABLE = 18'b00_00_00_00__00_11_11_00__00;

    logic          clk = 1'b0;
    logic          rst_n;
    logic          req;
    logic          we;
    logic [AW-1:0] addr;
    logic [15:0]   wdata;

    logic [AW-1:0] A;
    logic          PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN;
    logic [15:0]   DIN;
    logic [15:0]   DOUT;

    int failures = 0;
    int samples  = 0;
    int accesses = 0;
    int resets   = 0;
    int seed     = 7;

    // ------------------------------------------------------------------------
    // Device under test and macro
    // ------------------------------------------------------------------------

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

    nosdl_macro_model #(.AW(AW)) macro (
        .A      (A),
        .PRE_N  (PRE_N),
        .RWLEN  (RWLEN),
        .SE     (SE),
        .WSEN   (WSEN),
        .WWLEN  (WWLEN),
        .WDEN   (WDEN),
        .DIN    (DIN),
        .DOUT   (DOUT)
    );

    always #(HALF_PERIOD) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Reference sequencer and stored words
    // ------------------------------------------------------------------------

    bit            ref_busy = 0;
    bit            ref_write;
    int            ref_phase;
    logic [AW-1:0] ref_a;
    logic [15:0]   ref_din;
    bit            ref_known = 0;
    int            taken = 0;

    logic [15:0]   stored [WORDS];
    bit            known  [WORDS];

    initial
        foreach (known[i])
            known[i] = 0;

    always @(posedge clk) begin
        if (ref_busy && ref_write && ref_phase == 3 && rst_n) begin
            stored[ref_a] = ref_din;
            known[ref_a]  = 1;
        end

        if (!rst_n) begin
            ref_busy  = 0;
            ref_a     = '0;
            ref_din   = 16'd0;
            ref_known = 1;
        end else if (req && (!ref_busy || ref_phase == 3)) begin
            ref_busy  = 1;
            ref_write = we;
            ref_phase = 0;
            ref_a     = addr;
            if (we)
                ref_din = wdata;
            taken++;
        end else if (ref_busy && ref_phase != 3) begin
            ref_phase++;
        end else begin
            ref_busy = 0;
        end
    end

    // Reset drops the enables at once. A write that reached WWLEN may have
    // lost its word, and nothing else.
    always @(negedge rst_n) begin
        if (ref_busy && ref_write && ref_phase != 0)
            known[ref_a] = 0;
        ref_busy = 0;
        resets++;
    end

    // ------------------------------------------------------------------------
    // Phase table checks, both halves of every phase
    // ------------------------------------------------------------------------

    function automatic string phase_name();
        if (!ref_busy)
            return "idle";
        return $sformatf("%0s P%0d", ref_write ? "write" : "read", ref_phase);
    endfunction

    task automatic expect_level(input string name, input logic value,
                                input logic [17:0] table_row, input int index);
        if (value !== table_row[17 - index])
            fail($sformatf("%s is %b in %s, expected %b", name, value,
                           phase_name(), table_row[17 - index]));
    endtask

    task automatic check(input int half);
        int column;
        int index;

        if (!ref_known)
            return;
        samples++;

        column = ref_busy ? 4 * ref_write + ref_phase : 8;
        index  = 2 * column + half;

        expect_level("PRE_N", PRE_N, PRE_N_TABLE, index);
        expect_level("RWLEN", RWLEN, RWLEN_TABLE, index);
        expect_level("SE",    SE,    SE_TABLE,    index);
        expect_level("WSEN",  WSEN,  WSEN_TABLE,  index);
        expect_level("WDEN",  WDEN,  WDEN_TABLE,  index);
        expect_level("WWLEN", WWLEN, WWLEN_TABLE, index);

        if (A !== ref_a)
            fail($sformatf("A is %h in %s, expected %h", A, phase_name(), ref_a));
        if (DIN !== ref_din)
            fail($sformatf("DIN is %h in %s, expected %h", DIN, phase_name(), ref_din));

        // The read's data is out once SE has fallen
        if (half == 0 && ref_busy && !ref_write && ref_phase == 3 && known[ref_a])
            if (DOUT !== stored[ref_a])
                fail($sformatf("DOUT is %h after reading word %0d, expected %h",
                               DOUT, ref_a, stored[ref_a]));
    endtask

    always @(posedge clk) begin
        #2.0;
        check(0);
    end

    always @(negedge clk) begin
        #2.0;
        check(1);
    end

    // ------------------------------------------------------------------------
    // Outputs move only at clock edges and at reset
    // ------------------------------------------------------------------------

    realtime last_event = 0.0;

    always @(clk)
        last_event = $realtime;

    always @(negedge rst_n)
        last_event = $realtime;

    always @(A, PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN, DIN)
        if (ref_known && $realtime != last_event)
            fail("an output changed between clock edges");

    // ------------------------------------------------------------------------
    // Macro protocol
    // ------------------------------------------------------------------------
    // A write or a bank read cut short is allowed only by a reset, which is
    // still asserted when the model sees the enables fall.

    always @(macro.hazards)
        if (macro.hazards > 0)
            fail("the address moved while a wordline enable was asserted");

    always @(macro.malformed)
        if (macro.malformed > 0 && rst_n !== 1'b0)
            fail("the macro saw a write out of order");

    always @(macro.bad_reads)
        if (macro.bad_reads > 0)
            fail("SE rose with no read wordline phase before it");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs change 1 ns after the rising edge. Between requests they carry
    // random values, which the controller must ignore.

    task automatic next_cycle();
        @(posedge clk);
        #1.0;
    endtask

    task automatic scramble();
        we    = $random(seed);
        addr  = $random(seed);
        wdata = $random(seed);
    endtask

    task automatic wait_phase(input int phase);
        while (!(ref_busy && ref_phase == phase))
            next_cycle();
    endtask

    // Presents one request and holds it until it is taken. late = 1 raises
    // it only in the last phase of the access before.
    task automatic access(input bit write, input logic [AW-1:0] address,
                          input logic [15:0] data, input bit late = 0);
        int taken_before;

        if (late && ref_busy)
            wait_phase(3);

        taken_before = taken;
        req    = 1'b1;
        we     = write;
        addr   = address;
        wdata  = data;
        while (taken == taken_before)
            next_cycle();
        req = 1'b0;
        scramble();
        accesses++;
    endtask

    task automatic write_word(input logic [AW-1:0] address, input logic [15:0] data,
                              input bit late = 0);
        access(1'b1, address, data, late);
    endtask

    task automatic read_word(input logic [AW-1:0] address, input bit late = 0);
        access(1'b0, address, 16'hxxxx, late);
    endtask

    // Idle phases between the current access and the next
    task automatic idle(input int phases);
        while (ref_busy)
            next_cycle();
        repeat (phases - 1)
            next_cycle();
    endtask

    // A request raised and dropped inside an access, never at its end
    task automatic spurious_request();
        if (!ref_busy || ref_phase > 1)
            return;
        next_cycle();
        req   = 1'b1;
        scramble();
        next_cycle();
        req = 1'b0;
    endtask

    task automatic read_all();
        for (int i = 0; i < WORDS; i++)
            read_word(i);
    endtask

    function automatic logic [15:0] pattern(input int i, input int pass);
        return (16'hA5C3 ^ (16'h1111 * i)) ^ (pass[0] ? 16'hFFFF : 16'h0000)
               ^ (16'h0101 * (pass >> 1));
    endfunction

    // Reset asserted in one half of one phase of a read or a write, held
    // for two cycles with a request pending, then every word read back
    task automatic reset_in(input bit write, input int phase, input int half,
                            input logic [AW-1:0] target);
        logic [15:0] old_data;

        old_data = stored[target];
        access(write, target, ~old_data);
        wait_phase(phase);
        #(0.25 + 2.5 * half);
        rst_n = 1'b0;

        req = 1'b1;
        scramble();
        next_cycle();
        scramble();
        next_cycle();
        req = 1'b0;
        #(2.5 * half);
        rst_n = 1'b1;

        idle(1 + half);
        read_all();
        if (!known[target])
            write_word(target, old_data);
        read_word(target);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        rst_n = 1'b0;
        req   = 1'b0;
        scramble();
        repeat (3)
            next_cycle();
        rst_n = 1'b1;
        idle(3);

        // back-to-back writes, then reads
        for (int i = 0; i < WORDS; i++)
            write_word(i, pattern(i, 0));
        read_all();

        // mixed back to back, each word read after its write
        for (int i = 0; i < WORDS; i++) begin
            write_word(i, pattern(i, 1));
            read_word(i);
        end
        for (int i = 0; i < WORDS; i++) begin
            read_word(WORDS - 1 - i);
            write_word(WORDS - 1 - i, pattern(WORDS - 1 - i, 2));
        end
        read_all();

        // requests raised only in the last phase
        for (int i = 0; i < 8; i++) begin
            write_word(2 * i, pattern(2 * i, 3), 1);
            read_word(2 * i, 1);
        end

        // idle gaps of one to five phases
        for (int gap = 1; gap <= 5; gap++) begin
            write_word(gap, pattern(gap, 4));
            idle(gap);
            read_word(gap);
            idle(gap);
            read_word(gap + 8);
            idle(gap);
        end

        // requests inside an access, which are ignored
        for (int i = 0; i < 8; i++) begin
            write_word(i, pattern(i, 5));
            spurious_request();
            read_word(i, 1);
            spurious_request();
        end
        idle(2);

        // reset in every half phase of a read and of a write
        for (int write = 0; write < 2; write++)
            for (int phase = 0; phase < 4; phase++)
                for (int half = 0; half < 2; half++)
                    reset_in(write, phase, half, 4 * phase + 2 * half + write);

        // reset while idle
        idle(2);
        #0.25;
        rst_n = 1'b0;
        next_cycle();
        rst_n = 1'b1;
        read_all();

        // random accesses, gaps and stray requests
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            logic [AW-1:0] address;
            logic [15:0]   data;
            int            choice;

            address = $random(seed);
            data    = $random(seed);
            choice  = $unsigned($random(seed)) % 16;
            access(choice[0], address, data, choice[1]);
            if (choice[3:2] == 2'd1)
                spurious_request();
            else if (choice[3:2] == 2'd2)
                idle(1 + choice[1:0]);
        end

        read_all();
        idle(2);

        // stored words as the macro holds them
        for (int i = 0; i < WORDS; i++)
            if (known[i] && macro.word[i] !== stored[i])
                fail($sformatf("word %0d holds %h, expected %h", i,
                               macro.word[i], stored[i]));

        if (samples < 4 * accesses)
            fail($sformatf("only %0d samples were checked", samples));

        $display("controller_bench: AW = %0d, %0d accesses, %0d resets, %0d half phases checked",
                 AW, accesses, resets, samples);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(200_000 * WORDS / 16);
        $fatal(1, "controller_bench: the sequence did not finish");
    end

endmodule
