`timescale 1ns / 1ps

module march_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int RESET_EDGES = 4;
    localparam int LIMIT_EDGES = 1000;

    logic CLK = 1'b0;
    always #(PERIOD / 2) CLK = !CLK;

    // TEST stays unknown until 1 ns, so every register starts unknown
    logic        TEST;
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

    sram16x16_core_model core (
        .CLK(CLK),
        .RDEN(core_rden),
        .WREN(core_wren),
        .SLEEP(1'b0),
        .ADDR(core_addr),
        .DIN(core_din),
        .DOUT(core_dout)
    );

    int   unknown_outputs = 0;
    int   edges = 0;
    int   failures = 0;
    logic checking = 1'b0;

    always @(CLK)
        if (checking) begin
            logic [27:0] outputs;
            outputs = {core_rden, core_wren, core_addr, core_din, bist_done, bist_pass, bist_addr};
            for (int index = 0; index < $bits(outputs); index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown_outputs++;
            if (^outputs === 1'bx)
                $display("NOTE unknown output at %0.1f ns: %b", $realtime, outputs);
            edges++;
        end

    initial begin
        int count;

        #0.5;
        if (bist_done !== 1'bx) begin
            failures++;
            $display("FAIL BIST_DONE is known before TEST is driven, so the test does not start from unknown registers");
        end
        #0.5 TEST = 1'b0;
        checking = 1'b1;

        repeat (RESET_EDGES) @(negedge CLK);
        #1 TEST = 1'b1;
        count = 0;
        while (count < LIMIT_EDGES && bist_done !== 1'b1) begin
            @(negedge CLK);
            #1 count++;
        end
        if (bist_done !== 1'b1) begin
            failures++;
            $display("FAIL BIST_DONE did not rise within %0d falling edges of TEST high", LIMIT_EDGES);
        end else if (bist_pass !== 1'b1) begin
            failures++;
            $display("FAIL the march failed on the fault-free core at address %0d", bist_addr);
        end
        repeat (2) @(negedge CLK);
        #1 checking = 1'b0;

        $display("SUMMARY unknown_outputs %0d", unknown_outputs);
        $display("SUMMARY edges %0d", edges);
        $display("SUMMARY failures %0d", failures);
        $display("SUMMARY end");
        $finish;
    end

endmodule
