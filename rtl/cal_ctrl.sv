`timescale 1ns/1ps

module cal_ctrl #(
    // Target window count in half counts for each gain code, code 0 in the
    // lowest ten bits. With the driver enabled ahead of the oscillator, codes
    // 1 to 6 centre within 0.5 % of code 7 for the same oscillator at tt, so
    // they share its count. 356 (712 MHz in a window) sets the code-7 pulse
    // midway between the lowest centre, at ff_cold, and the highest, at
    // ss_hot (cal_ctrl notes). Code 0, the single always-on unit, centres
    // lower and aims a count about 3 % higher.
    parameter logic [79:0] TARGETS2 = {10'd356, 10'd356, 10'd356, 10'd356,
                                       10'd356, 10'd356, 10'd356, 10'd368},
    parameter int BAND_UNIT_PERMILLE = 27
) (
    input  logic       REFCLK,
    input  logic       RST_N,
    input  logic [3:0] Q,
    input  logic [2:0] GAIN,     // held while CAL_DONE is low; a new code needs a new calibration
    output logic [3:0] BAND,
    output logic [4:0] CODE,
    output logic       CAL_RUN,
    output logic       DIV_RST,
    output logic       TX_EN,
    output logic       CAL_DONE
);

    typedef enum logic [1:0] {SETTLE, RUN, READ, DONE} phase_t;

    localparam int SETTLE_CYCLES = 8;
    localparam int RUN_CYCLES = 4;
    localparam int READ_CYCLES = 2;

    logic [1:0] reset_sync;
    logic       rst_n_sync;
    phase_t     phase;
    logic [3:0] ticks;
    logic [3:0] step;
    logic [8:0] stored;
    logic       done;
    logic [4:0] q3_falls;

    // reset, asserted asynchronously and released on REFCLK
    always_ff @(posedge REFCLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n_sync = reset_sync[1];

    // Q3 falling edges, saturating so that a fast band never wraps
    always_ff @(negedge Q[3] or posedge DIV_RST)
        if (DIV_RST)
            q3_falls <= '0;
        else if (q3_falls != 5'd31)
            q3_falls <= q3_falls + 5'd1;

    // window count in half counts
    // The Q3 domain is read without a synchroniser, because the divider clock
    // has been stopped for two REFCLK cycles when READ ends.
    logic [9:0]  count2;
    logic        above_split;
    logic        at_or_below;
    logic [10:0] diff_now;
    logic [10:0] diff_stored;
    logic [9:0]  dist_now;
    logic [9:0]  dist_stored;

    // Band b holds b units of BAND_UNIT_PERMILLE of the base capacitance, so
    // f(b) / f(b + 1) = (1000 + (b + 1) u) / (1000 + b u). The split between
    // bands b and b + 1 is the target times the square root of that ratio, in
    // half counts, rounded up. The table is built at elaboration, one column
    // for each gain code; band 15 has no upper neighbour and is never a trial.
    function automatic int band_split2(input int target2, input int band);
        int split;
        split = target2;
        while (split * split * (1000 + band * BAND_UNIT_PERMILLE) <=
               target2 * target2 * (1000 + (band + 1) * BAND_UNIT_PERMILLE))
            split++;
        return split;
    endfunction

    logic [9:0] target2;
    logic [9:0] split2;
    logic [9:0] splits2 [0:7][0:14];

    for (genvar g = 0; g < 8; g++) begin : g_gain
        for (genvar b = 0; b < 15; b++) begin : g_band
            assign splits2[g][b] = 10'(band_split2(int'(TARGETS2[g * 10 +: 10]), b));
        end
    end

    assign target2 = TARGETS2[GAIN * 10 +: 10];
    assign split2 = splits2[GAIN][(BAND == 4'd15) ? 4'd14 : BAND];

    assign count2 = {q3_falls, Q, 1'b0};
    assign above_split = count2 > split2;
    assign at_or_below = count2 <= target2;

    assign diff_now = {1'b0, count2} - {1'b0, target2};
    assign diff_stored = {1'b0, stored, 1'b0} - {1'b0, target2};
    assign dist_now = diff_now[10] ? 10'(-diff_now) : diff_now[9:0];
    assign dist_stored = diff_stored[10] ? 10'(-diff_stored) : diff_stored[9:0];

    // code bit under trial in steps 4 to 8
    logic [4:0] trial_bit;
    logic [4:0] next_bit;
    logic [4:0] sar_code;

    assign trial_bit = 5'b10000 >> (step - 4'd4);
    assign next_bit = trial_bit >> 1;
    assign sar_code = at_or_below ? CODE : (CODE & ~trial_bit);

    // window sequence
    always_ff @(posedge REFCLK or negedge rst_n_sync)
        if (!rst_n_sync) begin
            phase <= SETTLE;
            ticks <= '0;
            step <= '0;
            BAND <= 4'b0111;
            CODE <= 5'b10000;
            stored <= '0;
            CAL_RUN <= 1'b0;
            DIV_RST <= 1'b1;
            done <= 1'b0;
        end else begin
            ticks <= ticks + 4'd1;
            case (phase)
                SETTLE:
                    if (ticks == 4'(SETTLE_CYCLES - 1)) begin
                        phase <= RUN;
                        ticks <= '0;
                        CAL_RUN <= 1'b1;
                        DIV_RST <= 1'b0;
                    end
                RUN:
                    if (ticks == 4'(RUN_CYCLES - 1)) begin
                        phase <= READ;
                        ticks <= '0;
                        CAL_RUN <= 1'b0;
                    end
                READ:
                    if (ticks == 4'(READ_CYCLES - 1)) begin
                        phase <= SETTLE;
                        ticks <= '0;
                        DIV_RST <= 1'b1;
                        step <= step + 4'd1;
                        case (step)

                            // Band search, MSB first. Each window runs at the highest
                            // band below the bit under trial, and the bit is kept when
                            // that band still counts above its split with the next.
                            4'd0: BAND <= {above_split, 3'b011};
                            4'd1: BAND <= {BAND[3], above_split, 2'b01};
                            4'd2: BAND <= {BAND[3:2], above_split, 1'b0};
                            4'd3: BAND[0] <= above_split;

                            // successive approximation, MSB first
                            4'd4, 4'd5, 4'd6, 4'd7:
                                begin
                                    CODE <= sar_code | next_bit;
                                    if (at_or_below || sar_code == '0)
                                        stored <= count2[9:1];
                                end

                            // Leave the last trial in place for the neighbour window:
                            // CODE + 1 when some bit was kept, else code 0 against
                            // the stored count of code 1.
                            4'd8:
                                begin
                                    if (at_or_below || sar_code == '0)
                                        stored <= count2[9:1];
                                    if (sar_code == 5'd31) begin
                                        CODE <= sar_code;
                                        phase <= DONE;
                                        done <= 1'b1;
                                    end else if (sar_code == '0)
                                        CODE <= '0;
                                    else
                                        CODE <= sar_code + 5'd1;
                                end

                            // Nearer of the two neighbouring codes. A tie goes to the upper
                            // code, because the limiter gate can pass a partial first cycle
                            // and the count then reads about half a count high.
                            default:
                                begin
                                    phase <= DONE;
                                    done <= 1'b1;
                                    if (CODE == '0)
                                        CODE <= (dist_stored <= dist_now) ? 5'd1 : 5'd0;
                                    else if (dist_stored < dist_now)
                                        CODE <= CODE - 5'd1;
                                end
                        endcase
                    end
                DONE:
                    ticks <= '0;
            endcase
        end

    assign TX_EN = done;
    assign CAL_DONE = done;

endmodule
