// Laidra decode reset test
// From power-on (time 0, every input at x), the code pins are driven one at a time in each of the
// six orders, for every code, each case from x again; once all three are driven, every output
// must be 0 or 1 (not x or z). Prints each unknown output and "unknown = N".
`timescale 1ns / 1ps
module laidra_decode_reset;
    logic DS0, DS1, DS2;    // not initialised: x at time 0, as at power-on
    wire EN1, EN2, EN3, EN4;
    int unknown = 0;
    int cases = 0;

    laidra_decode dut (.DS0, .DS1, .DS2, .EN1, .EN2, .EN3, .EN4);

    localparam time SETTLE = 20ns;
    // the k-th pin driven in order o, for the six orders in which three pins can be driven
    // (orders 012 021 102 120 201 210)
    function automatic int pin(input int o, input int k);
        int first, second;
        first = o / 2;                                  // 0 0 1 1 2 2
        second = (o % 2 == 0) ? (first == 0 ? 1 : 0)    // the lower of the other two
                              : (first == 2 ? 1 : 2);   // the higher
        case (k)
            0: return first;
            1: return second;
            default: return 3 - first - second;
        endcase
    endfunction

    task automatic drive_pin(input int pin, input logic v);
        case (pin)
            0: DS0 = v;
            1: DS1 = v;
            default: DS2 = v;
        endcase
    endtask

    task automatic check(input int code, input int order, input string when);
        logic [3:0] en;
        en = {EN4, EN3, EN2, EN1};
        for (int k = 0; k < 4; k++)
            if ($isunknown(en[k])) begin
                unknown++;
                $display("UNKNOWN %s: code %0d, order %0d%0d%0d: EN%0d is %b", when, code,
                         pin(order, 0), pin(order, 1), pin(order, 2), k + 1, en[k]);
            end
    endtask

    initial begin
        #1;
        if (!$isunknown({DS2, DS1, DS0})) begin
            $display("bench error: the code pins are not x at power-on");
            $fatal(1);
        end
        for (int o = 0; o < 6; o++)
            if (pin(o, 0) == pin(o, 1) || pin(o, 0) == pin(o, 2) || pin(o, 1) == pin(o, 2)) begin
                $display("bench error: order %0d drives a pin twice", o);
                $fatal(1);
            end
        for (int code = 0; code < 8; code++)
            for (int o = 0; o < 6; o++) begin
                {DS2, DS1, DS0} = 3'bxxx;
                #(SETTLE);
                for (int k = 0; k < 3; k++) begin
                    drive_pin(pin(o, k), code[pin(o, k)]);
                    #(SETTLE);
                end
                check(code, o, "once driven");
                #(10 * SETTLE);
                check(code, o, "held");
                cases++;
            end
        if (cases != 48) begin
            $display("bench error: %0d cases run", cases);
            $fatal(1);
        end
        $display("unknown = %0d", unknown);
        $finish;
    end
endmodule
