// SAR logic of sar10
//
// Monotonic set-and-up logic, 16 cycles of CLK a conversion. SAMPLE is high
// from the start of cycle 1 to the middle of cycle 3. LATCH follows CLK
// through the high phases of cycles 4 to 13, one decision each, and the
// decision is read as LATCH falls. After each of the first nine decisions
// the group of the lower side rises to VDD: DN when OUTP won, DP when OUTN
// won. Cycle 14 registers CODE, and the bottom plates return to VSS for
// the next conversion.
//
// LATCH also pulses once in cycle 16, a decision that nothing reads. Without
// it the comparator's first-stage tail keeps the charge of the last, high
// common-mode decisions through the idle cycles and the track, and the next
// conversion's first decision is still regenerating when LATCH falls.

`timescale 1ns / 1ps

module sar_logic (
    input  wire       CLK,
    input  wire       RESET,
    input  wire       OUTP,
    input  wire       OUTN,
    output wire       SAMPLE,
    output wire       LATCH,
    output reg  [8:0] DP,
    output reg  [8:0] DN,
    output reg  [9:0] CODE,
    output reg        VALID
);

    // Cycle of the conversion, 0 to 15 for cycles 1 to 16
    reg [3:0] cycle;

    // Decisions so far, MSB first
    reg [9:0] bits;

    // Comparator enable, changed only while CLK is low
    reg deciding;

    // Track window: opened on the rising edge of cycle 1, closed on the falling edge of cycle 3
    reg track_open;
    reg track_kept;

    // Clearing pulse of cycle 16, changed only while CLK is low
    reg clearing;

    assign LATCH = CLK & (deciding | clearing);
    assign SAMPLE = track_open & track_kept;

    // Cycle counter and the rising edge of the track window
    always @(posedge CLK) begin
        if (RESET) begin
            cycle      <= 4'd15;
            track_open <= 1'b0;
        end else begin
            cycle      <= cycle + 4'd1;
            // Hold the window open through cycles 1 to 3
            track_open <= (cycle == 4'd15) || (cycle == 4'd0) || (cycle == 4'd1);
        end
    end

    // Falling edge of the track window and the decision window
    always @(negedge CLK) begin
        if (RESET) begin
            track_kept <= 1'b0;
            deciding   <= 1'b0;
            clearing   <= 1'b0;
        end else begin
            // Close the switches in the middle of cycle 3
            track_kept <= (cycle == 4'd15) || (cycle == 4'd0) || (cycle == 4'd1);
            // Enable LATCH for the high phases of cycles 4 to 13, and of cycle 16
            deciding   <= (cycle >= 4'd2) && (cycle <= 4'd11);
            clearing   <= (cycle == 4'd14);
        end
    end

    // Read each decision as LATCH falls and raise the lower side's group
    always @(negedge CLK) begin
        if (RESET) begin
            bits  <= 10'd0;
            DP    <= 9'd0;
            DN    <= 9'd0;
            CODE  <= 10'd0;
            VALID <= 1'b0;
        end else begin
            VALID <= 1'b0;
            if (deciding) begin
                // Decision k = cycle - 2 of 1 to 10, MSB first
                bits[4'd12 - cycle] <= OUTP & ~OUTN;
                if (cycle <= 4'd11 && cycle >= 4'd3) begin
                    if (OUTP & ~OUTN)
                        DN[4'd11 - cycle] <= 1'b1;
                    else
                        DP[4'd11 - cycle] <= 1'b1;
                end
            end
            if (cycle == 4'd13) begin
                CODE  <= bits;
                VALID <= 1'b1;
                DP    <= 9'd0;
                DN    <= 9'd0;
            end
        end
    end

endmodule
