// SAR logic stand-alone check
//
// Runs conversions of known differential inputs through sar_logic with a
// behavioural comparator and an ideal binary array, and checks each code,
// the track window, the ten LATCH pulses of the decisions and the one
// clearing pulse between VALID and the next track. It prints one line a conversion
// and ends with PASS or FAIL.

`timescale 1ns / 1ps

module sar_logic_tb;

    // 16 MHz clock
    localparam real PERIOD = 62.5;
    localparam real VDD = 2.5;
    localparam real LSB = VDD / 512.0;
    localparam integer CASES = 7;

    reg CLK = 1'b0;
    reg RESET = 1'b1;
    reg OUTP = 1'b0;
    reg OUTN = 1'b0;
    wire SAMPLE;
    wire LATCH;
    wire [8:0] DP;
    wire [8:0] DN;
    wire [9:0] CODE;
    wire VALID;

    sar_logic dut (.CLK(CLK), .RESET(RESET), .OUTP(OUTP), .OUTN(OUTN), .SAMPLE(SAMPLE),
                   .LATCH(LATCH), .DP(DP), .DN(DN), .CODE(CODE), .VALID(VALID));

    always #(PERIOD / 2) CLK = ~CLK;

    // Codes to convert
    integer codes [0:CASES - 1];
    integer index = 0;
    integer errors = 0;
    real vinp, vinn, held_p, held_n, top_p, top_n;

    initial begin
        codes[0] = 0; codes[1] = 1; codes[2] = 511; codes[3] = 512;
        codes[4] = 513; codes[5] = 1022; codes[6] = 1023;
    end

    // Input of the case in progress, half an LSB above the code's lower transition
    function real input_of(input integer code);
        input_of = (code - 512 + 0.5) * LSB;
    endfunction

    always @(*) begin
        vinp = VDD / 2 + input_of(codes[index]) / 2;
        vinn = VDD / 2 - input_of(codes[index]) / 2;
    end

    // Top plates: the held sample plus the raised groups, ideal binary weights
    function real raised(input [8:0] groups);
        integer group;
        begin
            raised = 0.0;
            for (group = 0; group < 9; group = group + 1)
                if (groups[group])
                    raised = raised + VDD * (2.0 ** group) / 512.0;
        end
    endfunction

    always @(negedge SAMPLE) begin
        held_p = vinp;
        held_n = vinn;
    end

    always @(*) begin
        top_p = held_p + raised(DP);
        top_n = held_n + raised(DN);
    end

    // Behavioural comparator: decides 5 ns after LATCH rises, resets low with LATCH
    always @(posedge LATCH) begin
        #5;
        OUTP = top_p > top_n;
        OUTN = !(top_p > top_n);
    end

    always @(negedge LATCH) begin
        OUTP = 1'b0;
        OUTN = 1'b0;
    end

    // Track window and LATCH pulses of each conversion
    real sample_rise, sample_fall, first_latch;
    integer latches = 0;
    integer clearings = -1;
    integer registered = 0;

    always @(posedge SAMPLE) begin
        sample_rise = $realtime;
        latches = 0;

        // One clearing pulse since the last code was registered
        if (registered > 0 && registered <= CASES && clearings != 1) begin
            errors = errors + 1;
            $display("FAIL %0d clearing LATCH pulses between VALID and the next track",
                     clearings);
        end
        clearings = 0;
    end

    always @(negedge SAMPLE) sample_fall = $realtime;

    always @(posedge LATCH) begin
        if (latches >= 10)
            clearings = clearings + 1;
        else begin
            if (latches == 0)
                first_latch = $realtime;
            latches = latches + 1;
        end
    end

    // Check each code as it is registered
    always @(posedge VALID) begin
        registered = registered + 1;
        if (index < CASES) begin
            if (CODE !== codes[index][9:0] || latches != 10
                    || sample_fall - sample_rise != 2.5 * PERIOD
                    || first_latch - sample_fall != PERIOD / 2) begin
                errors = errors + 1;
                $display("FAIL input %0d: code %0d, %0d LATCH pulses, track %0.2f ns, first LATCH %0.2f ns after SAMPLE falls",
                         codes[index], CODE, latches, sample_fall - sample_rise,
                         first_latch - sample_fall);
            end else begin
                $display("pass input %0d: code %0d, %0d LATCH pulses, track %0.2f ns, first LATCH %0.2f ns after SAMPLE falls",
                         codes[index], CODE, latches, sample_fall - sample_rise,
                         first_latch - sample_fall);
            end
            index = index + 1;
            if (index == CASES) begin
                if (errors == 0)
                    $display("sar_logic: PASS, %0d conversions", CASES);
                else
                    $display("sar_logic: FAIL, %0d of %0d conversions", errors, CASES);
                $finish;
            end
        end
    end

    // Release the reset, and stop a run that never registers a code
    initial begin
        #(3 * PERIOD) RESET = 1'b0;
        #(20 * 16 * PERIOD);
        $display("sar_logic: FAIL, time-out after %0d conversions", index);
        $finish;
    end

endmodule
