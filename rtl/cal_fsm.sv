module cal_fsm #(
    parameter int INIT_CYCLES = 16,
    parameter int SETTLE_CYCLES = 14,
    parameter int SHORT_CYCLES = 20,
    parameter int RELEASE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    output logic       vcm_precharge,
    output logic       cal_short,
    output logic       cal_reset,
    output logic       cal_search,
    output logic [4:0] trim,
    output logic       cmp_clk,
    output logic       cal_done
);

    typedef enum logic [2:0] {
        INIT,
        SETTLE,
        COMPARE,
        DECIDE,
        OPEN_SHORT,
        OPEN_RESET,
        DONE
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic       reset_hold;

    // waits, counted in cycles of clk
    logic [4:0] wait_limit;
    logic       wait_done;

    always_comb begin
        case (state)
            INIT:       wait_limit = 5'(INIT_CYCLES - 1);
            SETTLE:     wait_limit = 5'(SETTLE_CYCLES - 1);
            OPEN_SHORT: wait_limit = 5'(SHORT_CYCLES - 1);
            default:    wait_limit = 5'(RELEASE_CYCLES - 1);
        endcase
    end

    assign wait_done = (count == wait_limit);

    // search, release and done
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= INIT;
            count         <= 5'd0;
            bit_index     <= 3'd4;
            trim          <= 5'b10000;
            vcm_precharge <= 1'b1;
            cal_short     <= 1'b1;
            reset_hold    <= 1'b1;
            cal_search    <= 1'b0;
            cal_done      <= 1'b0;
        end else begin
            if (state == INIT || state == SETTLE || state == OPEN_SHORT
                    || state == OPEN_RESET) begin
                count <= wait_done ? 5'd0 : count + 5'd1;
            end

            case (state)
                INIT: begin
                    vcm_precharge <= 1'b0;
                    cal_short     <= 1'b1;
                    reset_hold    <= 1'b1;
                    cal_search    <= 1'b1;
                    if (wait_done) state <= COMPARE;
                end

                SETTLE: if (wait_done) state <= COMPARE;

                COMPARE: state <= DECIDE;

                // cmp_out high means vout above vmid, so the trial bit is cleared
                DECIDE: begin
                    if (cmp_out) trim[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        cal_search <= 1'b0;
                        cal_short  <= 1'b0;
                        state      <= OPEN_SHORT;
                    end else begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        state                  <= SETTLE;
                    end
                end

                OPEN_SHORT: begin
                    if (wait_done) begin
                        reset_hold <= 1'b0;
                        state      <= OPEN_RESET;
                    end
                end

                OPEN_RESET: begin
                    if (wait_done) begin
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end
                end

                default: state <= DONE;
            endcase
        end
    end

    // comparator clock and reset release on the falling edge, away from the CPU's rising edge
    // the LNA stays shorted and reset through the chip's reset, so that it holds vcm when the search starts
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_clk   <= 1'b0;
            cal_reset <= 1'b1;
        end else begin
            cmp_clk   <= (state == COMPARE);
            cal_reset <= reset_hold;
        end
    end

endmodule
