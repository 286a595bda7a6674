`timescale 1ns/1fs

module osc_model (
    input  logic       CAL_RUN,
    input  logic       DIV_RST,
    input  logic [3:0] BAND,
    input  logic [4:0] CODE,
    output logic [3:0] Q
);

    real f0_mhz = 900.0;
    real band_unit = 0.027;  // the design unit of cal_ctrl (BAND_UNIT_PERMILLE); each case sets its own
    real fine_span = 1.035;
    real start_delay = 1.0;
    real limiter_delay = 3.0;

    logic osc_en = 1'b0;
    logic cnt_en = 1'b0;
    logic osc = 1'b0;
    logic clk;

    function automatic real freq_mhz(input int band, input int code);
        return f0_mhz / (1.0 + band * band_unit) * fine_span ** ((code - 16) / 31.0);
    endfunction

    // sequencer strobes, delayed equally on both edges
    always @(CAL_RUN) begin
        osc_en <= #(start_delay) CAL_RUN;
        cnt_en <= #(limiter_delay) CAL_RUN;
    end

    // oscillator, edges placed on an absolute grid so that rounding never accumulates
    always @(posedge osc_en) begin : run
        real half;
        real t_start;
        int k;
        half = 500.0 / freq_mhz(BAND, CODE);
        t_start = $realtime;
        k = 0;
        while (osc_en || cnt_en) begin
            k = k + 1;
            #(t_start + k * half - $realtime);
            osc = ~osc;
        end
        osc = 1'b0;
    end

    // limiter output gate and divider
    assign clk = osc & cnt_en;

    always @(posedge clk or posedge DIV_RST)
        if (DIV_RST)
            Q <= 4'd0;
        else
            Q <= #0.05 Q + 4'd1;

endmodule
