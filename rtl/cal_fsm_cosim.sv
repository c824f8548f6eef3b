// vlnggen reorders module ports, so the co-simulated top has one packed vector each way
module cal_fsm_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);

    logic       vcm_precharge, cal_short, cal_reset, cal_search, cmp_clk, cal_done;
    logic [4:0] trim;

    cal_fsm fsm (
        .clk          (din[0]),
        .rst_n        (din[1]),
        .cmp_out      (din[2]),
        .vcm_precharge(vcm_precharge),
        .cal_short    (cal_short),
        .cal_reset    (cal_reset),
        .cal_search   (cal_search),
        .trim         (trim),
        .cmp_clk      (cmp_clk),
        .cal_done     (cal_done)
    );

    assign dout = {cal_done, cmp_clk, trim, cal_search, cal_reset, cal_short, vcm_precharge};

endmodule
