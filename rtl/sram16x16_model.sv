// Simulation model of the macro. Synthesis reads march_bist.sv alone.
`timescale 1ns / 1ps

module sram16x16_model #(
    parameter real ACCESS_MAX = 4.45,
    parameter real ACCESS_MIN = 1.5,
    parameter real SETUP_ENABLE = 0.45,
    parameter real HOLD_ENABLE = 0.0,
    parameter real SETUP_DATA = 0.0,
    parameter real HOLD_DATA = 0.26,
    parameter real WAKE_MIN = 15.0,
    parameter int IDLE_CYCLES = 2
) (
    input  logic        CLK,
    input  logic        RDEN,
    input  logic        WREN,
    input  logic        SLEEP,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,

    input  logic        TEST,
    output logic        BIST_DONE,
    output logic        BIST_PASS,
    output logic [3:0]  BIST_ADDR
);

    logic        core_rden;
    logic        core_wren;
    logic [3:0]  core_addr;
    logic [15:0] core_din;

    march_bist bist (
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
        .CORE_DOUT(DOUT),
        .BIST_DONE(BIST_DONE),
        .BIST_PASS(BIST_PASS),
        .BIST_ADDR(BIST_ADDR)
    );

    sram16x16_core_model #(
        .ACCESS_MAX(ACCESS_MAX),
        .ACCESS_MIN(ACCESS_MIN),
        .SETUP_ENABLE(SETUP_ENABLE),
        .HOLD_ENABLE(HOLD_ENABLE),
        .SETUP_DATA(SETUP_DATA),
        .HOLD_DATA(HOLD_DATA),
        .WAKE_MIN(WAKE_MIN),
        .IDLE_CYCLES(IDLE_CYCLES)
    ) core (
        .CLK(CLK),
        .RDEN(core_rden),
        .WREN(core_wren),
        .SLEEP(SLEEP),
        .ADDR(core_addr),
        .DIN(core_din),
        .DOUT(DOUT)
    );

endmodule


module sram16x16_core_model #(
    parameter real ACCESS_MAX = 4.45,
    parameter real ACCESS_MIN = 1.5,
    parameter real SETUP_ENABLE = 0.45,
    parameter real HOLD_ENABLE = 0.0,
    parameter real SETUP_DATA = 0.0,
    parameter real HOLD_DATA = 0.26,
    parameter real WAKE_MIN = 15.0,
    parameter int IDLE_CYCLES = 2
) (
    input  logic        CLK,
    input  logic        RDEN,
    input  logic        WREN,
    input  logic        SLEEP,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

    localparam real HOLD_WINDOW = HOLD_DATA > HOLD_ENABLE ? HOLD_DATA : HOLD_ENABLE;
    localparam realtime NEVER = -1.0e9;

    logic [15:0] words [0:15];
    int          edges = 0;

    // latched operation
    realtime     edge_time = NEVER;
    logic        rden_latched;
    logic        wren_latched;
    logic [3:0]  address_latched;
    logic [15:0] data_latched;
    logic        read_violation;
    logic        write_violation;
    logic        address_violation;
    logic        data_violation;

    // last input changes
    realtime     read_change = NEVER;
    realtime     write_change = NEVER;
    realtime     address_change = NEVER;
    realtime     data_change = NEVER;

    // sleep
    logic        asleep = 1'b0;
    int          sleeps = 0;
    realtime     wake_time = NEVER;
    logic        write_cut;

    // DOUT's latch sits on the switched supply, so it is unknown from SLEEP rising until a read issued after the
    // wake has run
    int          edge_sleeps;
    int          read_sleeps = 0;
    logic [15:0] read_data;

    assign DOUT = SLEEP === 1'b0 && read_sleeps == sleeps ? read_data : 16'bx;

    initial begin
        read_data = 'x;
        for (int word = 0; word < 16; word++)
            words[word] = 'x;
    end

    // A change in the same time step as the edge is a violation, whichever of the two blocks runs first.
    function automatic logic setup_broken(realtime change, realtime limit);
        return $realtime == change || $realtime - change < limit;
    endfunction

    function automatic logic hold_broken(realtime limit);
        return edge_time != NEVER && ($realtime == edge_time || $realtime - edge_time < limit);
    endfunction

    task automatic lose_contents(string cause);
        $display("%.3f ns sram16x16_model: %s, contents unknown", $realtime, cause);
        for (int word = 0; word < 16; word++)
            words[word] = 'x;
    endtask

    // a write still running when SLEEP rises is cut off by the word-line clamps
    function automatic logic writing();
        return edge_time != NEVER && $realtime - edge_time < ACCESS_MAX && (wren_latched !== 1'b0 || write_violation);
    endfunction

    always @(SLEEP) begin
        if (SLEEP !== 1'b0 && !asleep) begin
            asleep = 1'b1;
            sleeps = sleeps + 1;
            if (writing()) begin
                $display("%.3f ns sram16x16_model: SLEEP rose %.3f ns after a write edge, word unknown", $realtime,
                         $realtime - edge_time);
                write_cut = 1'b1;
                store(address_violation ? 4'bx : address_latched, 16'bx);
            end
        end

        if (SLEEP !== 1'b0 && SLEEP !== 1'b1)
            lose_contents($sformatf("SLEEP %b", SLEEP));

        // SLEEP driven low at time zero is power-up, which the idle cycles cover
        if (SLEEP === 1'b0 && $realtime > 0) begin
            asleep = 1'b0;
            wake_time = $realtime;
        end
    end

    // The internal clock stays low, so the macro does nothing. An access that the user counted on is made unknown.
    task automatic ignore_edge();
        if (SLEEP !== 1'b0)
            $display("%.3f ns sram16x16_model: rising CLK edge with SLEEP %b ignored", $realtime, SLEEP);
        else
            $display("%.3f ns sram16x16_model: rising CLK edge %.3f ns after SLEEP fell ignored, %.3f ns needed",
                     $realtime, $realtime - wake_time, WAKE_MIN);

        if (WREN !== 1'b0) begin
            $display("%.3f ns sram16x16_model: write of the ignored edge, word unknown", $realtime);
            store(ADDR, 16'bx);
        end
        if (RDEN !== 1'b0) begin
            $display("%.3f ns sram16x16_model: read of the ignored edge, DOUT unknown", $realtime);
            read_data = 'x;
        end
    endtask

    always @(RDEN) begin
        if (hold_broken(HOLD_ENABLE) && !read_violation) begin
            read_violation = 1'b1;
            $display("%.3f ns sram16x16_model: hold of RDEN broken, read unknown", $realtime);
        end
        read_change = $realtime;
    end

    always @(WREN) begin
        if (hold_broken(HOLD_ENABLE) && !write_violation) begin
            write_violation = 1'b1;
            $display("%.3f ns sram16x16_model: hold of WREN broken, write unknown", $realtime);
        end
        write_change = $realtime;
    end

    always @(ADDR) begin
        if (hold_broken(HOLD_DATA) && !address_violation) begin
            address_violation = 1'b1;
            $display("%.3f ns sram16x16_model: hold of ADDR broken, address unknown", $realtime);
        end
        address_change = $realtime;
    end

    always @(DIN) begin
        if (hold_broken(HOLD_DATA) && !data_violation) begin
            data_violation = 1'b1;
            $display("%.3f ns sram16x16_model: hold of DIN broken, data unknown", $realtime);
        end
        data_change = $realtime;
    end

    // latch at the rising edge, act once the hold window has closed
    always @(posedge CLK)
        if (SLEEP !== 1'b0 || setup_broken(wake_time, WAKE_MIN))
            ignore_edge();
        else begin
            edges = edges + 1;
            edge_time = $realtime;
            edge_sleeps = sleeps;
            write_cut = 1'b0;
            rden_latched = RDEN;
            wren_latched = WREN;
            address_latched = ADDR;
            data_latched = DIN;

            read_violation = setup_broken(read_change, SETUP_ENABLE);
            write_violation = setup_broken(write_change, SETUP_ENABLE);
            address_violation = setup_broken(address_change, SETUP_DATA);
            data_violation = setup_broken(data_change, SETUP_DATA);
            if (read_violation)
                $display("%.3f ns sram16x16_model: setup of RDEN broken, read unknown", $realtime);
            if (write_violation)
                $display("%.3f ns sram16x16_model: setup of WREN broken, write unknown", $realtime);
            if (address_violation)
                $display("%.3f ns sram16x16_model: setup of ADDR broken, address unknown", $realtime);
            if (data_violation)
                $display("%.3f ns sram16x16_model: setup of DIN broken, data unknown", $realtime);

            #(HOLD_WINDOW) operate();
        end

    function automatic logic reaches(logic [3:0] address, int word);
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (address[bit_index] !== 1'bx && address[bit_index] !== 1'bz && address[bit_index] !== word[bit_index])
                return 1'b0;
        return 1'b1;
    endfunction

    // an unknown address writes every word it could reach
    task automatic store(logic [3:0] address, logic [15:0] data);
        for (int word = 0; word < 16; word++)
            if (reaches(address, word))
                words[word] = ^address === 1'bx ? 'x : data;
    endtask

    task automatic operate();
        logic        write;
        logic        read;
        logic [3:0]  address;
        logic [15:0] data;
        logic [15:0] word;
        logic        powering_up;

        powering_up = edges <= IDLE_CYCLES;
        write = write_violation ? 1'bx : wren_latched;
        read = read_violation ? 1'bx : rden_latched;
        address = address_violation ? 4'bx : address_latched;
        data = data_violation || powering_up || write_cut ? 16'bx : data_latched;

        if (powering_up && (write !== 1'b0 || read !== 1'b0))
            $display("%.3f ns sram16x16_model: operation in the first %0d cycles, result unknown",
                     $realtime, IDLE_CYCLES);

        // WREN wins, and DOUT holds through a write
        if (write === 1'b1)
            store(address, data);
        else if (write !== 1'b0)
            store(address, 16'bx);

        if (write === 1'b1 || read === 1'b0)
            return;

        if (write === 1'b0 && read === 1'b1 && !powering_up && ^address !== 1'bx)
            word = words[address];
        else
            word = 'x;

        read_data <= #(edge_time + ACCESS_MIN - $realtime) 16'bx;
        read_data <= #(edge_time + ACCESS_MAX - $realtime) word;
        read_sleeps <= #(edge_time + ACCESS_MIN - $realtime) edge_sleeps;
    endtask

endmodule
