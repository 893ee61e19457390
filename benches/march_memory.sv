`timescale 1ns / 1ps

package march_faults;

    typedef enum int {
        NONE,
        STUCK_AT,
        TRANSITION,
        INVERSION,
        IDEMPOTENT,
        STATE,
        NO_CELL,
        SHARED_CELL,
        TWO_CELLS,
        INCORRECT_READ,
        UNKNOWN_READ,
        RETENTION
    } kind_t;

endpackage


module march_fault_memory
    import march_faults::*; #(
    parameter real ACCESS_MIN = 1.5,
    parameter real ACCESS_MAX = 4.45,
    parameter int RETENTION_CYCLES = 500,
    parameter logic [15:0] FLOATING_WORD = 16'h0000,
    parameter int TRACE_LENGTH = 1024
) (
    input  logic        CLK,
    input  logic        RDEN,
    input  logic        WREN,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

    // the fault, set by the bench
    kind_t fault_kind = NONE;
    int    victim_word;
    int    victim_bit;
    int    aggressor_word;
    int    aggressor_bit;
    int    other_word;
    logic  fault_value;
    logic  fault_rising;
    logic  fault_state;

    // copy 0 serves the ports, copy 1 the bench's own march
    logic [15:0] cells [0:1][0:15];
    int          written [0:1][0:15];

    // operations seen at the ports
    int          cycle = 0;
    int          trace_count = 0;
    logic        trace_write [0:TRACE_LENGTH-1];
    logic [3:0]  trace_address [0:TRACE_LENGTH-1];
    logic [15:0] trace_data [0:TRACE_LENGTH-1];
    int          unknown_inputs = 0;

    task automatic clear_fault();
        fault_kind = NONE;
        victim_word = -1;
        victim_bit = 0;
        aggressor_word = -1;
        aggressor_bit = 0;
        other_word = -1;
        fault_value = 1'b0;
        fault_rising = 1'b1;
        fault_state = 1'b0;
    endtask

    task automatic load(int copy, int seed);
        int state;
        state = seed;
        for (int word = 0; word < 16; word++) begin
            cells[copy][word] = $random(state);
            written[copy][word] = 0;
        end
        if (fault_kind == STUCK_AT)
            cells[copy][victim_word][victim_bit] = fault_value;
        hold_state(copy);
    endtask

    // a state fault forces the victim whenever the aggressor holds the state
    task automatic hold_state(int copy);
        if (fault_kind == STATE && cells[copy][aggressor_word][aggressor_bit] === fault_state)
            cells[copy][victim_word][victim_bit] = fault_value;
    endtask

    // cells

    // Coupling acts after the aggressor word is written, so a victim in the same word takes the forced value
    // over the value written to it.
    task automatic write_cell(int copy, int word, logic [15:0] data, int now);
        logic [15:0] old;
        logic [15:0] stored;
        old = cells[copy][word];
        stored = data;

        if (word == victim_word && fault_kind == STUCK_AT)
            stored[victim_bit] = fault_value;
        if (word == victim_word && fault_kind == TRANSITION
                && old[victim_bit] === !fault_rising && data[victim_bit] === fault_rising)
            stored[victim_bit] = old[victim_bit];

        cells[copy][word] = stored;
        written[copy][word] = now;

        if (word == aggressor_word && old[aggressor_bit] !== stored[aggressor_bit]
                && stored[aggressor_bit] === fault_rising) begin
            if (fault_kind == INVERSION)
                cells[copy][victim_word][victim_bit] = !cells[copy][victim_word][victim_bit];
            else if (fault_kind == IDEMPOTENT)
                cells[copy][victim_word][victim_bit] = fault_value;
        end
        hold_state(copy);
    endtask

    task automatic read_cell(int copy, int word, int now, output logic [15:0] data);
        if (fault_kind == RETENTION && word == victim_word && now - written[copy][word] > RETENTION_CYCLES
                && cells[copy][word][victim_bit] === fault_value)
            cells[copy][word][victim_bit] = !fault_value;
        data = cells[copy][word];
        if (fault_kind == INCORRECT_READ && word == victim_word && data[victim_bit] === fault_value)
            data[victim_bit] = !fault_value;

        // an unknown read gives fault_value (x or z) in the victim bit, or in every bit for victim_bit -1
        if (fault_kind == UNKNOWN_READ && word == victim_word) begin
            if (victim_bit < 0)
                data = {16{fault_value}};
            else
                data[victim_bit] = fault_value;
        end
    endtask

    // addresses

    task automatic write_word(int copy, logic [3:0] address, logic [15:0] data, int now);
        if (address == victim_word && fault_kind == NO_CELL)
            return;
        if (address == victim_word && fault_kind == SHARED_CELL)
            write_cell(copy, other_word, data, now);
        else
            write_cell(copy, address, data, now);
        if (address == victim_word && fault_kind == TWO_CELLS)
            write_cell(copy, other_word, data, now);
    endtask

    // Where two selected cells differ, both bitlines fall and the sense amplifier has no differential to
    // resolve. The read is taken as 0 there.
    task automatic read_word(int copy, logic [3:0] address, int now, output logic [15:0] data);
        logic [15:0] other;
        if (address == victim_word && fault_kind == NO_CELL) begin
            data = FLOATING_WORD;
            return;
        end
        if (address == victim_word && fault_kind == SHARED_CELL)
            read_cell(copy, other_word, now, data);
        else
            read_cell(copy, address, now, data);
        if (address == victim_word && fault_kind == TWO_CELLS) begin
            read_cell(copy, other_word, now, other);
            data = data & other;
        end
    endtask

    // ports

    always @(posedge CLK) begin
        logic [15:0] word;
        cycle = cycle + 1;

        if (^{RDEN, WREN} === 1'bx || (RDEN || WREN) && ^{ADDR, DIN & {16{WREN}}} === 1'bx)
            unknown_inputs = unknown_inputs + 1;

        if (WREN === 1'b1 || RDEN === 1'b1) begin
            if (trace_count < TRACE_LENGTH) begin
                trace_write[trace_count] = WREN;
                trace_address[trace_count] = ADDR;
                trace_data[trace_count] = WREN ? DIN : 16'h0000;
            end
            trace_count = trace_count + 1;
        end

        if (WREN === 1'b1)
            write_word(0, ADDR, DIN, cycle);
        else if (RDEN === 1'b1) begin
            read_word(0, ADDR, cycle, word);
            DOUT <= #(ACCESS_MIN) 16'bx;
            DOUT <= #(ACCESS_MAX) word;
        end
    end

endmodule
