// Successive-approximation search for the filter's bias code, from code
// 100000. Each trial lets the replica settle at Ia, steps it to Ib for N clocks
// and clears the trial bit if the comparator shows at the Nth edge that the
// replica has already passed half its step. After six trials done is asserted,
// the replica path is switched off and the code is held until the next reset.
// The class-AB request ab passes to ab_en only while done is high, through a
// gate rather than a flop, so it still acts once the clock has stopped.
`timescale 1ns / 1ps

module calibration #(
    parameter int W = 144,
    parameter int S = 32,
    parameter int N = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       ab,
    output logic [5:0] code,
    output logic       step,
    output logic       cal_en,
    output logic       done,
    output logic       ab_en
);

    localparam int LONGEST = (W > S) ? ((W > N) ? W : N) : ((S > N) ? S : N);
    localparam int COUNT_BITS = $clog2(LONGEST);

    // The decision is applied two clocks into each settle, once it has left
    // the synchroniser, and the first wait includes the two clocks of the reset
    // synchroniser. Shorter phases would break that overlap.
    if (W < 3 || S < 3 || N < 1) begin : check_parameters
        $error("calibration needs W >= 3, S >= 3 and N >= 1");
    end

    typedef enum logic [1:0] {
        WAITING,
        STEPPING,
        SETTLING,
        FINISHED
    } phase_t;

    phase_t                phase;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            trial_bit;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // comparator synchroniser
    logic [1:0] cmp_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) cmp_sync <= 2'b00;
        else          cmp_sync <= {cmp_sync[0], cmp};
    end

    // search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= WAITING;
            count     <= '0;
            trial_bit <= 3'd5;
            code      <= 6'b100000;
            step      <= 1'b0;
            done      <= 1'b0;
        end else begin
            count <= count + 1'b1;

            case (phase)
                WAITING: begin
                    if (count == COUNT_BITS'(W - 3)) begin
                        phase <= STEPPING;
                        count <= '0;
                        step  <= 1'b1;
                    end
                end

                STEPPING: begin
                    if (count == COUNT_BITS'(N - 1)) begin
                        phase <= SETTLING;
                        count <= '0;
                        step  <= 1'b0;
                    end
                end

                SETTLING: begin
                    if (count == COUNT_BITS'(1)) begin
                        if (cmp_sync[1]) code[trial_bit] <= 1'b0;
                        if (trial_bit == 3'd0) begin
                            phase <= FINISHED;
                            done  <= 1'b1;
                        end else begin
                            code[trial_bit - 3'd1] <= 1'b1;
                            trial_bit <= trial_bit - 3'd1;
                        end
                    end

                    if (count == COUNT_BITS'(S - 1)) begin
                        phase <= STEPPING;
                        count <= '0;
                        step  <= 1'b1;
                    end
                end

                FINISHED: count <= count;
            endcase
        end
    end

    assign cal_en = !done;

    // class-AB enable
    // done comes straight from its flop, which keeps this gate free of glitches
    // while the search runs.
    assign ab_en = ab & done;

endmodule
