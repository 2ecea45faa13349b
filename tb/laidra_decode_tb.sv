// Laidra decode self-checking bench
// Every code, then every ordered transition between two codes (56), each checked against the
// reference model once settled; the same bench runs on the RTL and on the flow's gate netlist.
// Prints each failure and "failures = N".
`timescale 1ns / 1ps
module laidra_decode_tb;
    import laidra_decode_ref::*;

    logic DS0, DS1, DS2;
    wire EN1, EN2, EN3, EN4;
    int failures = 0;
    int checks = 0;

    laidra_decode dut (.DS0, .DS1, .DS2, .EN1, .EN2, .EN3, .EN4);

    // settle time: far above the gate models' unit delays (a few gates deep)
    localparam time SETTLE = 20ns;

    task automatic apply_and_check(input logic [2:0] code, input string what);
        logic [3:0] got, want;
        {DS2, DS1, DS0} = code;
        #(SETTLE);
        got = {EN4, EN3, EN2, EN1};
        want = enables(code);
        checks++;
        // === so that x or z counts as a failure
        if (got !== want || drive_ma(got) != rating_ma(code)) begin
            failures++;
            $display("FAIL %s: code %0d (%0d mA): EN4..EN1 are %b, want %b (%0d mA driven)",
                     what, code, rating_ma(code), got, want, drive_ma(got));
        end
    endtask

    initial begin
        for (int c = 0; c < 8; c++) apply_and_check(3'(c), "code");
        for (int a = 0; a < 8; a++)
            for (int b = 0; b < 8; b++)
                if (a != b) begin
                    apply_and_check(3'(a), $sformatf("%0d to %0d, before", a, b));
                    apply_and_check(3'(b), $sformatf("%0d to %0d, after", a, b));
                end
        if (checks != 8 + 56 * 2) begin
            $display("bench error: %0d checks run", checks);
            $fatal(1);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
