// March C- over the 16 words, started by TEST and run once per test session:
//   up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
// over five backgrounds (0 = 0000h, 5555h, 3333h, 0F0Fh, 00FFh), so that any two bits of a word are written
// opposite in at least one of them.
`timescale 1ns / 1ps

module march_bist (
    input  logic        CLK,
    input  logic        TEST,

    // macro pins
    input  logic        RDEN,
    input  logic        WREN,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,

    // core inputs and output
    output logic        CORE_RDEN,
    output logic        CORE_WREN,
    output logic [3:0]  CORE_ADDR,
    output logic [15:0] CORE_DIN,
    input  logic [15:0] CORE_DOUT,

    output logic        BIST_DONE,
    output logic        BIST_PASS,
    output logic [3:0]  BIST_ADDR
);

    localparam int LAST_ELEMENT = 5;
    localparam int LAST_BACKGROUND = 4;
    localparam int START_IDLE = 2;

    typedef enum logic [1:0] {WAIT, RUN, DRAIN, FINISHED} state_t;

    // reset: TEST low clears at once, release waits two falling edges
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(negedge CLK or negedge TEST)
        if (!TEST)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // sequence
    state_t     state;
    logic [2:0] element;
    logic       second_op;
    logic [3:0] address;
    logic [2:0] background;
    logic [1:0] count;

    // issued operation, held for the core through the next rising edge
    logic        issue_read;
    logic        issue_write;
    logic [3:0]  issue_address;
    logic [15:0] issue_data;

    // operation being read back
    logic        check_read;
    logic [3:0]  check_address;
    logic [15:0] check_data;

    logic [15:0] dout_sampled;
    logic        failed;

    logic       op_read;
    logic       op_value;
    logic       descending;
    logic       last_op_of_element;
    logic       last_address;
    logic [15:0] pattern;

    always_comb begin
        descending = (element == 3'd3) || (element == 3'd4);
        case (background)
            3'd1: pattern = 16'h5555;
            3'd2: pattern = 16'h3333;
            3'd3: pattern = 16'h0F0F;
            3'd4: pattern = 16'h00FF;
            default: pattern = 16'h0000;
        endcase
        last_address = descending ? (address == 4'd0) : (address == 4'd15);

        case (element)
            3'd0: begin op_read = 1'b0; op_value = 1'b0; last_op_of_element = 1'b1; end
            3'd1: begin op_read = !second_op; op_value = second_op; last_op_of_element = second_op; end
            3'd2: begin op_read = !second_op; op_value = !second_op; last_op_of_element = second_op; end
            3'd3: begin op_read = !second_op; op_value = second_op; last_op_of_element = second_op; end
            3'd4: begin op_read = !second_op; op_value = !second_op; last_op_of_element = second_op; end
            default: begin op_read = 1'b1; op_value = 1'b0; last_op_of_element = 1'b1; end
        endcase
    end

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            state <= WAIT;
            element <= 3'd0;
            second_op <= 1'b0;
            address <= 4'd0;
            background <= 3'd0;
            count <= 2'd0;
            issue_read <= 1'b0;
            issue_write <= 1'b0;
            issue_address <= 4'd0;
            issue_data <= 16'h0000;
        end else begin
            issue_read <= 1'b0;
            issue_write <= 1'b0;

            case (state)
                WAIT: begin
                    count <= count + 2'd1;
                    if (count == START_IDLE - 1)
                        state <= RUN;
                end

                RUN: begin
                    issue_read <= op_read;
                    issue_write <= !op_read;
                    issue_address <= address;
                    issue_data <= op_value ? ~pattern : pattern;

                    if (last_op_of_element) begin
                        second_op <= 1'b0;
                        if (last_address) begin
                            if (element == LAST_ELEMENT) begin
                                element <= 3'd0;
                                address <= 4'd0;
                                if (background == LAST_BACKGROUND) begin
                                    state <= DRAIN;
                                    count <= 2'd0;
                                end else
                                    background <= background + 3'd1;
                            end else begin
                                element <= element + 3'd1;
                                // the down elements start at the top word
                                address <= (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
                            end
                        end else
                            address <= descending ? address - 4'd1 : address + 4'd1;
                    end else
                        second_op <= 1'b1;
                end

                DRAIN: begin
                    count <= count + 2'd1;
                    if (count == 2'd2)
                        state <= FINISHED;
                end

                default: ;
            endcase
        end

    // DOUT of a read is valid well before the next rising edge, and the next read moves it only after that edge
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            dout_sampled <= 16'h0000;
        else
            dout_sampled <= CORE_DOUT;

    // compare one cycle after the read: issued at a falling edge, done at the rising edge, sampled at the next one
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            check_read <= 1'b0;
            check_address <= 4'd0;
            check_data <= 16'h0000;
            failed <= 1'b0;
            BIST_DONE <= 1'b0;
            BIST_PASS <= 1'b0;
            BIST_ADDR <= 4'd0;
        end else begin
            check_read <= issue_read;
            check_address <= issue_address;
            check_data <= issue_data;

            // An unknown bit fails the read in simulation. Synthesis reads !== as !=.
            if (check_read && dout_sampled !== check_data && !failed) begin
                failed <= 1'b1;
                BIST_ADDR <= check_address;
            end

            if (state == FINISHED && !BIST_DONE) begin
                BIST_DONE <= 1'b1;
                BIST_PASS <= !failed;
            end
        end

    // TEST low leaves the pins to the core untouched but for one multiplexer
    assign CORE_RDEN = TEST ? issue_read : RDEN;
    assign CORE_WREN = TEST ? issue_write : WREN;
    assign CORE_ADDR = TEST ? issue_address : ADDR;
    assign CORE_DIN = TEST ? issue_data : DIN;

endmodule
