// ==========================================================================
// model_chain_doe_nand2.v   DOE NAND2 model chain on three phases
// ==========================================================================
`timescale 1ns/1ps

module model_chain_doe_nand2;

    // ======================================================================
    // Timing and pattern
    // ======================================================================

    localparam real       PERIOD  = 3.0;
    localparam integer    STAGES  = 10;
    localparam integer    BITS    = 32;
    localparam [BITS-1:0] PATTERN = 32'b1011_0011_1000_1111_0000_1010_0110_1101;

    // stage 10 gives bit n three cycles after stage 1
    localparam integer    CYCLES  = BITS + 3;

    // Each output is read 0.25 ns before its own clock falls, which is
    // inside the next stage's evaluation, so a stage must hold its result.
    localparam real       SAMPLE  = 5.0 * PERIOD / 12.0;

    // CLKD rises a quarter period after CLK, when the previous stage's
    // output has already fallen, so Y must come from the held node.
    localparam real       LAG     = PERIOD / 4.0;

    // 1 lets CLKD fall one delta after CLK, as a user's bench may
    parameter  integer    LATE_FALL = 0;

    // ======================================================================
    // Chain
    // ======================================================================

    // clock[1] is CLK1, clock[2] is CLK2, clock[0] is CLK3
    reg  [0:2]      clock;
    reg  [0:2]      delayed;
    reg             source;
    wire [0:STAGES] data;

    assign data[0] = source;

    genvar k;
    generate
        for (k = 1; k <= STAGES; k = k + 1) begin : stage
            integer window;

            erdiv_doe_nand2_p5k1_1 gate (
                .Y    (data[k]),
                .A    (data[k - 1]),
                .B    (1'b1),
                .CLK  (clock[k % 3]),
                .CLKD (delayed[k % 3])
            );

            // output samples
            initial begin
                #(PERIOD + ((k - 1) % 3) * PERIOD / 3.0 + SAMPLE);
                for (window = 0; window < CYCLES; window = window + 1) begin
                    $display("sample %0d %0d %b", k, window, data[k]);
                    #(PERIOD);
                end
            end
        end
    endgenerate

    // ======================================================================
    // Stimulus
    // ======================================================================

    // three phases, CLK1 first rising at one period, each with its CLKD
    genvar p;
    generate
        for (p = 0; p < 3; p = p + 1) begin : phase
            initial begin
                clock[p]   = 1'b0;
                delayed[p] = 1'b0;
                #(PERIOD + ((p + 2) % 3) * PERIOD / 3.0);
                repeat (CYCLES) begin
                    clock[p] = 1'b1;
                    #(LAG) delayed[p] = 1'b1;
                    #(PERIOD / 2.0 - LAG);

                    // The falls share one step with CLKD first, because the
                    // model makes Y unknown for any CLKD high with CLK low.
                    if (LATE_FALL) begin
                        clock[p]   =  1'b0;
                        delayed[p] <= 1'b0;
                    end
                    else begin
                        delayed[p] = 1'b0;
                        clock[p]   = 1'b0;
                    end
                    #(PERIOD / 2.0);
                end
            end
        end
    endgenerate

    // pattern bits, each set in the middle of CLK1 precharge
    integer n;
    initial begin
        $display("pattern %b", PATTERN);
        $display("polarity inverting");
        #(0.75 * PERIOD);
        for (n = 0; n < BITS; n = n + 1) begin
            source = PATTERN[BITS - 1 - n];
            #(PERIOD);
        end
        source = 1'b0;
    end

    // end of run
    initial begin
        #((CYCLES + 2) * PERIOD);
        $display("done");
        $finish(0);
    end

endmodule
