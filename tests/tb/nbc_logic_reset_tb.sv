// Every output of nbc_logic, reg_rdata at each address included, must be known from reset on.
// Inputs take random but defined values and the two clocks run at unrelated rates. The last line
// gives the number of output bits that were ever unknown.
`timescale 1ps / 1ps

module nbc_logic_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb_clk = 1'b0;
    logic [47:0] tdc_therm = '0;
    logic        tdc_sign = 1'b0;
    logic        tdc_toggle = 1'b0;
    logic        reg_wr = 1'b0;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        div8;
    logic [2:0]  dither;
    logic        cal, lock, lol;

    nbc_logic dut (.*);

    int seed = 5;
    int cycles = 40;

    always #5000 clk = ~clk;
    always #3700 fb_clk = ~fb_clk;

    // inputs change away from the clock edges
    always @(posedge clk) begin
        #2000;
        tdc_therm  = {$random(seed), $random(seed)};
        tdc_sign   = $random(seed);
        tdc_toggle = $random(seed);
        reg_addr   = $random(seed);
        reg_wdata  = $random(seed);
        reg_wr     = ($random(seed) & 3) == 0;
    end

    // output bits and readback bits that were ever unknown
    logic [15:0] unknown_rdata [8];
    logic [20:0] unknown_pins;
    int          checks = 0;

    task automatic check();
        logic [20:0] pins;
        pins = {band, fine, div8, dither, cal, lock, lol};
        checks++;
        for (int i = 0; i < 21; i++)
            if (pins[i] !== 1'b0 && pins[i] !== 1'b1) unknown_pins[i] = 1'b1;
        for (int i = 0; i < 16; i++)
            if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) unknown_rdata[reg_addr][i] = 1'b1;
    endtask

    // every address is read back once each cycle, between the input changes
    task automatic check_all_addresses();
        logic [2:0] address;
        address = reg_addr;
        for (int a = 0; a < 8; a++) begin
            reg_addr = 3'(a);
            #1;
            check();
        end
        reg_addr = address;
        #1;
    endtask

    initial begin
        int count;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        unknown_pins = '0;
        for (int a = 0; a < 8; a++) unknown_rdata[a] = '0;

        // reset asserts before the first clock edge and is checked at once
        #100 rst_n = 1'b0;
        #100 check_all_addresses();
        repeat (3) begin
            @(negedge clk);
            check_all_addresses();
        end

        // asynchronous release away from a clock edge, then a few cycles of random inputs
        #1300 rst_n = 1'b1;
        repeat (cycles) begin
            @(negedge clk);
            check_all_addresses();
            #2500;
            check_all_addresses();
        end

        count = $countones(unknown_pins);
        for (int a = 0; a < 8; a++) count += $countones(unknown_rdata[a]);
        $display("checks = %0d", checks);
        $display("unknown_pins = %b", unknown_pins);
        $display("reset_unknowns = %0d", count);
        $finish(0);
    end

endmodule
