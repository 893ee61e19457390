`timescale 1ns / 1ps

module march_tb;
    import march_faults::*;

    localparam real PERIOD = 10.0;
    localparam real ACCESS_MIN = 1.5;
    localparam real ACCESS_MAX = 4.45;
    localparam int SEED = 7919;

    // falling edges from TEST high: reset release, idle cycles, then the result two edges after the last
    // read and two more of drain
    localparam int RELEASE_EDGES = 2;
    localparam int IDLE_EDGES = 2;
    localparam int RESULT_EDGES = 4;
    localparam int LIMIT_EDGES = 1000;
    localparam int SPREAD_FIRST = 51;
    localparam int SPREAD_CASES = 60;
    localparam int FAULTS = SPREAD_FIRST + SPREAD_CASES;

    logic CLK = 1'b0;
    always #(PERIOD / 2) CLK = !CLK;

    int failures = 0;
    int pin_seed = SEED;

    task automatic fail(string text);
        failures = failures + 1;
        $display("FAIL %s", text);
    endtask

    // controller against the test memory

    logic        TEST = 1'b0;
    logic        RDEN = 1'b0;
    logic        WREN = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] DIN = 16'h0000;
    wire         core_rden;
    wire         core_wren;
    wire  [3:0]  core_addr;
    wire  [15:0] core_din;
    wire  [15:0] core_dout;
    wire         bist_done;
    wire         bist_pass;
    wire  [3:0]  bist_addr;

    march_bist dut (
        .CLK(CLK),
        .TEST(TEST),
        .RDEN(RDEN),
        .WREN(WREN),
        .ADDR(ADDR),
        .DIN(DIN),
        .CORE_RDEN(core_rden),
        .CORE_WREN(core_wren),
        .CORE_ADDR(core_addr),
        .CORE_DIN(core_din),
        .CORE_DOUT(core_dout),
        .BIST_DONE(bist_done),
        .BIST_PASS(bist_pass),
        .BIST_ADDR(bist_addr)
    );

    march_fault_memory #(.ACCESS_MIN(ACCESS_MIN), .ACCESS_MAX(ACCESS_MAX)) memory (
        .CLK(CLK),
        .RDEN(core_rden),
        .WREN(core_wren),
        .ADDR(core_addr),
        .DIN(core_din),
        .DOUT(core_dout)
    );

    // user model

    logic        model_test = 1'b0;
    logic        model_rden = 1'b0;
    logic        model_wren = 1'b0;
    logic [3:0]  model_address = 4'd0;
    logic [15:0] model_din = 16'h0000;
    wire  [15:0] model_dout;
    wire         model_done;
    wire         model_pass;
    wire  [3:0]  model_fail_address;

    sram16x16_model model (
        .CLK(CLK),
        .RDEN(model_rden),
        .WREN(model_wren),
        .SLEEP(1'b0),
        .ADDR(model_address),
        .DIN(model_din),
        .DOUT(model_dout),
        .TEST(model_test),
        .BIST_DONE(model_done),
        .BIST_PASS(model_pass),
        .BIST_ADDR(model_fail_address)
    );

    // march C- as the bench plays it
    function automatic string march_element(int index);
        case (index)
            0: return "^w0";
            1: return "^r0w1";
            2: return "^r1w0";
            3: return "vr0w1";
            4: return "vr1w0";
            default: return "^r0";
        endcase
    endfunction

    localparam int ELEMENTS = 6;
    localparam int BACKGROUNDS = 5;
    logic [15:0] backgrounds [0:BACKGROUNDS-1] = '{16'h0000, 16'h5555, 16'h3333, 16'h0F0F, 16'h00FF};

    logic        expected_write [0:1023];
    logic [3:0]  expected_address [0:1023];
    logic [15:0] expected_data [0:1023];

    task automatic reference_march(output logic detected, output logic [3:0] first_address,
                                   output int operations);
        string       element;
        logic [3:0]  address;
        logic [15:0] data;
        logic [15:0] word;
        detected = 1'b0;
        first_address = 4'd0;
        operations = 0;
        for (int background = 0; background < BACKGROUNDS; background++)
            for (int index = 0; index < ELEMENTS; index++) begin
                element = march_element(index);
                for (int step = 0; step < 16; step++) begin
                    address = element[0] == "v" ? 15 - step : step;
                    for (int position = 1; position < element.len(); position += 2) begin
                        data = element[position + 1] == "1" ? ~backgrounds[background] : backgrounds[background];
                        expected_write[operations] = element[position] == "w";
                        expected_address[operations] = address;
                        expected_data[operations] = element[position] == "w" ? data : 16'h0000;
                        if (element[position] == "w")
                            memory.write_word(1, address, data, operations);
                        else begin
                            memory.read_word(1, address, operations, word);
                            if (word !== data && !detected) begin
                                detected = 1'b1;
                                first_address = address;
                            end
                        end
                        operations++;
                    end
                end
            end
    endtask

    // faults

    string fault_name;
    string miss_reason;

    task automatic stuck(string name, int word, int bit_index, logic value);
        fault_name = name;
        memory.fault_kind = STUCK_AT;
        memory.victim_word = word;
        memory.victim_bit = bit_index;
        memory.fault_value = value;
    endtask

    task automatic transition(string name, int word, int bit_index, logic rising);
        fault_name = name;
        memory.fault_kind = TRANSITION;
        memory.victim_word = word;
        memory.victim_bit = bit_index;
        memory.fault_rising = rising;
    endtask

    // inversion and idempotent faults fire on a transition of the aggressor, state faults on its value
    task automatic coupling(string name, kind_t kind, int aggressor_word, int aggressor_bit, int victim_word,
                            int victim_bit, logic trigger, logic value);
        fault_name = name;
        memory.fault_kind = kind;
        memory.aggressor_word = aggressor_word;
        memory.aggressor_bit = aggressor_bit;
        memory.victim_word = victim_word;
        memory.victim_bit = victim_bit;
        memory.fault_rising = trigger;
        memory.fault_state = trigger;
        memory.fault_value = value;
    endtask

    task automatic decoder(string name, kind_t kind, int address, int other_word);
        fault_name = name;
        memory.fault_kind = kind;
        memory.victim_word = address;
        memory.other_word = other_word;
    endtask

    task automatic weak_read(string name, int word, int bit_index, logic stored);
        fault_name = name;
        memory.fault_kind = INCORRECT_READ;
        memory.victim_word = word;
        memory.victim_bit = bit_index;
        memory.fault_value = stored;
    endtask

    task automatic unknown_read(string name, int word, int bit_index, logic value);
        fault_name = name;
        memory.fault_kind = UNKNOWN_READ;
        memory.victim_word = word;
        memory.victim_bit = bit_index;
        memory.fault_value = value;
    endtask

    task automatic retention(string name, int word, int bit_index, logic lost);
        fault_name = name;
        memory.fault_kind = RETENTION;
        memory.victim_word = word;
        memory.victim_bit = bit_index;
        memory.fault_value = lost;
    endtask

    // Bit pairs of one word at distances 2, 4 and 8, each with every coupling fault and the aggressor below and
    // above the victim. 0000h and 5555h write each of these pairs alike, so only the later backgrounds can
    // detect the idempotent and state faults here.
    task automatic spread_coupling(int number);
        int    pair;
        int    fault;
        int    word;
        int    low;
        int    high;
        int    aggressor;
        int    victim;
        kind_t kind;
        logic  trigger;
        logic  value;
        string label;

        pair = number / 20;
        fault = number % 20 / 2;
        case (pair)
            0: begin word = 5; low = 0; high = 2; end
            1: begin word = 10; low = 3; high = 7; end
            default: begin word = 15; low = 7; high = 15; end
        endcase
        aggressor = number % 2 ? high : low;
        victim = number % 2 ? low : high;

        case (fault)
            0: begin kind = INVERSION; trigger = 1'b1; value = 1'b0; label = "inversion_up"; end
            1: begin kind = INVERSION; trigger = 1'b0; value = 1'b0; label = "inversion_down"; end
            2: begin kind = IDEMPOTENT; trigger = 1'b1; value = 1'b0; label = "idempotent_up_0"; end
            3: begin kind = IDEMPOTENT; trigger = 1'b1; value = 1'b1; label = "idempotent_up_1"; end
            4: begin kind = IDEMPOTENT; trigger = 1'b0; value = 1'b0; label = "idempotent_down_0"; end
            5: begin kind = IDEMPOTENT; trigger = 1'b0; value = 1'b1; label = "idempotent_down_1"; end
            6: begin kind = STATE; trigger = 1'b0; value = 1'b0; label = "state_0_0"; end
            7: begin kind = STATE; trigger = 1'b0; value = 1'b1; label = "state_0_1"; end
            8: begin kind = STATE; trigger = 1'b1; value = 1'b0; label = "state_1_0"; end
            default: begin kind = STATE; trigger = 1'b1; value = 1'b1; label = "state_1_1"; end
        endcase
        coupling($sformatf("%s_w%0db%0d_w%0db%0d", label, word, aggressor, word, victim), kind, word, aggressor,
                 word, victim, trigger, value);
    endtask

    // Word 15 is the far word, whose read the strobe bench and the read model take as the worst.
    task automatic select_fault(int index);
        memory.clear_fault();
        fault_name = "none";
        miss_reason = "";
        case (index)
            0: ;

            1: stuck("stuck_at_0_w15b15", 15, 15, 1'b0);
            2: stuck("stuck_at_1_w15b0", 15, 0, 1'b1);
            3: stuck("stuck_at_0_w3b7", 3, 7, 1'b0);
            4: stuck("stuck_at_1_w8b12", 8, 12, 1'b1);

            5: transition("transition_up_w15b0", 15, 0, 1'b1);
            6: transition("transition_down_w15b15", 15, 15, 1'b0);
            7: transition("transition_up_w5b9", 5, 9, 1'b1);
            8: transition("transition_down_w10b2", 10, 2, 1'b0);

            // between words, aggressor below and above the victim
            9: coupling("inversion_up_w4b6_w11b9", INVERSION, 4, 6, 11, 9, 1'b1, 1'b0);
            10: coupling("inversion_down_w9b0_w15b0", INVERSION, 9, 0, 15, 0, 1'b0, 1'b0);
            11: coupling("inversion_up_w15b15_w6b15", INVERSION, 15, 15, 6, 15, 1'b1, 1'b0);
            12: coupling("inversion_down_w12b3_w2b3", INVERSION, 12, 3, 2, 3, 1'b0, 1'b0);
            13: coupling("idempotent_up_0_w4b6_w11b9", IDEMPOTENT, 4, 6, 11, 9, 1'b1, 1'b0);
            14: coupling("idempotent_up_1_w4b6_w11b9", IDEMPOTENT, 4, 6, 11, 9, 1'b1, 1'b1);
            15: coupling("idempotent_down_0_w4b6_w11b9", IDEMPOTENT, 4, 6, 11, 9, 1'b0, 1'b0);
            16: coupling("idempotent_down_1_w4b6_w11b9", IDEMPOTENT, 4, 6, 11, 9, 1'b0, 1'b1);
            17: coupling("idempotent_up_0_w12b3_w2b3", IDEMPOTENT, 12, 3, 2, 3, 1'b1, 1'b0);
            18: coupling("idempotent_up_1_w12b3_w2b3", IDEMPOTENT, 12, 3, 2, 3, 1'b1, 1'b1);
            19: coupling("idempotent_down_0_w12b3_w2b3", IDEMPOTENT, 12, 3, 2, 3, 1'b0, 1'b0);
            20: coupling("idempotent_down_1_w12b3_w2b3", IDEMPOTENT, 12, 3, 2, 3, 1'b0, 1'b1);
            21: coupling("state_0_0_w9b0_w15b0", STATE, 9, 0, 15, 0, 1'b0, 1'b0);
            22: coupling("state_0_1_w9b0_w15b0", STATE, 9, 0, 15, 0, 1'b0, 1'b1);
            23: coupling("state_1_0_w9b0_w15b0", STATE, 9, 0, 15, 0, 1'b1, 1'b0);
            24: coupling("state_1_1_w9b0_w15b0", STATE, 9, 0, 15, 0, 1'b1, 1'b1);
            25: coupling("state_0_0_w15b15_w6b15", STATE, 15, 15, 6, 15, 1'b0, 1'b0);
            26: coupling("state_0_1_w15b15_w6b15", STATE, 15, 15, 6, 15, 1'b0, 1'b1);
            27: coupling("state_1_0_w15b15_w6b15", STATE, 15, 15, 6, 15, 1'b1, 1'b0);
            28: coupling("state_1_1_w15b15_w6b15", STATE, 15, 15, 6, 15, 1'b1, 1'b1);

            // adjacent bits of one word
            29: coupling("inversion_up_w6b4_w6b5", INVERSION, 6, 4, 6, 5, 1'b1, 1'b0);
            30: coupling("inversion_down_w15b1_w15b0", INVERSION, 15, 1, 15, 0, 1'b0, 1'b0);
            31: coupling("idempotent_up_0_w6b4_w6b5", IDEMPOTENT, 6, 4, 6, 5, 1'b1, 1'b0);
            32: coupling("idempotent_up_1_w6b11_w6b10", IDEMPOTENT, 6, 11, 6, 10, 1'b1, 1'b1);
            33: coupling("idempotent_down_0_w15b0_w15b1", IDEMPOTENT, 15, 0, 15, 1, 1'b0, 1'b0);
            34: coupling("idempotent_down_1_w15b15_w15b14", IDEMPOTENT, 15, 15, 15, 14, 1'b0, 1'b1);
            35: coupling("state_0_0_w6b4_w6b5", STATE, 6, 4, 6, 5, 1'b0, 1'b0);
            36: coupling("state_0_1_w6b11_w6b10", STATE, 6, 11, 6, 10, 1'b0, 1'b1);
            37: coupling("state_1_0_w15b0_w15b1", STATE, 15, 0, 15, 1, 1'b1, 1'b0);
            38: coupling("state_1_1_w15b15_w15b14", STATE, 15, 15, 15, 14, 1'b1, 1'b1);

            39: decoder("no_cell_a9", NO_CELL, 9, -1);
            40: decoder("shared_cell_a13_w4", SHARED_CELL, 13, 4);
            41: decoder("shared_cell_a2_w14", SHARED_CELL, 2, 14);
            42: decoder("two_cells_a7_w12", TWO_CELLS, 7, 12);
            43: decoder("two_cells_a12_w3", TWO_CELLS, 12, 3);

            44: weak_read("incorrect_read_0_as_1_w15b0", 15, 0, 1'b0);
            45: weak_read("incorrect_read_0_as_1_w15b15", 15, 15, 1'b0);
            46: weak_read("incorrect_read_1_as_0_w15b0", 15, 0, 1'b1);
            47: weak_read("incorrect_read_1_as_0_w15b15", 15, 15, 1'b1);

            48: unknown_read("unknown_read_a9", 9, -1, 1'bx);
            49: unknown_read("floating_read_w2b6", 2, 6, 1'bz);

            // listed misses
            50: begin
                retention("retention_1_w15b8", 15, 8, 1'b1);
                miss_reason = {"march C- has no pause element, and it reads word 15 at most 46 cycles after ",
                               "writing it, against the 500-cycle retention time of the fault"};
            end

            default:
                if (index >= SPREAD_FIRST && index < FAULTS)
                    spread_coupling(index - SPREAD_FIRST);
                else
                    fail($sformatf("fault %0d is not defined", index));
        endcase
    endtask

    // march runs

    task automatic idle_pins();
        RDEN = 1'b0;
        WREN = 1'b0;
        ADDR = 4'd0;
        DIN = 16'h0000;
    endtask

    // pins carry random values while TEST is high, which the controller must ignore
    task automatic scramble_pins();
        {RDEN, WREN, ADDR, DIN} = $random(pin_seed);
    endtask

    task automatic check_reset_outputs(string when);
        if ({bist_done, bist_pass, bist_addr} !== 6'b0)
            fail($sformatf("%s: BIST outputs %b %b %h with TEST low", when, bist_done, bist_pass, bist_addr));
        if ({core_rden, core_wren, core_addr, core_din} !== {RDEN, WREN, ADDR, DIN})
            fail($sformatf("%s: core inputs differ from the pins with TEST low", when));
    endtask

    task automatic reset_controller();
        @(negedge CLK);
        TEST = 1'b0;
        idle_pins();
        repeat (3) @(negedge CLK);
        #1 check_reset_outputs({"before ", fault_name});
    endtask

    task automatic start_march(int seed);
        memory.load(0, seed);
        memory.trace_count = 0;
        memory.unknown_inputs = 0;
        @(negedge CLK);
        #1 TEST = 1'b1;
    endtask

    // falling edges from TEST high to BIST_DONE, or LIMIT_EDGES
    task automatic wait_done(output int edges);
        edges = 0;
        while (edges < LIMIT_EDGES) begin
            @(negedge CLK);
            #1 edges++;
            scramble_pins();
            if (bist_done === 1'b1)
                break;
        end
    endtask

    int march_operations;

    task automatic run_fault(int index, int seed);
        logic       detected;
        logic [3:0] first_address;
        int         operations;
        int         edges;
        int         trace_count;
        logic [5:0] result;

        select_fault(index);
        reset_controller();
        memory.load(1, seed);
        reference_march(detected, first_address, operations);
        march_operations = operations;

        if (index != 0 && miss_reason == "" && !detected)
            fail($sformatf("%s: the reference march does not detect the fault", fault_name));
        if (miss_reason != "" && detected)
            fail($sformatf("%s: listed as a miss, yet the reference march detects it at address %0d",
                           fault_name, first_address));

        start_march(seed);
        wait_done(edges);
        result = {bist_done, bist_pass, bist_addr};
        trace_count = memory.trace_count;
        if (edges != RELEASE_EDGES + IDLE_EDGES + operations + RESULT_EDGES)
            fail($sformatf("%s: BIST_DONE after %0d falling edges, expected %0d", fault_name, edges,
                           RELEASE_EDGES + IDLE_EDGES + operations + RESULT_EDGES));
        if (bist_pass !== !detected)
            fail($sformatf("%s: BIST_PASS %b, expected %b", fault_name, bist_pass, !detected));
        if (detected && bist_addr !== first_address)
            fail($sformatf("%s: BIST_ADDR %0d, expected %0d", fault_name, bist_addr, first_address));
        if (memory.unknown_inputs != 0)
            fail($sformatf("%s: %0d operations with unknown core inputs", fault_name, memory.unknown_inputs));

        // result held, no further operations
        repeat (3) @(negedge CLK);
        #1;
        if ({bist_done, bist_pass, bist_addr} !== result)
            fail($sformatf("%s: BIST outputs moved after BIST_DONE", fault_name));
        if (memory.trace_count != trace_count)
            fail($sformatf("%s: %0d operations after BIST_DONE", fault_name, memory.trace_count - trace_count));

        if (miss_reason != "")
            $display("MISS %s: %s", fault_name, miss_reason);
        else if (detected)
            $display("NOTE %s: detected, first failing address %0d", fault_name, first_address);
        else
            $display("NOTE %s: passed", fault_name);
    endtask

    // the operations of a fault-free march, one by one
    task automatic check_trace();
        int wrong;
        wrong = 0;
        if (memory.trace_count != march_operations)
            fail($sformatf("memory saw %0d operations, expected %0d", memory.trace_count, march_operations));
        for (int index = 0; index < march_operations && index < memory.trace_count; index++)
            if (memory.trace_write[index] !== expected_write[index]
                    || memory.trace_address[index] !== expected_address[index]
                    || memory.trace_data[index] !== expected_data[index]) begin
                if (wrong == 0)
                    fail($sformatf("operation %0d: %s address %0d data %h, expected %s address %0d data %h", index,
                                   memory.trace_write[index] ? "write" : "read", memory.trace_address[index],
                                   memory.trace_data[index], expected_write[index] ? "write" : "read",
                                   expected_address[index], expected_data[index]));
                wrong++;
            end
        if (wrong > 1)
            $display("NOTE %0d operations differ in all", wrong);
    endtask

    // TEST low: pins straight to the core
    task automatic pass_through();
        logic [15:0] data;
        select_fault(0);
        @(negedge CLK);
        TEST = 1'b0;
        for (int index = 0; index < 64; index++) begin
            scramble_pins();
            #0.5 check_reset_outputs("pass-through");
        end

        for (int word = 0; word < 16; word++) begin
            @(negedge CLK);
            idle_pins();
            WREN = 1'b1;
            ADDR = word;
            DIN = 16'hC3A5 ^ (word * 16'h0911);
        end
        for (int word = 15; word >= 0; word--) begin
            @(negedge CLK);
            idle_pins();
            RDEN = 1'b1;
            ADDR = word;
            @(negedge CLK);
            idle_pins();
            #0.5 data = 16'hC3A5 ^ (word * 16'h0911);
            if (core_dout !== data)
                fail($sformatf("pass-through read of word %0d gave %h, expected %h", word, core_dout, data));
        end
    endtask

    // user model: reads within ACCESS_MAX, held until the next read

    logic [15:0] model_last;

    task automatic model_inputs(logic rden, logic wren, int address, logic [15:0] data);
        @(negedge CLK);
        model_rden = rden;
        model_wren = wren;
        model_address = address;
        model_din = data;
    endtask

    function automatic logic [15:0] model_word(int word);
        return 16'h9E37 * (word + 1);
    endfunction

    task automatic expect_model(logic [15:0] expected, string what);
        if (model_dout !== expected)
            fail($sformatf("user model, %s: DOUT %h, expected %h", what, model_dout, expected));
    endtask

    // a read issued at the falling edge, checked around the next rising edge
    task automatic model_read(int word, logic [15:0] expected);
        model_inputs(1'b1, 1'b0, word, 16'h0000);
        @(posedge CLK);
        #(ACCESS_MIN - 0.05) expect_model(model_last, $sformatf("read of word %0d before ACCESS_MIN", word));
        #0.1 expect_model(16'bx, $sformatf("read of word %0d between ACCESS_MIN and ACCESS_MAX", word));
        #(ACCESS_MAX - ACCESS_MIN - 0.05 + 0.005);
        expect_model(expected, $sformatf("read of word %0d at ACCESS_MAX", word));
        model_last = expected;
    endtask

    // the cycle after a read: DOUT must hold through it
    task automatic model_hold(logic rden, logic wren, int address, logic [15:0] data, string what);
        model_inputs(rden, wren, address, data);
        @(posedge CLK);
        #(PERIOD - 0.05) expect_model(model_last, what);
    endtask

    // one input moved offset ns after the rising edge, or before it if negative (called at a falling edge)
    task automatic model_move(int which, real offset, logic [15:0] value);
        if (offset < 0)
            #(PERIOD / 2 + offset);
        else begin
            @(posedge CLK);
            #(offset);
        end
        case (which)
            0: model_rden = value[0];
            1: model_wren = value[0];
            2: model_address = value[3:0];
            default: model_din = value;
        endcase
    endtask

    int model_reads = 0;

    always @(posedge CLK) begin
        if (model_test && model_reads > 0 && ^model_dout === 1'bx)
            fail($sformatf("user model march: DOUT %h unknown at a rising edge", model_dout));
        if (model_test && model.core_rden === 1'b1)
            model_reads++;
    end

    // user model in sleep, on a clock of its own that the tests stop at either level

    localparam real SLEEP_TIME = 300.0;

    logic        sleeper_clock = 1'b0;
    logic        sleeper_sleep = 1'b0;
    logic        sleeper_rden = 1'b0;
    logic        sleeper_wren = 1'b0;
    logic [3:0]  sleeper_address = 4'd0;
    logic [15:0] sleeper_din = 16'h0000;
    wire  [15:0] sleeper_dout;

    sram16x16_model sleeper (
        .CLK(sleeper_clock),
        .RDEN(sleeper_rden),
        .WREN(sleeper_wren),
        .SLEEP(sleeper_sleep),
        .ADDR(sleeper_address),
        .DIN(sleeper_din),
        .DOUT(sleeper_dout),
        .TEST(1'b0),
        .BIST_DONE(),
        .BIST_PASS(),
        .BIST_ADDR()
    );

    // the contents that the model must hold, X where it must have lost a word
    logic [15:0] sleeper_words [0:15];

    function automatic logic [15:0] sleeper_word(int word, int pass);
        return 16'hA5C3 ^ (word * 16'h0F1E) ^ (pass * 16'h3C96);
    endfunction

    task automatic expect_sleeper(logic [15:0] expected, string what);
        if (sleeper_dout !== expected)
            fail($sformatf("user model sleep, %s: DOUT %h, expected %h", what, sleeper_dout, expected));
    endtask

    // falling edge and inputs, then the rising edge after low ns
    task automatic sleeper_edge(logic rden, logic wren, int address, logic [15:0] data, real low);
        sleeper_clock = 1'b0;
        sleeper_rden = rden;
        sleeper_wren = wren;
        sleeper_address = address;
        sleeper_din = data;
        #(low) sleeper_clock = 1'b1;
    endtask

    task automatic sleeper_write(int address, logic [15:0] data);
        sleeper_edge(1'b0, 1'b1, address, data, PERIOD / 2);
        sleeper_words[address] = data;
        #(PERIOD / 2);
    endtask

    task automatic sleeper_read(int address, string what);
        sleeper_edge(1'b1, 1'b0, address, 16'h0000, PERIOD / 2);
        #(ACCESS_MAX + 0.005) expect_sleeper(sleeper_words[address], $sformatf("%s, word %0d", what, address));
        #(PERIOD / 2 - ACCESS_MAX - 0.005);
    endtask

    task automatic sleeper_fill(int pass);
        for (int word = 0; word < 16; word++)
            sleeper_write(word, sleeper_word(word, pass));
    endtask

    task automatic sleeper_read_all(string what);
        for (int word = 0; word < 16; word++)
            sleeper_read(word, what);
    endtask

    // enables low, CLK stopped at its level, then SLEEP high
    task automatic sleeper_sleep_at(logic level, string what);
        sleeper_rden = 1'b0;
        sleeper_wren = 1'b0;
        sleeper_clock = level;
        #1 sleeper_sleep = 1'b1;
        #0.01 expect_sleeper(16'bx, {what, ", just after SLEEP rose"});
    endtask

    // SLEEP low, timed so that the rising edge of the next sleeper_edge at half a period comes just after WAKE_MIN
    task automatic sleeper_wake();
        sleeper_sleep = 1'b0;
        if (sleeper.WAKE_MIN + 0.05 > PERIOD / 2)
            #(sleeper.WAKE_MIN + 0.05 - PERIOD / 2);
    endtask

    task automatic sleep_tests();
        logic [15:0] data;

        // power-up cycles, then every word written and one read
        repeat (2) begin
            sleeper_edge(1'b0, 1'b0, 0, 16'h0000, PERIOD / 2);
            #(PERIOD / 2);
        end
        sleeper_fill(0);
        sleeper_read(3, "before sleep");

        // retention with CLK stopped low; DOUT unknown until the first read after the wake has run
        sleeper_sleep_at(1'b0, "CLK stopped low");
        #(SLEEP_TIME) sleeper_sleep = 1'b0;
        #(sleeper.WAKE_MIN / 2) expect_sleeper(16'bx, "woken with CLK low, before any read");
        sleeper_edge(1'b1, 1'b0, 3, 16'h0000, sleeper.WAKE_MIN / 2 + 0.05);
        #(ACCESS_MIN - 0.05) expect_sleeper(16'bx, "first read after the wake, before ACCESS_MIN");
        #(ACCESS_MAX - ACCESS_MIN + 0.05 + 0.005) expect_sleeper(sleeper_words[3], "first read after the wake");
        #(PERIOD / 2 - ACCESS_MAX - 0.005);
        sleeper_read_all("retention with CLK stopped low");

        // retention with CLK stopped high, entered just after a write had time to finish
        data = sleeper_word(7, 1);
        sleeper_edge(1'b0, 1'b1, 7, data, PERIOD / 2);
        sleeper_words[7] = data;
        #(ACCESS_MAX + 0.05 - 1);
        sleeper_sleep_at(1'b1, "CLK stopped high");
        #(SLEEP_TIME) sleeper_sleep = 1'b0;
        #1 sleeper_edge(1'b1, 1'b0, 7, 16'h0000, sleeper.WAKE_MIN - 1 + 0.05);
        #(ACCESS_MAX + 0.005) expect_sleeper(data, "first read after a wake with CLK high, word 7");
        #(PERIOD / 2 - ACCESS_MAX - 0.005);
        sleeper_read_all("retention with CLK stopped high");

        // CLK running in sleep: idle edges do nothing, a read gives X, a write loses its word
        sleeper_sleep_at(1'b0, "CLK running in sleep");
        repeat (3) begin
            sleeper_edge(1'b0, 1'b0, 0, 16'h0000, PERIOD / 2);
            #(PERIOD / 2);
        end
        sleeper_edge(1'b1, 1'b0, 2, 16'h0000, PERIOD / 2);
        #(ACCESS_MAX + 0.005) expect_sleeper(16'bx, "read at an edge in sleep");
        #(PERIOD / 2 - ACCESS_MAX - 0.005);
        sleeper_edge(1'b0, 1'b1, 9, 16'h1234, PERIOD / 2);
        sleeper_words[9] = 'x;
        #(PERIOD / 2) sleeper_edge(1'b0, 1'b0, 0, 16'h0000, PERIOD / 2);
        #(PERIOD / 2) sleeper_clock = 1'b0;
        sleeper_wake();
        sleeper_read_all("after edges in sleep");
        sleeper_write(9, sleeper_word(9, 1));

        // edges before WAKE_MIN after SLEEP fell: a read gives X, a write loses its word; the edge after is taken
        sleeper_sleep_at(1'b0, "early edges");
        #(SLEEP_TIME) sleeper_sleep = 1'b0;
        sleeper_edge(1'b1, 1'b0, 4, 16'h0000, sleeper.WAKE_MIN / 4);
        #(sleeper.WAKE_MIN * 3 / 8 - 0.025);
        sleeper_edge(1'b0, 1'b1, 4, 16'h4321, sleeper.WAKE_MIN * 3 / 8 - 0.025);
        sleeper_words[4] = 'x;
        #(ACCESS_MAX + 0.005) expect_sleeper(16'bx, "read at an edge a quarter of WAKE_MIN after the wake");
        #(PERIOD / 2 - ACCESS_MAX - 0.005);
        sleeper_write(6, sleeper_word(6, 1));
        sleeper_read_all("after early edges");
        sleeper_write(4, sleeper_word(4, 1));

        // SLEEP rising while a write still runs loses that word, whether before or after the hold window
        sleeper_edge(1'b0, 1'b1, 11, sleeper_word(11, 2), PERIOD / 2);
        sleeper_words[11] = 'x;
        #0.1 sleeper_sleep = 1'b1;
        #0.2 sleeper_wren = 1'b0;
        #(SLEEP_TIME) sleeper_wake();
        sleeper_edge(1'b0, 1'b1, 12, sleeper_word(12, 2), PERIOD / 2);
        sleeper_words[12] = 'x;
        #(ACCESS_MAX - 0.05) sleeper_sleep = 1'b1;
        #0.2 sleeper_wren = 1'b0;
        #(SLEEP_TIME) sleeper_wake();
        sleeper_read_all("after writes cut by SLEEP");

        // SLEEP unknown while awake, and floating in sleep, loses every word
        sleeper_fill(3);
        sleeper_clock = 1'b0;
        sleeper_wren = 1'b0;
        #1 sleeper_sleep = 1'bx;
        #0.01 expect_sleeper(16'bx, "SLEEP unknown");
        #(PERIOD) sleeper_wake();
        for (int word = 0; word < 16; word++)
            sleeper_words[word] = 'x;
        sleeper_read_all("after SLEEP unknown");

        sleeper_fill(4);
        sleeper_sleep_at(1'b0, "SLEEP floating in sleep");
        #(PERIOD) sleeper_sleep = 1'bz;
        #(PERIOD) sleeper_sleep = 1'b1;
        #(PERIOD) sleeper_wake();
        for (int word = 0; word < 16; word++)
            sleeper_words[word] = 'x;
        sleeper_read_all("after SLEEP floating");

        // normal use again
        sleeper_fill(5);
        sleeper_read_all("after the sleep tests");
        $display("NOTE user model sleep tests done");
    endtask

    task automatic model_tests();
        int edges;

        // operations in the two power-up cycles store X
        model_wren = 1'b1;
        model_address = 4'd3;
        model_din = 16'h1234;
        model_inputs(1'b0, 1'b1, 4, 16'h5678);

        model_inputs(1'b0, 1'b1, 0, model_word(0));
        model_inputs(1'b1, 1'b0, 0, 16'h0000);
        @(posedge CLK);
        #(ACCESS_MAX + 0.005) expect_model(model_word(0), "read of word 0 after the power-up cycles");
        model_last = model_word(0);
        model_read(3, 16'bx);
        model_read(0, model_word(0));
        model_read(4, 16'bx);

        // writes, then reads each followed by a write, an idle cycle or both enables
        for (int word = 0; word < 16; word++)
            model_inputs(1'b0, 1'b1, word, model_word(word));
        for (int word = 0; word < 16; word++) begin
            model_read(word, model_word(word));
            case (word % 3)
                0: model_hold(1'b0, 1'b1, (word + 1) % 16, model_word((word + 1) % 16), "hold through a write");
                1: model_hold(1'b0, 1'b0, word, 16'hFFFF, "hold through an idle cycle");
                default: model_hold(1'b1, 1'b1, (word + 1) % 16, model_word((word + 1) % 16),
                                    "hold through a cycle with both enables");
            endcase
        end
        model_read(5, model_word(5));
        model_hold(1'b1, 1'b1, 1, 16'hBEEF, "hold through a write with both enables");
        model_read(1, 16'hBEEF);

        // hold of DIN, ADDR and WREN, setup of RDEN and WREN, broken and met
        model_inputs(1'b0, 1'b1, 2, 16'h1111);
        model_move(3, 0.10, 16'h2222);
        model_inputs(1'b0, 1'b1, 9, 16'h3333);
        model_move(3, 0.30, 16'h4444);
        model_read(2, 16'bx);
        model_read(9, 16'h3333);

        model_inputs(1'b0, 1'b0, 10, 16'h0000);
        model_move(0, -0.30, 1'b1);
        @(posedge CLK);
        #(ACCESS_MAX + 0.005) expect_model(16'bx, "read with RDEN 0.30 ns before the edge");
        model_inputs(1'b0, 1'b0, 10, 16'h0000);
        model_move(0, -0.50, 1'b1);
        @(posedge CLK);
        #(ACCESS_MAX + 0.005) expect_model(model_word(10), "read with RDEN 0.50 ns before the edge");
        model_last = model_word(10);

        model_inputs(1'b1, 1'b0, 11, 16'h0000);
        model_move(2, 0.10, 12);
        #(ACCESS_MAX - 0.1 + 0.005) expect_model(16'bx, "read with ADDR moved 0.10 ns after the edge");
        model_inputs(1'b1, 1'b0, 11, 16'h0000);
        model_move(2, 0.30, 12);
        #(ACCESS_MAX - 0.3 + 0.005) expect_model(model_word(11), "read with ADDR moved 0.30 ns after the edge");
        model_last = model_word(11);

        model_inputs(1'b0, 1'b1, 13, 16'h5A5A);
        model_move(1, 0.05, 1'b0);
        model_inputs(1'b0, 1'b0, 14, 16'h6666);
        model_move(1, -0.20, 1'b1);
        model_inputs(1'b0, 1'b0, 0, 16'h0000);
        model_read(13, 16'h5A5A);
        model_read(14, 16'bx);

        // march with TEST high
        model_inputs(1'b0, 1'b0, 0, 16'h0000);
        @(negedge CLK);
        #1 model_test = 1'b1;
        edges = 0;
        while (edges < LIMIT_EDGES && model_done !== 1'b1) begin
            @(negedge CLK);
            #1 edges++;
        end
        if (model_done !== 1'b1 || model_pass !== 1'b1)
            fail($sformatf("user model march: BIST_DONE %b, BIST_PASS %b, BIST_ADDR %0d", model_done, model_pass,
                           model_fail_address));
        else
            $display("NOTE user model march passed, BIST_DONE after %0d falling edges", edges);
        @(negedge CLK);
        model_test = 1'b0;
    endtask

    initial begin
        model_tests();
        sleep_tests();
        pass_through();

        run_fault(0, SEED);
        check_trace();

        // TEST low in the middle of a march resets the controller
        select_fault(0);
        reset_controller();
        start_march(SEED);
        repeat (100) begin
            @(negedge CLK);
            #1 scramble_pins();
        end
        TEST = 1'b0;
        #0.5 check_reset_outputs("TEST low during a march");
        run_fault(0, SEED + 1);

        for (int index = 1; index < FAULTS; index++)
            run_fault(index, SEED + index);

        $display("NOTE one march takes %0d operations", march_operations);
        $display("SUMMARY failures %0d", failures);
        $display("SUMMARY end");
        $finish;
    end

endmodule
