// SAR logic of sar8: the nine steps of Table 1, one step a CLK period.
`timescale 1ns/1ps
module sar_logic (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       CMP,      // comparator decision, 1 when the P top plate is above the N one
    output reg        SAMPLE,
    output wire       CMP_CLK,  // comparator clock, evaluating while high
    output reg  [7:0] DP,       // to the P drivers: the trial code
    output reg  [7:0] DN,       // to the N drivers: its complement
    output reg  [7:0] DOUT,
    output reg        EOC,
    output wire       COMP      // the decision again, for the test pin
);
    localparam [3:0] LAST = 4'd8;
    localparam [7:0] MID = 8'b1000_0000;

    reg [3:0] step;
    reg [7:0] sar;
    reg       running;  // a conversion has been sampled since reset
    reg       decide;   // the comparator clocks in steps 1 to 8

    // SEQUENCE
    wire       wrap = (step == LAST);
    wire [3:0] next_step = wrap ? 4'd0 : step + 4'd1;

    // the register after this edge: keep the decision on the trial bit, then try the next bit
    wire [7:0] trial = MID >> (step - 4'd1);
    wire [7:0] next_sar = wrap ? 8'd0
                        : (step == 4'd0) ? MID
                        : (sar & ~trial) | (trial & {8{CMP}}) | (trial >> 1);

    // The DAC holds mid-scale in step 0 and takes the register from step 1 on. Its outputs
    // come from flip-flops with nothing after them but buffers, so no edge reaches the array
    // as SAMPLE falls.
    wire [7:0] next_dac = wrap ? MID : next_sar;

    always @(posedge CLK) begin
        if (!RST_N) begin
            step <= LAST;
            sar <= 8'd0;
            running <= 1'b0;
            decide <= 1'b0;
            SAMPLE <= 1'b0;
            DP <= MID;
            DN <= ~MID;
            DOUT <= 8'd0;
            EOC <= 1'b0;
        end else begin
            step <= next_step;
            sar <= next_sar;
            running <= 1'b1;
            decide <= !wrap;
            SAMPLE <= wrap;
            DP <= next_dac;
            DN <= ~next_dac;
            EOC <= wrap && running;
            if (wrap && running) DOUT <= {sar[7:1], CMP};
        end
    end

    // CLOCK AND PIN
    // The comparator evaluates while CLK is low. It stays in reset through step 0 and in reset,
    // so it does not kick the top plates as they are sampled; decide changes only while CLK is high.
    assign CMP_CLK = decide & ~CLK;
    assign COMP = CMP;
endmodule
