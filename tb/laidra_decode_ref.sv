// Laidra decode reference model
// Written from the code table, not from the decode's equations: a code has a rating in mA, each
// finger carries 2 mA, and the groups G0..G4 (1, 1, 2, 2 and 6 fingers) turn on in order until
// the rating is reached. The bench also checks that the enabled fingers add up to the rating.
package laidra_decode_ref;
    localparam int MA_PER_FINGER = 2;

    // fingers in group G0..G4
    function automatic int fingers(input int g);
        case (g)
            0, 1: return 1;
            2, 3: return 2;
            default: return 6;
        endcase
    endfunction

    // the code table: DS2 DS1 DS0 = 000 2 mA, 001 4, 010 8, 011 12, 1xx 24
    function automatic int rating_ma(input logic [2:0] code);
        case (code)
            3'd0: return 2;
            3'd1: return 4;
            3'd2: return 8;
            3'd3: return 12;
            default: return 24;
        endcase
    endfunction

    // the enables EN4..EN1 (bit g-1 for group g) that give the rating, groups in order
    function automatic logic [3:0] enables(input logic [2:0] code);
        int need, sum;
        logic [3:0] en;
        need = rating_ma(code) / MA_PER_FINGER;
        sum = fingers(0);
        en = '0;
        for (int g = 1; g < 5; g++) begin
            sum += fingers(g);
            if (sum <= need) en[g-1] = 1'b1;
        end
        return en;
    endfunction

    // the current that a set of enables gives, in mA
    function automatic int drive_ma(input logic [3:0] en);
        int n;
        n = fingers(0);
        for (int g = 1; g < 5; g++) if (en[g-1] === 1'b1) n += fingers(g);
        return n * MA_PER_FINGER;
    endfunction
endpackage
