// ---------------------------------------------------------------------------
// r2r_ctrl_tb.sv  self-checking testbench of the gain select logic
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module r2r_ctrl_tb;

    localparam int PERIOD        = 20000;   // 50 MHz
    localparam int SLOT          = 1000;    // stimulus grid inside a cycle
    localparam int SLOTS         = PERIOD / SLOT;
    localparam int SEED          = 20261224;
    localparam int RANDOM_CYCLES = 20000;
    localparam int CYCLE_LIMIT   = 40000;
    localparam int REPORT_LIMIT  = 20;

    logic       clk;
    logic       rst_n;
    logic [1:0] gain;
    wire  [2:0] sel;

    r2r_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .gain  (gain),
        .sel   (sel)
    );

    // ---------------------------------------------------------------- failures

    int failures = 0;
    int cycles   = 0;
    int resets   = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("logic_bench: FAIL at %0t ps, cycle %0d: %s", $time, cycles, message);
    endtask

    // ---------------------------------------------------------------- reference model

    // The model keeps the switch that is closed for good and the one that
    // closed on the last edge. A change closes the new switch on its first
    // edge and opens the old one on the next, and a second change inside the
    // overlap keeps the switch that closed last.

    function automatic logic [2:0] decode(input logic [1:0] code);
        case (code)
            2'b00:   return 3'b001;
            2'b01:   return 3'b010;
            2'b10:   return 3'b100;
            2'b11:   return 3'b001;
            default: return 3'bxxx;
        endcase
    endfunction

    typedef enum logic { SETTLED, OVERLAP } phase_t;

    phase_t     phase;
    logic [2:0] closed;      // one-hot, closed on the last edge or settled
    logic [2:0] opening;     // one-hot, opens on the next edge in OVERLAP
    logic [2:0] expected;

    function automatic logic [2:0] model_sel();
        return (phase == OVERLAP) ? (closed | opening) : closed;
    endfunction

    task automatic model_reset();
        phase    = SETTLED;
        closed   = 3'b001;
        opening  = 3'b000;
        expected = model_sel();
    endtask

    task automatic model_edge(input logic [1:0] code);
        logic [2:0] asked;
        asked = decode(code);
        if (asked == closed) begin
            phase   = SETTLED;
            opening = 3'b000;
        end else begin
            phase   = OVERLAP;
            opening = closed;
            closed  = asked;
        end
        expected = model_sel();
    endtask

    // ---------------------------------------------------------------- coverage

    // state index: 0..2 settled on one select, 3..8 overlap from one to another
    int transitions [9][4];

    function automatic int one_hot_index(input logic [2:0] value);
        case (value)
            3'b001:  return 0;
            3'b010:  return 1;
            3'b100:  return 2;
            default: return -1;
        endcase
    endfunction

    function automatic int state_index();
        int from, to;
        to = one_hot_index(closed);
        if (phase == SETTLED)
            return to;
        from = one_hot_index(opening);
        return 3 + 2 * from + ((to > from) ? to - 1 : to);
    endfunction

    // ---------------------------------------------------------------- edge and reset events

    logic       checking = 0;     // set once the first reset has been asserted
    logic [2:0] before_edge;
    logic [2:0] asked_last;
    logic       asked_valid = 0;
    time        last_event = 0;

    // Record every event that may move sel, before the design's update lands.
    always @(posedge clk or negedge rst_n) begin
        last_event = $time;
        if (!rst_n) begin
            model_reset();
            asked_valid = 0;
        end else if (checking) begin
            transitions[state_index()][gain]++;
            before_edge = sel;
            model_edge(gain);
        end
    end

    // Check the edge itself once the design's registers have settled.
    always @(posedge clk) begin
        logic [2:0] asked;
        logic [2:0] rose, fell;
        if (checking && rst_n) begin
            asked = decode(gain);
            #1;
            if (rst_n) begin
                rose = sel & ~before_edge;
                fell = before_edge & ~sel;
                if ((sel & asked) != asked)
                    fail($sformatf("select %b asked for is not closed on its first edge (sel %b)", asked, sel));
                if ((rose & ~asked) != 0)
                    fail($sformatf("select %b closed without being asked for", rose & ~asked));
                if ((fell & asked) != 0)
                    fail($sformatf("select %b asked for was opened", fell & asked));
                if (fell != 0 && (sel & before_edge) == 0)
                    fail($sformatf("select %b opened on the edge that closed its successor (sel %b to %b)", fell, before_edge, sel));
                if (asked_valid && asked == asked_last && sel != asked)
                    fail($sformatf("old select still closed on the second edge (sel %b, asked %b)", sel, asked));
                asked_last  = asked;
                asked_valid = 1;
            end
        end
    end

    // sel moves only on a rising clk edge or on reset, and is never unknown,
    // never empty and never more than the overlap.
    always @(sel) begin
        if (checking) begin
            if ($time != last_event)
                fail($sformatf("sel moved to %b between events", sel));
            if ($isunknown(sel))
                fail($sformatf("sel is unknown or floating (%b)", sel));
            else if (sel == 3'b000)
                fail("no select closed");
            else if ($countones(sel) > 2)
                fail($sformatf("more than two selects closed (%b)", sel));
        end
    end

    // Compare with the model half a slot after every slot boundary.
    task automatic compare(input string where);
        if (sel !== expected)
            fail($sformatf("%s: sel %b, model %b", where, sel, expected));
    endtask

    // ---------------------------------------------------------------- stimulus

    int seed = SEED;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic clock_cycle();
        clk = 1;
        cycles++;
        #(PERIOD / 2);
        compare("after rising edge");
        clk = 0;
        #(PERIOD / 2);
        compare("before rising edge");
    endtask

    task automatic reset_pulse(input int low_for);
        rst_n = 0;
        resets++;
        #1;
        compare("reset asserted");
        if (sel !== 3'b001)
            fail($sformatf("reset gives sel %b, not gain 1", sel));
        #(low_for - 1);
        rst_n = 1;
    endtask

    // Reach a state by index, starting from reset, half a cycle before an edge.
    task automatic reach(input int state);
        logic [1:0] code_of [3] = '{2'b00, 2'b01, 2'b10};
        int from, to;
        reset_pulse(PERIOD / 4);
        #(PERIOD / 4);
        if (state < 3) begin
            gain = code_of[state];
            repeat (2) clock_cycle();
        end else begin
            from = (state - 3) / 2;
            to   = (state - 3) % 2;
            to   = (to >= from) ? to + 1 : to;
            gain = code_of[from];
            repeat (2) clock_cycle();
            gain = code_of[to];
            clock_cycle();
        end
        if (state_index() != state)
            fail($sformatf("could not reach state %0d", state));
    endtask

    // ---------------------------------------------------------------- tests

    // Power-up: inputs unknown and floating until reset, which must give a
    // known gain 1 whatever clk and gain do.
    task automatic test_power_up();
        clk   = 0;
        rst_n = 1'bx;
        gain  = 2'bxx;
        #(PERIOD);
        rst_n    = 0;
        checking = 1;
        resets++;
        #1;
        if ($isunknown(sel))
            fail($sformatf("sel unknown after reset (%b)", sel));
        compare("power-up reset");
        gain = 2'bzz;
        repeat (2) clock_cycle();
        gain = 2'bx1;
        repeat (2) clock_cycle();
        if ($isunknown(sel))
            fail($sformatf("sel unknown while reset is held (%b)", sel));
        gain = 2'b00;
        #(PERIOD / 4);
        rst_n = 1;
        #(PERIOD / 4);
        repeat (3) clock_cycle();
    endtask

    // Every gain code from every state, held for three edges after it.
    task automatic test_every_transition();
        for (int state = 0; state < 9; state++)
            for (int code = 0; code < 4; code++) begin
                reach(state);
                gain = code[1:0];
                repeat (3) clock_cycle();
            end
    endtask

    // Reset asserted in every state and after every code, from the edge that
    // takes the code to half a cycle after the next one, so inside the
    // overlap and on its second edge too.
    task automatic test_reset_anywhere();
        int offsets [7] = '{0, 1, PERIOD / 4, PERIOD / 2, PERIOD - 1, PERIOD, PERIOD + PERIOD / 2};
        for (int state = 0; state < 9; state++)
            for (int code = 0; code < 4; code++)
                foreach (offsets[i]) begin
                    reach(state);
                    gain = code[1:0];
                    fork
                        repeat (4) clock_cycle();
                        begin
                            #(offsets[i]);
                            rst_n = 0;
                            resets++;
                            #1;
                            compare("reset asserted");
                        end
                    join

                    // edges while reset is held change nothing
                    if (sel !== 3'b001)
                        fail($sformatf("reset not held through clk edges (sel %b)", sel));
                    #(PERIOD / 4);
                    rst_n = 1;
                    #(PERIOD / 4);
                    repeat (3) clock_cycle();
                end
    endtask

    // Random codes and resets on a 1 ns grid, several changes a cycle at times.
    // Neither the code nor the release of reset moves in the edge slot, so
    // setup and recovery hold.
    task automatic test_random();
        int low_slots = 0;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            for (int slot = 0; slot < SLOTS; slot++) begin
                if (slot == 0) begin
                    clk = 1;
                    cycles++;
                end else if (slot == SLOTS / 2) begin
                    clk = 0;
                end

                if (low_slots > 1 || (low_slots == 1 && slot == 0)) begin
                    low_slots -= (low_slots > 1);
                end else if (low_slots == 1) begin
                    low_slots = 0;
                    rst_n     = 1;
                end else if (draw(512) == 0) begin
                    rst_n     = 0;
                    resets++;
                    low_slots = 1 + draw(3 * SLOTS);
                end

                if (slot != 0 && draw(24) == 0)
                    gain = draw(4);

                #(SLOT / 2);
                compare("random run");
                #(SLOT / 2);
            end
        end
        rst_n = 1;
    endtask

    // ---------------------------------------------------------------- run

    initial begin
        test_power_up();
        test_every_transition();
        test_reset_anywhere();
        test_random();

        for (int state = 0; state < 9; state++)
            for (int code = 0; code < 4; code++)
                if (transitions[state][code] == 0)
                    fail($sformatf("code %0d never applied in state %0d", code, state));

        $display("logic_bench: %0d cycles, %0d resets", cycles, resets);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog by simulated cycles
    initial begin
        #(longint'(CYCLE_LIMIT) * PERIOD);
        $display("logic_bench: no result after %0d cycles", CYCLE_LIMIT);
        $fatal(1);
    end

endmodule
