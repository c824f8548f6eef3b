`timescale 1ns / 1ps

module cal_fsm_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       cmp_out = 1'bx;
    logic       vcm_precharge, cal_short, cal_reset, cal_search, cmp_clk, cal_done;
    logic [4:0] trim;

    cal_fsm dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp_out      (cmp_out),
        .vcm_precharge(vcm_precharge),
        .cal_short    (cal_short),
        .cal_reset    (cal_reset),
        .cal_search   (cal_search),
        .trim         (trim),
        .cmp_clk      (cmp_clk),
        .cal_done     (cal_done)
    );

    // reset alone, the clock and the comparator left unknown
    logic [10:0] outputs;
    int          unknown;

    initial begin
        #100 rst_n = 1'b0;
        #100;

        outputs = {cal_done, cmp_clk, trim, cal_search, cal_reset, cal_short, vcm_precharge};
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) unknown += 1;
        $display("outputs after reset: vcm_precharge %b cal_short %b cal_reset %b cal_search %b trim %b cmp_clk %b cal_done %b",
                 vcm_precharge, cal_short, cal_reset, cal_search, trim, cmp_clk, cal_done);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
