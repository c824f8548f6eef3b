`timescale 1ns / 1ps

module cal_fsm_tb;

    localparam int PERIOD_NS = 1000;
    localparam int RELEASE_DELAY_NS = 300;
    localparam int INIT_CYCLES = 16;
    localparam int SETTLE_CYCLES = 14;
    localparam int SHORT_CYCLES = 20;
    localparam int RELEASE_CYCLES = 8;
    localparam int LIMIT_NS = 150_000;
    localparam int HOLD_CYCLES = 24;
    localparam int TIMEOUT_CYCLES = 300;
    localparam int PRINTED_FAILURES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp_out = 1'b1;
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

    always #(PERIOD_NS / 2) clk = ~clk;

    // behavioural channel, in uV of vout against vmid
    // One Iu at the DAC output moves vout by half a step. Bit k steers 2^(k+1) Iu into the output
    // while low, the fixed sink takes 31 Iu, and current into the output lowers vout, so the output
    // moves by step/2 * (2 * code - 31). The half-step cell sources its own current during the
    // search and lowers vout by half_cell_uv. untrimmed_uv is the error with no net DAC current.
    int untrimmed_uv;
    int step_uv;
    int half_cell_uv;
    int comparator_offset_uv;

    function automatic int output_error_uv(logic [4:0] code, logic search);
        return untrimmed_uv + step_uv / 2 * (2 * int'(code) - 31) - (search ? half_cell_uv : 0);
    endfunction

    // strongarm latch with an sr latch, decides on the rising comparator clock and holds
    always @(posedge cmp_clk) cmp_out <= output_error_uv(trim, cal_search) > comparator_offset_uv;

    // expected code, the highest one whose trial leaves vout at or below the comparator's threshold
    function automatic int floor_div(int numerator, int denominator);
        int quotient;
        quotient = numerator / denominator;
        if (numerator % denominator != 0 && (numerator < 0) != (denominator < 0)) quotient -= 1;
        return quotient;
    endfunction

    function automatic int expected_code();
        int code;
        code = floor_div(half_cell_uv + comparator_offset_uv - untrimmed_uv + 31 * (step_uv / 2), step_uv);
        if (code < 0) code = 0;
        if (code > 31) code = 31;
        return code;
    endfunction

    // failures
    int    failures = 0;
    int    calibrations = 0;
    string case_name;

    function automatic void fail(string what);
        failures += 1;
        if (failures <= PRINTED_FAILURES) $display("FAIL %s: %s", case_name, what);
        if (failures == PRINTED_FAILURES + 1) $display("further failures are counted, not printed");
    endfunction

    // reset values
    task automatic check_reset(string when);
        if (vcm_precharge !== 1'b1) fail({when, ": vcm_precharge is not high in reset"});
        if (cal_short !== 1'b1) fail({when, ": cal_short is not high in reset"});
        if (cal_reset !== 1'b1) fail({when, ": cal_reset is not high in reset"});
        if (cal_search !== 1'b0) fail({when, ": cal_search is not low in reset"});
        if (trim !== 5'b10000) fail($sformatf("%s: trim is %b in reset", when, trim));
        if (cmp_clk !== 1'b0) fail({when, ": cmp_clk is not low in reset"});
        if (cal_done !== 1'b0) fail({when, ": cal_done is not low in reset"});
    endtask

    task automatic hold_reset(int cycles);
        rst_n = 1'b0;
        #1;
        check_reset("at reset");
        repeat (cycles) @(posedge clk);
        #1;
        check_reset("after clocks in reset");
    endtask

    // one release, watched on both clock edges
    // Half-cycle h counts edges after the release: h = 2n is the nth rising edge, h = 2n + 1 the
    // falling edge after it. Events are compared against the schedule below, which the transistor
    // benches are timed on.
    localparam int COMPARE_H0 = 2 * INIT_CYCLES + 1;
    localparam int COMPARE_STEP_H = 2 * (SETTLE_CYCLES + 2);
    localparam int SHORT_H = 2 * (INIT_CYCLES + 4 * (SETTLE_CYCLES + 2) + 2);
    localparam int RESET_H = SHORT_H + 2 * SHORT_CYCLES + 1;
    localparam int DONE_H = RESET_H - 1 + 2 * RELEASE_CYCLES;

    task automatic watch_release(input int abort_h, output bit aborted);
        int   precharge_fall_h, search_rise_h, search_fall_h, short_fall_h, reset_fall_h, done_rise_h;
        int   compare_h[5];
        int   compares, last_change_h, code, trial, bit_index;
        logic last_precharge, last_short, last_reset, last_search, last_cmp_clk, last_done;
        logic [4:0] last_trim;

        precharge_fall_h = -1;
        search_rise_h = -1;
        search_fall_h = -1;
        short_fall_h = -1;
        reset_fall_h = -1;
        done_rise_h = -1;
        compares = 0;
        last_change_h = 0;
        code = expected_code();
        aborted = 0;

        @(posedge clk);
        #(RELEASE_DELAY_NS);
        {last_precharge, last_short, last_reset, last_search, last_cmp_clk, last_done, last_trim} =
            {vcm_precharge, cal_short, cal_reset, cal_search, cmp_clk, cal_done, trim};
        rst_n = 1'b1;

        for (int h = 1; h <= 2 * TIMEOUT_CYCLES; h++) begin
            @(clk);
            #1;

            if (h == abort_h) begin
                #(PERIOD_NS / 4);
                aborted = 1;
                return;
            end

            // edges of the controls
            if (vcm_precharge !== last_precharge) begin
                if (vcm_precharge === 1'b0 && precharge_fall_h < 0) precharge_fall_h = h;
                else fail($sformatf("vcm_precharge moves to %b at h %0d", vcm_precharge, h));
            end
            if (cal_search !== last_search) begin
                if (cal_search === 1'b1 && search_rise_h < 0) search_rise_h = h;
                else if (cal_search === 1'b0 && search_rise_h >= 0 && search_fall_h < 0) search_fall_h = h;
                else fail($sformatf("cal_search moves to %b at h %0d", cal_search, h));
            end
            if (cal_short !== last_short) begin
                if (cal_short === 1'b0 && short_fall_h < 0) short_fall_h = h;
                else fail($sformatf("cal_short moves to %b at h %0d", cal_short, h));
            end
            if (cal_reset !== last_reset) begin
                if (cal_reset === 1'b0 && reset_fall_h < 0) reset_fall_h = h;
                else fail($sformatf("cal_reset moves to %b at h %0d", cal_reset, h));
            end
            if (cal_done !== last_done) begin
                if (cal_done === 1'b1 && done_rise_h < 0) done_rise_h = h;
                else fail($sformatf("cal_done moves to %b at h %0d", cal_done, h));
            end

            // trial codes and settling
            if (trim !== last_trim || cal_search !== last_search) begin
                if (done_rise_h >= 0) fail($sformatf("trim moves to %b after done", trim));
                last_change_h = h;
            end
            if (cmp_clk === 1'b1 && last_cmp_clk !== 1'b1) begin
                if (compares >= 5) begin
                    fail($sformatf("comparison %0d at h %0d", compares + 1, h));
                end else begin
                    bit_index = 4 - compares;
                    trial = (code & ~((2 << bit_index) - 1)) | (1 << bit_index);
                    if (trim !== 5'(trial))
                        fail($sformatf("bit %0d tried with %b, expected %b", bit_index, trim, 5'(trial)));
                    if (cal_search !== 1'b1) fail($sformatf("bit %0d compared without cal_search", bit_index));
                    if (h - last_change_h < 2 * SETTLE_CYCLES)
                        fail($sformatf("bit %0d compared %0d half cycles after a change", bit_index, h - last_change_h));
                    compare_h[compares] = h;
                end
                compares += 1;
            end
            if (cmp_clk === 1'b0 && last_cmp_clk === 1'b1 && compares <= 5 && compares > 0)
                if (h - compare_h[compares - 1] != 2)
                    fail($sformatf("cmp_clk high for %0d half cycles", h - compare_h[compares - 1]));
            if (done_rise_h >= 0 && cmp_clk !== 1'b0) fail($sformatf("cmp_clk high after done at h %0d", h));

            {last_precharge, last_short, last_reset, last_search, last_cmp_clk, last_done, last_trim} =
                {vcm_precharge, cal_short, cal_reset, cal_search, cmp_clk, cal_done, trim};

            if (done_rise_h >= 0 && h >= done_rise_h + 2 * HOLD_CYCLES) break;
        end

        calibrations += 1;

        // schedule
        if (precharge_fall_h != 2) fail($sformatf("vcm_precharge falls at h %0d, expected 2", precharge_fall_h));
        if (search_rise_h != 2) fail($sformatf("cal_search rises at h %0d, expected 2", search_rise_h));
        if (compares != 5) fail($sformatf("%0d comparisons, expected 5", compares));
        for (int k = 0; k < 5 && k < compares; k++)
            if (compare_h[k] != COMPARE_H0 + k * COMPARE_STEP_H)
                fail($sformatf("comparison %0d at h %0d, expected %0d", k, compare_h[k], COMPARE_H0 + k * COMPARE_STEP_H));
        if (search_fall_h != SHORT_H) fail($sformatf("cal_search falls at h %0d, expected %0d", search_fall_h, SHORT_H));
        if (short_fall_h != SHORT_H) fail($sformatf("cal_short falls at h %0d, expected %0d", short_fall_h, SHORT_H));
        if (reset_fall_h != RESET_H) fail($sformatf("cal_reset falls at h %0d, expected %0d", reset_fall_h, RESET_H));
        if (done_rise_h != DONE_H) fail($sformatf("cal_done rises at h %0d, expected %0d", done_rise_h, DONE_H));

        // order at release
        if (short_fall_h < 0 || reset_fall_h < 0 || short_fall_h >= reset_fall_h)
            fail($sformatf("cal_short falls at h %0d, not before cal_reset at h %0d", short_fall_h, reset_fall_h));
        if (reset_fall_h % 2 != 1) fail("cal_reset falls on a rising clock edge");
        if (done_rise_h < 0) fail($sformatf("no cal_done within %0d cycles", TIMEOUT_CYCLES));
        else if (done_rise_h * PERIOD_NS / 2 - RELEASE_DELAY_NS > LIMIT_NS)
            fail($sformatf("done %0d ns after release", done_rise_h * PERIOD_NS / 2 - RELEASE_DELAY_NS));
        if (vcm_precharge !== 1'b0 || cal_short !== 1'b0 || cal_reset !== 1'b0 || cal_search !== 1'b0
                || cmp_clk !== 1'b0 || cal_done !== 1'b1)
            fail("controls not at their calibrated levels after done");

        // code
        if (trim !== 5'(code)) begin
            fail($sformatf("code %0d, expected %0d (untrimmed %0d uV, step %0d uV, comparator %0d uV)",
                           trim, code, untrimmed_uv, step_uv, comparator_offset_uv));
        end else if (code > 0 && code < 31) begin
            if (output_error_uv(trim, 1'b0) - comparator_offset_uv <= half_cell_uv - step_uv
                    || output_error_uv(trim, 1'b0) - comparator_offset_uv > half_cell_uv)
                fail($sformatf("code %0d leaves %0d uV", code, output_error_uv(trim, 1'b0)));
        end
    endtask

    task automatic calibrate(int untrimmed, int comparator_offset);
        bit aborted;
        untrimmed_uv = untrimmed;
        comparator_offset_uv = comparator_offset;
        hold_reset(3);
        watch_release(-1, aborted);
    endtask

    // a reset during the search at half-cycle abort_h, then a whole calibration of a new offset
    task automatic calibrate_after_abort(int first, int second, int abort_h);
        bit aborted;
        untrimmed_uv = first;
        comparator_offset_uv = 0;
        hold_reset(2);
        watch_release(abort_h, aborted);
        if (!aborted) fail($sformatf("no abort at h %0d", abort_h));
        untrimmed_uv = second;
        hold_reset(2);
        watch_release(-1, aborted);
    endtask

    // corners of the trim dac: step and half-step cell at vout
    localparam int CORNERS = 3;
    localparam int STEP_UV[CORNERS] = '{4560, 4180, 5180};
    localparam int HALF_CELL_UV[CORNERS] = '{2420, 2220, 2740};
    localparam int OFFSETS = 3;
    localparam int COMPARATOR_UV[OFFSETS] = '{0, 1700, -2300};

    int boundary_uv;

    localparam int ABORT_H[12] = '{1, 2, 9, COMPARE_H0, COMPARE_H0 + 1, COMPARE_H0 + 2,
                                   COMPARE_H0 + 3 * COMPARE_STEP_H - 6, SHORT_H, SHORT_H + 11,
                                   RESET_H, RESET_H + 5, DONE_H + 3};

    initial begin
        #10;

        for (int corner = 0; corner < CORNERS; corner++) begin
            step_uv = STEP_UV[corner];
            half_cell_uv = HALF_CELL_UV[corner];
            if (step_uv % 20 != 0) $fatal(1, "step %0d uV must be a multiple of 20 uV", step_uv);

            // across and beyond the trim range
            for (int offset = 0; offset < OFFSETS; offset++)
                for (int untrimmed = -110_000; untrimmed <= 110_000; untrimmed += 3700) begin
                    case_name = $sformatf("range step %0d offset %0d untrimmed %0d", step_uv, COMPARATOR_UV[offset], untrimmed);
                    calibrate(untrimmed, COMPARATOR_UV[offset]);
                end

            // around each code boundary, in steps of a tenth of a step, rising and falling
            for (int offset = 0; offset < 2; offset++)
                for (int code = 1; code <= 31; code++) begin
                    boundary_uv = half_cell_uv + COMPARATOR_UV[offset] + 31 * (step_uv / 2) - code * step_uv;
                    for (int tenth = -20; tenth <= 20; tenth++) begin
                        case_name = $sformatf("boundary %0d step %0d rising %0d", code, step_uv, tenth);
                        calibrate(boundary_uv + tenth * step_uv / 10, COMPARATOR_UV[offset]);
                    end
                    for (int tenth = 20; tenth >= -20; tenth--) begin
                        case_name = $sformatf("boundary %0d step %0d falling %0d", code, step_uv, tenth);
                        calibrate(boundary_uv + tenth * step_uv / 10, COMPARATOR_UV[offset]);
                    end
                end
        end

        // reset during the search and after it
        step_uv = STEP_UV[0];
        half_cell_uv = HALF_CELL_UV[0];
        foreach (ABORT_H[i]) begin
            case_name = $sformatf("reset at h %0d", ABORT_H[i]);
            calibrate_after_abort(40_000, -35_000, ABORT_H[i]);
            calibrate_after_abort(-35_000, 40_000, ABORT_H[i]);
        end

        $display("calibrations = %0d", calibrations);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
