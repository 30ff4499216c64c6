`timescale 1ns / 1ps

module pyrwake_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       q,
    output logic       track,
    output logic       toprst,
    output logic       eq,
    output logic       pre,
    output logic       strb,
    output logic       search,
    output logic [4:0] trim,
    output logic [9:0] d,
    output logic [9:0] dout,
    output logic       drdy
);

    localparam logic [1:0] PHASE_PRE = 2'd0, PHASE_TRIM = 2'd1, PHASE_CONV = 2'd2;
    localparam logic [4:0] PRE_LAST = 5'd11, TRIM_LAST = 5'd29, CONV_LAST = 5'd23;
    // search also ends the reference boost in trim_bias, 60 ns before pre ends
    localparam logic [4:0] BOOST_LAST = 5'd7;
    localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;
    localparam logic [4:0] TRIM_ZERO = 5'b1_0000;

    // reset synchroniser: EN low resets at once, release after two rising edges
    logic en_meta, rst_n;
    always_ff @(posedge clk or negedge en)
        if (!en) {rst_n, en_meta} <= 2'b00;
        else     {rst_n, en_meta} <= {en_meta, 1'b1};

    // phase and cycle
    logic [1:0] phase, phase_next;
    logic [4:0] cycle, cycle_next;

    always_comb begin
        phase_next = phase;
        cycle_next = cycle + 5'd1;
        case (phase)
            PHASE_PRE:  if (cycle == PRE_LAST)  begin phase_next = PHASE_TRIM; cycle_next = '0; end
            PHASE_TRIM: if (cycle == TRIM_LAST) begin phase_next = PHASE_CONV; cycle_next = '0; end
            default:    if (cycle == CONV_LAST) cycle_next = '0;
        endcase
    end

    // rising-edge halves of the controls, output register
    logic toprst_rise, track_rise, update_rise, converting;
    logic result_valid;
    logic [9:0] result;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= PHASE_PRE;
            cycle       <= '0;
            toprst_rise <= 1'b1;
            track_rise  <= 1'b0;
            update_rise <= 1'b1;
            converting  <= 1'b0;
            dout        <= '0;
            drdy        <= 1'b0;
        end else begin
            phase       <= phase_next;
            cycle       <= cycle_next;
            toprst_rise <= phase_next != PHASE_CONV || cycle_next < 5'd4;
            track_rise  <= phase_next == PHASE_CONV && cycle_next >= 5'd1 && cycle_next <= 5'd4;
            case (phase_next)
                PHASE_PRE:  update_rise <= 1'b1;
                PHASE_TRIM: update_rise <= cycle_next[0];
                default:    update_rise <= cycle_next <= 5'd4 || !cycle_next[0];
            endcase
            if (phase == PHASE_CONV) converting <= 1'b1;
            drdy <= phase_next == PHASE_CONV && cycle_next == 5'd1 && result_valid;
            if (phase_next == PHASE_CONV && cycle_next == 5'd1 && result_valid) dout <= result;
        end

    // falling-edge halves, trim search and SAR
    logic toprst_fall, track_fall, update_fall, decide_fall;
    logic [1:0] vote, ones;
    logic [2:0] trim_bit;
    logic [3:0] sar_bit;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            toprst_fall  <= 1'b1;
            track_fall   <= 1'b0;
            update_fall  <= 1'b1;
            decide_fall  <= 1'b0;
            search       <= 1'b0;
            trim         <= TRIM_ZERO;
            trim_bit     <= 3'd4;
            vote         <= '0;
            ones         <= '0;
            d            <= MSB_TRIAL;
            sar_bit      <= 4'd9;
            result       <= '0;
            result_valid <= 1'b0;
        end else begin
            toprst_fall <= phase != PHASE_CONV || cycle <= 5'd3;
            track_fall  <= phase == PHASE_CONV && cycle <= 5'd3;
            case (phase)
                PHASE_PRE: begin
                    update_fall <= 1'b1;
                    decide_fall <= 1'b0;
                    search      <= cycle > BOOST_LAST;
                end
                PHASE_TRIM: begin
                    update_fall <= cycle[0];
                    decide_fall <= !cycle[0];
                    search      <= cycle != TRIM_LAST;
                end
                default: begin
                    update_fall <= cycle <= 5'd4 || !cycle[0];
                    decide_fall <= cycle[0] && cycle >= 5'd5;
                    search      <= 1'b0;
                end
            endcase

            // trim: five trials MSB first, each the majority of three decisions
            if (phase == PHASE_TRIM && cycle[0]) begin
                if (vote == 2'd2) begin
                    trim[trim_bit] <= !(ones + q >= 2'd2);
                    if (trim_bit != 3'd0) trim[trim_bit - 3'd1] <= 1'b1;
                    trim_bit <= trim_bit - 3'd1;
                    vote     <= '0;
                    ones     <= '0;
                end else begin
                    vote <= vote + 2'd1;
                    ones <= ones + q;
                end
            end

            // conversion: decisions at cycles 6, 8, ..., 22 and at cycle 0 of the next one
            if (phase == PHASE_CONV) begin
                if (cycle >= 5'd6 && !cycle[0]) begin
                    d[sar_bit] <= !q;
                    d[sar_bit - 4'd1] <= 1'b1;
                    sar_bit <= sar_bit - 4'd1;
                end else if (cycle == 5'd0 && converting) begin
                    result       <= {d[9:1], !q};
                    result_valid <= 1'b1;
                    d            <= MSB_TRIAL;
                    sar_bit      <= 4'd9;
                end else if (cycle == 5'd1) begin
                    result_valid <= 1'b0;
                end
            end
        end

    assign toprst = rst_n && toprst_rise && toprst_fall;
    assign track  = rst_n && track_rise && track_fall;
    assign eq     = !rst_n || (update_rise && update_fall);
    assign pre    = rst_n && phase == PHASE_PRE;
    assign strb   = clk && decide_fall;
endmodule
