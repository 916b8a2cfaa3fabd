// ==========================================================================
// model_chain_domino_and2.v   Domino AND2 model chain on three phases
// ==========================================================================
`timescale 1ns/1ps

module model_chain_domino_and2;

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

    // ======================================================================
    // Chain
    // ======================================================================

    // clock[1] is CLK1, clock[2] is CLK2, clock[0] is CLK3
    reg  [0:2]      clock;
    reg             source;
    wire [0:STAGES] data;

    assign data[0] = source;

    genvar k;
    generate
        for (k = 1; k <= STAGES; k = k + 1) begin : stage
            integer window;

            erdiv_domino_and2_p5k1_1 gate (
                .X   (data[k]),
                .A   (data[k - 1]),
                .B   (1'b1),
                .CLK (clock[k % 3])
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

    // three phases, CLK1 first rising at one period
    genvar p;
    generate
        for (p = 0; p < 3; p = p + 1) begin : phase
            initial begin
                clock[p] = 1'b0;
                #(PERIOD + ((p + 2) % 3) * PERIOD / 3.0);
                repeat (CYCLES) begin
                    clock[p] = 1'b1;
                    #(PERIOD / 2.0) clock[p] = 1'b0;
                    #(PERIOD / 2.0);
                end
            end
        end
    endgenerate

    // pattern bits, each set in the middle of CLK1 precharge
    integer n;
    initial begin
        $display("pattern %b", PATTERN);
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
