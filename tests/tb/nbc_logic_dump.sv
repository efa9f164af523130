// Second top beside nbc_logic_tb: with +vcd=FILE, every signal of the logic goes to a VCD file
module nbc_logic_dump;
    string vcd_name;
    initial if ($value$plusargs("vcd=%s", vcd_name)) begin
        $dumpfile(vcd_name);
        $dumpvars(0, nbc_logic_tb.dut);
    end
endmodule
